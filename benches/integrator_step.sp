* First integrator full-scale step

.param period=2u
.param clock_start=0.5u
.param release={clock_start}
.param phase2_start={clock_start + period/2 + 1n}
.param phase2_end={clock_start + period}
.param stop={phase2_end}

* supply, bias and references
vdd vdd 0 {vdd}
iibias 0 ibias dc 1u
vrefp_source vrefp_drive 0 0.9
rrefp vrefp_drive vrefp 100
vrefn_source vrefn_drive 0 0.3
rrefn vrefn_drive vrefn 100

* the second integrator has references of its own, so the pins above carry Cs1 alone
vrefp2_source vrefp2_drive 0 0.9
rrefp2 vrefp2_drive vrefp2 100
vrefn2_source vrefn2_drive 0 0.3
rrefn2 vrefn2_drive vrefn2 100

* full-scale input, +0.6 V differential through 1 kOhm
vinp_source inp_drive 0 0.9
rinp inp_drive inp 1k
vinn_source inn_drive 0 0.3
rinn inn_drive inn 1k

* clock, reset released on the first rising edge
vclk_source clk_drive 0 pulse(0 {vdd} {clock_start} 2n 2n {period/2 - 2n} {period})
rclk clk_drive clk 100
vreset_source reset_drive 0 pwl(0 {vdd} {release} {vdd} {release + 2n} 0)
rreset reset_drive reset 100

* decision held at 0, so phase 2 takes the opposite reference and the charge is largest
vd_source d_drive 0 0
rd d_drive d 100
vdb_source db_drive 0 {vdd}
rdb db_drive db 100

* blocks as the modulator wires them
xclock clk reset p1 p1b p1d p1db p2 p2b p2d p2db latch rst rstb vdd 0 clock_generator
xbias ibias vcm vcmi bias_n1 bias_p1 bias_cm1 bias_n2 bias_p2 bias_cm2 cascode_n cascode_p vdd 0 bias
xselect d db p2d p2db rp rpb rn rnb vdd 0 reference_select
xfirst inp inn vrefp vrefn x1p x1n x1p x1n p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb
+ bias_n1 bias_p1 bias_cm1 cascode_n cascode_p vcm vcmi vdd 0 first_integrator
xsecond x1p x1n vrefp2 vrefn2 x2p x2n x2p x2n p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb
+ bias_n2 bias_p2 bias_cm2 cascode_n cascode_p vcm vcmi vdd 0 second_integrator
xcomparator x2p x2n latch rstb dq dqb vdd 0 comparator

* wire loads of the modulator top level
XCWP1 p1 0 cparasitic c=100f
XCWP1B p1b 0 cparasitic c=100f
XCWP1D p1d 0 cparasitic c=100f
XCWP1DB p1db 0 cparasitic c=100f
XCWP2 p2 0 cparasitic c=100f
XCWP2B p2b 0 cparasitic c=100f
XCWP2D p2d 0 cparasitic c=100f
XCWP2DB p2db 0 cparasitic c=100f
XCWRP rp 0 cparasitic c=60f
XCWRPB rpb 0 cparasitic c=60f
XCWRN rn 0 cparasitic c=60f
XCWRNB rnb 0 cparasitic c=60f
XCWX1P x1p 0 cparasitic c=30f
XCWX1N x1n 0 cparasitic c=30f
XCWX2P x2p 0 cparasitic c=20f
XCWX2N x2n 0 cparasitic c=20f
XCWD dq 0 cparasitic c=100f

* constants read back by the control block
vstart_value start_value 0 {phase2_start}
vend_value end_value 0 {phase2_end}

.tran 1n {stop} 0 10n

.control
save v(x1p) v(x1n) v(xfirst.bottom_p) i(vrefn_source) v(start_value) v(end_value)
run

let start = v(start_value)[0]
let end = v(end_value)[0]
let settle = start + 300n

* differential output at the start, 300 ns in and the end of phase 2
let output = v(x1p) - v(x1n)
meas tran output_start find output at=$&start
meas tran output_settle find output at=$&settle
meas tran output_end find output at=$&end
let step_v = output_end - output_start
let settling_error_pct = 100*abs(output_settle - output_end)/abs(step_v)
print step_v settling_error_pct

* sampling capacitance from the reference charge over the bottom-plate step
meas tran reference_charge integ i(vrefn_source) from=$&start to=$&end
meas tran bottom_start find v(xfirst.bottom_p) at=$&start
meas tran bottom_end find v(xfirst.bottom_p) at=$&end
let sampling_pf = 1e12*abs(reference_charge/(bottom_end - bottom_start))
print sampling_pf
.endc

.end
