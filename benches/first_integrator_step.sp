* First integrator alone, full-scale step

.param period=2u
.param start={0.5u}
.param edge=2n
.param gap=10n
.param phase2_start={start + period/2 + 1n}
.param phase2_end={start + period - 3*gap}

* supply, and the bias block's levels at this corner through resistors
vdd vdd 0 {vdd}
vvcm_source vcm_drive 0 {vcm_level}
rvcm vcm_drive vcm 100
vvcmi_source vcmi_drive 0 {vcmi_level}
rvcmi vcmi_drive vcmi 1k
vbias_n_source bias_n_drive 0 {bias_n_level}
rbias_n bias_n_drive bias_n 1k
vbias_p_source bias_p_drive 0 {bias_p_level}
rbias_p bias_p_drive bias_p 1k
vbias_cm_source bias_cm_drive 0 {bias_cm_level}
rbias_cm bias_cm_drive bias_cm 1k
vcascode_n_source cascode_n_drive 0 {cascode_n_level}
rcascode_n cascode_n_drive cascode_n 1k
vcascode_p_source cascode_p_drive 0 {cascode_p_level}
rcascode_p cascode_p_drive cascode_p 1k

* references, and a full-scale input of +0.6 V differential through 1 kOhm
vrefp_source vrefp_drive 0 0.9
rrefp vrefp_drive vrefp 100
vrefn_source vrefn_drive 0 0.3
rrefn vrefn_drive vrefn 100
vinp_source inp_drive 0 0.9
rinp inp_drive inp 1k
vinn_source inn_drive 0 0.3
rinn inn_drive inn 1k

* phases of one cycle from reset: phase 2 held in reset, phase 1, then phase 2
* Delayed phases lag by the gap, and each phase ends two gaps before the other begins.
vp1_source p1_drive 0 pwl(0 0 {start} 0 {start + edge} {vdd} {start + period/2 - 2*gap} {vdd}
+ {start + period/2 - 2*gap + edge} 0)
vp1b_source p1b_drive 0 pwl(0 {vdd} {start} {vdd} {start + edge} 0 {start + period/2 - 2*gap} 0
+ {start + period/2 - 2*gap + edge} {vdd})
vp1d_source p1d_drive 0 pwl(0 0 {start + gap} 0 {start + gap + edge} {vdd} {start + period/2 - gap} {vdd}
+ {start + period/2 - gap + edge} 0)
vp1db_source p1db_drive 0 pwl(0 {vdd} {start + gap} {vdd} {start + gap + edge} 0 {start + period/2 - gap} 0
+ {start + period/2 - gap + edge} {vdd})
vp2_source p2_drive 0 pwl(0 {vdd} {start - 2*gap} {vdd} {start - 2*gap + edge} 0 {start + period/2} 0
+ {start + period/2 + edge} {vdd} {start + period - 2*gap} {vdd} {start + period - 2*gap + edge} 0)
vp2b_source p2b_drive 0 pwl(0 0 {start - 2*gap} 0 {start - 2*gap + edge} {vdd} {start + period/2} {vdd}
+ {start + period/2 + edge} 0 {start + period - 2*gap} 0 {start + period - 2*gap + edge} {vdd})
vp2d_source p2d_drive 0 pwl(0 {vdd} {start - gap} {vdd} {start - gap + edge} 0 {start + period/2 + gap} 0
+ {start + period/2 + gap + edge} {vdd} {start + period - gap} {vdd} {start + period - gap + edge} 0)
vp2db_source p2db_drive 0 pwl(0 0 {start - gap} 0 {start - gap + edge} {vdd} {start + period/2 + gap} {vdd}
+ {start + period/2 + gap + edge} 0 {start + period - gap} 0 {start + period - gap + edge} {vdd})
rp1 p1_drive p1 100
rp1b p1b_drive p1b 100
rp1d p1d_drive p1d 100
rp1db p1db_drive p1db 100
rp2 p2_drive p2 100
rp2b p2b_drive p2b 100
rp2d p2d_drive p2d 100
rp2db p2db_drive p2db 100

* decision held at 0, so phase 2 takes the opposite reference and the charge is largest
vrn_source rn_drive 0 pwl(0 0 {start + period/2 + gap} 0 {start + period/2 + gap + edge} {vdd}
+ {start + period - gap} {vdd} {start + period - gap + edge} 0)
vrnb_source rnb_drive 0 pwl(0 {vdd} {start + period/2 + gap} {vdd} {start + period/2 + gap + edge} 0
+ {start + period - gap} 0 {start + period - gap + edge} {vdd})
rrn rn_drive rn 100
rrnb rnb_drive rnb 100
vrp_source rp_drive 0 0
rrp rp_drive rp 100
vrpb_source rpb_drive 0 {vdd}
rrpb rpb_drive rpb 100

* reset released just before phase 1
vrst_source rst_drive 0 pwl(0 {vdd} {start - 3*gap} {vdd} {start - 3*gap + edge} 0)
vrstb_source rstb_drive 0 pwl(0 0 {start - 3*gap} 0 {start - 3*gap + edge} {vdd})
rrst rst_drive rst 100
rrstb rstb_drive rstb 100

* block as the modulator wires it, amplifier outputs on the integrator outputs
xfirst inp inn vrefp vrefn x1p x1n x1p x1n p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb
+ bias_n bias_p bias_cm cascode_n cascode_p vcm vcmi vdd 0 first_integrator
ccwp x1p 0 30f
ccwn x1n 0 30f

* constants read back by the control block
vstart_value start_value 0 {phase2_start}
vend_value end_value 0 {phase2_end}

* the run stops before phase 2 ends, so the measured end is the settled value
.tran 1n {phase2_end} 0 10n

.control
save v(x1p) v(x1n) v(start_value) v(end_value)
run

let start = v(start_value)[0]
let end = v(end_value)[0]
let settle = start + 300n

* differential output at the start, 300 ns in and just before the end of phase 2
let output = v(x1p) - v(x1n)
meas tran output_start find output at=$&start
meas tran output_settle find output at=$&settle
meas tran output_end find output at=$&end
let step_v = output_end - output_start
let settling_error_pct = 100*abs(output_settle - output_end)/abs(step_v)
print step_v settling_error_pct
.endc

.end
