* Integrator DC gain for the error model

.param release=0.2u fall=0.5u ramp=50n
.param up=0.95u down=1.5u swing_up=2.05u swing_down=2.6u

* steps in differential volts at the OTA outputs
* The first integrator's swing is the one that integrator_loop.sp takes at the corner, and
* the error model sets it. The second's is 0.8 of the swing budget's full scale output.
.param step1=0.3
.param swing1=0.55
.param step2=0.1
.param swing2=0.28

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

* clock high from the release, then held low in phase 2, reset released on the rising edge
vclk_source clk_drive 0 pwl(0 0 {release} 0 {release + 2n} {vdd} {fall} {vdd} {fall + 2n} 0)
rclk clk_drive clk 100
vreset_source reset_drive 0 pwl(0 {vdd} {release} {vdd} {release + 2n} 0)
rreset reset_drive reset 100
vd_source d_drive 0 {vdd}
rd d_drive d 100
vdb_source db_drive 0 0
rdb db_drive db 100

* blocks as the modulator wires them, with both loops opened at the OTA outputs
xclock clk reset p1 p1b p1d p1db p2 p2b p2d p2db latch rst rstb vdd 0 clock_generator
xbias ibias vcm vcmi bias_n1 bias_p1 bias_cm1 bias_n2 bias_p2 bias_cm2 cascode_n cascode_p vdd 0 bias
xfirst inp inn vrefp vrefn ota1_p ota1_n x1p x1n p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb
+ bias_n1 bias_p1 bias_cm1 cascode_n cascode_p vcm vcmi vdd 0 first_integrator
xsecond x1p x1n vrefp vrefn ota2_p ota2_n x2p x2n p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb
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

* steps in series with both loops, a small one and one to the swing
vgate_step gate_step 0 pwl(0 0 {up} 0 {up + 2*ramp} 1 {down} 1 {down + 2*ramp} 0)
vgate_swing gate_swing 0 pwl(0 0 {swing_up} 0 {swing_up + 2*ramp} 1 {swing_down} 1 {swing_down + 2*ramp} 0)
bstep1_p ota1_p x1p V = v(gate_step)*{step1/2} + v(gate_swing)*{swing1/2}
bstep1_n ota1_n x1n V = -v(gate_step)*{step1/2} - v(gate_swing)*{swing1/2}
bstep2_p ota2_p x2p V = v(gate_step)*{step2/2} + v(gate_swing)*{swing2/2}
bstep2_n ota2_n x2n V = -v(gate_step)*{step2/2} - v(gate_swing)*{swing2/2}

.control
set num_threads=1
save v(ota1_p) v(ota1_n) v(ota2_p) v(ota2_n) v(xfirst.sum_p) v(xfirst.sum_n) v(xsecond.sum_p) v(xsecond.sum_n)
save v(xfirst.ngate_p) v(xfirst.ngate_n) v(xfirst.pgate_p) v(xfirst.pgate_n) v(xfirst.control)
save v(cascode_n) v(cascode_p) v(vcm)
tran 1n 3.15u 0 5n
rusage all

* operating point of the first OTA in phase 2, before the steps
meas tran ngate avg v(xfirst.ngate_p) from=0.85u to=0.95u
meas tran ngate_other avg v(xfirst.ngate_n) from=0.85u to=0.95u
meas tran pgate avg v(xfirst.pgate_p) from=0.85u to=0.95u
meas tran pgate_other avg v(xfirst.pgate_n) from=0.85u to=0.95u
meas tran control_level avg v(xfirst.control) from=0.85u to=0.95u
meas tran cascode_n_level avg v(cascode_n) from=0.85u to=0.95u
meas tran cascode_p_level avg v(cascode_p) from=0.85u to=0.95u
meas tran vcm_level avg v(vcm) from=0.85u to=0.95u
meas tran output_common avg v(ota1_p) from=0.85u to=0.95u
print ngate ngate_other pgate pgate_other control_level cascode_n_level cascode_p_level vcm_level output_common

* first integrator, output over summing node on each settled step
let output1 = v(ota1_p) - v(ota1_n)
let summing1 = v(xfirst.sum_p) - v(xfirst.sum_n)
meas tran out1_before avg output1 from=0.85u to=0.95u
meas tran out1_step avg output1 from=1.4u to=1.5u
meas tran out1_after avg output1 from=1.95u to=2.05u
meas tran out1_swing avg output1 from=2.5u to=2.6u
meas tran out1_settled avg output1 from=3.05u to=3.15u
meas tran sum1_before avg summing1 from=0.85u to=0.95u
meas tran sum1_step avg summing1 from=1.4u to=1.5u
meas tran sum1_after avg summing1 from=1.95u to=2.05u
meas tran sum1_swing avg summing1 from=2.5u to=2.6u
meas tran sum1_settled avg summing1 from=3.05u to=3.15u
let gain1_db = 20*log10(abs((out1_step - (out1_before + out1_after)/2)/(sum1_step - (sum1_before + sum1_after)/2)))
let gain1_swing_db = 20*log10(abs((out1_swing - (out1_after + out1_settled)/2)/(sum1_swing - (sum1_after + sum1_settled)/2)))
let swing1_output = out1_swing
print gain1_db gain1_swing_db swing1_output

* second integrator, the same on its own steps
let output2 = v(ota2_p) - v(ota2_n)
let summing2 = v(xsecond.sum_p) - v(xsecond.sum_n)
meas tran out2_before avg output2 from=0.85u to=0.95u
meas tran out2_step avg output2 from=1.4u to=1.5u
meas tran out2_after avg output2 from=1.95u to=2.05u
meas tran out2_swing avg output2 from=2.5u to=2.6u
meas tran out2_settled avg output2 from=3.05u to=3.15u
meas tran sum2_before avg summing2 from=0.85u to=0.95u
meas tran sum2_step avg summing2 from=1.4u to=1.5u
meas tran sum2_after avg summing2 from=1.95u to=2.05u
meas tran sum2_swing avg summing2 from=2.5u to=2.6u
meas tran sum2_settled avg summing2 from=3.05u to=3.15u
let gain2_db = 20*log10(abs((out2_step - (out2_before + out2_after)/2)/(sum2_step - (sum2_before + sum2_after)/2)))
let gain2_swing_db = 20*log10(abs((out2_swing - (out2_after + out2_settled)/2)/(sum2_swing - (sum2_after + sum2_settled)/2)))
let swing2_output = out2_swing
print gain2_db gain2_swing_db swing2_output
.endc

.end
