* Integrator steps for the error model

.param release=0.2u fall=0.5u rise=1.5u

* supply, bias and references
vdd vdd 0 {vdd}
iibias 0 ibias dc 1u
vrefp_source vrefp_drive 0 0.9
rrefp vrefp_drive vrefp 100
vrefn_source vrefn_drive 0 0.3
rrefn vrefn_drive vrefn 100

* input at the references that d = 1 selects
vinp_source inp_drive 0 0.9
rinp inp_drive inp 1k
vinn_source inn_drive 0 0.3
rinn inn_drive inn 1k

* clock high from the release, then one whole phase 2 from a short phase 1
* Phase 1 is cut to 0.3 us, which still settles the input on Cs1 many times over.
vclk_source clk_drive 0 pwl(0 0 {release} 0 {release + 2n} {vdd} {fall} {vdd} {fall + 2n} 0 {rise} 0 {rise + 2n} {vdd})
rclk clk_drive clk 100
vreset_source reset_drive 0 pwl(0 {vdd} {release} {vdd} {release + 2n} 0)
rreset reset_drive reset 100

* decision held at 0, so phase 2 takes the opposite reference and the step is full scale
vd_source d_drive 0 0
rd d_drive d 100
vdb_source db_drive 0 {vdd}
rdb db_drive db 100

* blocks as the modulator wires them, with the decision from the sources above
xclock clk reset p1 p1b p1d p1db p2 p2b p2d p2db latch rst rstb vdd 0 clock_generator
xbias ibias vcm vcmi bias_n1 bias_p1 bias_cm1 bias_n2 bias_p2 bias_cm2 cascode_n cascode_p vdd 0 bias
xfirst inp inn vrefp vrefn x1p x1n x1p x1n p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb
+ bias_n1 bias_p1 bias_cm1 cascode_n cascode_p vcm vcmi vdd 0 first_integrator
xsecond x1p x1n vrefp vrefn x2p x2n x2p x2n p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb
+ bias_n2 bias_p2 bias_cm2 cascode_n cascode_p vcm vcmi vdd 0 second_integrator
xcomparator x2p x2n latch rstb dq dqb vdd 0 comparator
xselect d db p2d p2db rp rpb rn rnb vdd 0 reference_select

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
XCWD dq 0 cparasitic c=20f

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(x1p) v(x1n) v(x2p) v(x2n) v(p2) v(clk)
tran 1n 1.52u 0 5n
rusage all

* write both steps for the fit of the error model
let first = v(x1p) - v(x1n)
let second = v(x2p) - v(x2n)
let phase2 = v(p2)
let clock = v(clk)
wrdata model_step.txt first second phase2 clock

* both outputs near the end of phase 2
meas tran first_end_v find first at=1.48u
meas tran second_end_v find second at=1.48u
.endc

.end
