* First integrator loop gain

* timing of the held phases and of the injection windows
.param release=0.2u
.param fall=2.9u
.param ramp=50n
.param v1=0.22u i1=1.55u v2=2.95u i2=4.25u dc_up=5.95u dc_down=6.5u swing_up=7.05u swing_down=7.6u

* injected peaks per side: differential and common-mode voltage and current, DC step differential
.param vdm=10m idm=5u vcom=10m icom=1u vdc=0.3

* differential step to the largest |x1| that the 200-cycle modulator runs reach at each corner
* The corner is told apart by temperature and supply (typical 27 C, slow_cold -40 C,
* slow_hot 125 C and 1.08 V, fast_hot 125 C and 1.32 V).
.param swing_typical=0.55 swing_slow_cold=0.65 swing_slow_hot=0.55 swing_fast_hot=0.6

* supply, bias and references
vdd vdd 0 {vdd}
iibias 0 ibias dc 1u
vrefp_source vrefp_drive 0 0.9
rrefp vrefp_drive vrefp 100
vrefn_source vrefn_drive 0 0.3
rrefn vrefn_drive vrefn 100

* inputs equal to the references that d = 1 selects, so no charge moves at the phase change
vinp_source inp_drive 0 0.9
rinp inp_drive inp 1k
vinn_source inn_drive 0 0.3
rinn inn_drive inn 1k

* clock held high from the release, then held low, and reset released on the rising edge
vclk_source clk_drive 0 pwl(0 0 {release} 0 {release + 2n} {vdd} {fall} {vdd} {fall + 2n} 0)
rclk clk_drive clk 100
vreset_source reset_drive 0 pwl(0 {vdd} {release} {vdd} {release + 2n} 0)
rreset reset_drive reset 100
vd_source d_drive 0 {vdd}
rd d_drive d 100
vdb_source db_drive 0 0
rdb db_drive db 100

* blocks as the modulator wires them, with the loops broken between ota_p and out_p
xclock clk reset p1 p1b p1d p1db p2 p2b p2d p2db latch rst rstb vdd 0 clock_generator
xbias ibias vcm vcmi bias_n1 bias_p1 bias_cm1 bias_n2 bias_p2 bias_cm2 cascode_n cascode_p vdd 0 bias
xselect d db p2d p2db rp rpb rn rnb vdd 0 reference_select
xfirst inp inn vrefp vrefn ota_p ota_n out_p out_n p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb
+ bias_n1 bias_p1 bias_cm1 cascode_n cascode_p vcm vcmi vdd 0 first_integrator
xsecond out_p out_n vrefp vrefn x2p x2n x2p x2n p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb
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
XCWX1P out_p 0 cparasitic c=30f
XCWX1N out_n 0 cparasitic c=30f
XCWX2P x2p 0 cparasitic c=20f
XCWX2N x2n 0 cparasitic c=20f
XCWD dq 0 cparasitic c=100f

* injection windows, ramped to keep the turn-on transient small
vgate_v gate_v 0 pwl(0 0 {v1} 0 {v1 + ramp} 1 {i1 - ramp} 1 {i1} 0 {v2} 0 {v2 + ramp} 1 {i2 - ramp} 1 {i2} 0)
vgate_i gate_i 0 pwl(0 0 {i1} 0 {i1 + ramp} 1 {fall - 2*ramp} 1 {fall - ramp} 0 {i2} 0 {i2 + ramp} 1 {i2 + 1.25u} 1 {i2 + 1.25u + ramp} 0)
vgate_dc gate_dc 0 pwl(0 0 {dc_up} 0 {dc_up + 2*ramp} 1 {dc_down} 1 {dc_down + 2*ramp} 0)
bswing swing 0 V = temper < 0 ? {swing_slow_cold} : temper < 100 ? {swing_typical} : {vdd} > 1.2 ? {swing_fast_hot} : {swing_slow_hot}
vgate_swing gate_swing 0 pwl(0 0 {swing_up} 0 {swing_up + 2*ramp} 1 {swing_down} 1 {swing_down + 2*ramp} 0)

* tones with spread phases to keep the crest factor low
* Both injections carry the differential and the common-mode tones at once.
btone_dm tone_dm 0 V = sin(2*pi*2e6*time) + sin(2*pi*4e6*time + 0.63) + sin(2*pi*8e6*time + 2.51)
+ + sin(2*pi*16e6*time + 5.65) + sin(2*pi*24e6*time + 10.05)
btone_cm tone_cm 0 V = sin(2*pi*1e6*time) + sin(2*pi*2e6*time + 0.79) + sin(2*pi*4e6*time + 3.14)
+ + sin(2*pi*8e6*time + 7.07)

* p side break: voltage in series, current into the load side
binject_p ota_p y_p V = v(gate_v)*({vdm}*v(tone_dm) + {vcom}*v(tone_cm)) + v(gate_dc)*{vdc/2}
+ + v(gate_swing)*v(swing)/2
vsense_y_p inject_p y_p 0
vsense_x_p inject_p out_p 0
bcurrent_p 0 inject_p I = v(gate_i)*({idm}*v(tone_dm) + {icom}*v(tone_cm))

* n side break, differential parts inverted
binject_n ota_n y_n V = v(gate_v)*(-{vdm}*v(tone_dm) + {vcom}*v(tone_cm)) - v(gate_dc)*{vdc/2}
+ - v(gate_swing)*v(swing)/2
vsense_y_n inject_n y_n 0
vsense_x_n inject_n out_n 0
bcurrent_n 0 inject_n I = v(gate_i)*(-{idm}*v(tone_dm) + {icom}*v(tone_cm))

.control
set wr_vecnames
set wr_singlescale
save v(y_p) v(y_n) v(ota_p) v(ota_n) i(vsense_x_p) i(vsense_x_n) i(vsense_y_p) i(vsense_y_n)
save v(xfirst.sum_p) v(xfirst.sum_n) v(swing)

* steps of an eighth of the 24 MHz period
* The truncation tolerance is relaxed, because the two clock events otherwise take half of the
* time points. The held windows run at the fixed maximum step either way.
option trtol=20
tran 1n 8.15u 0 5.2n

* differential loop, 0.5 us windows
let tone1_hz = 2e6
let tone2_hz = 4e6
let tone3_hz = 8e6
let tone4_hz = 16e6
let tone5_hz = 24e6
let vx = v(y_p) - v(y_n)
let vy = v(ota_p) - v(ota_n)
let ix = i(vsense_x_p) - i(vsense_x_n)
let iy = i(vsense_y_p) - i(vsense_y_n)
let window_start = 1.0u
let window_stop = 1.5u
wrdata loop_dm_phase1_voltage.txt vx vy window_start window_stop tone1_hz tone2_hz tone3_hz tone4_hz tone5_hz
let window_start = 2.3u
let window_stop = 2.8u
wrdata loop_dm_phase1_current.txt ix iy window_start window_stop tone1_hz tone2_hz tone3_hz tone4_hz tone5_hz
let window_start = 3.7u
let window_stop = 4.2u
wrdata loop_dm_phase2_voltage.txt vx vy window_start window_stop tone1_hz tone2_hz tone3_hz tone4_hz tone5_hz
let window_start = 5.0u
let window_stop = 5.5u
wrdata loop_dm_phase2_current.txt ix iy window_start window_stop tone1_hz tone2_hz tone3_hz tone4_hz tone5_hz

* common-mode loop, 1 us windows
let vx = (v(y_p) + v(y_n))/2
let vy = (v(ota_p) + v(ota_n))/2
let ix = i(vsense_x_p) + i(vsense_x_n)
let iy = i(vsense_y_p) + i(vsense_y_n)
let tone1_hz = 1e6
let tone2_hz = 2e6
let tone3_hz = 4e6
let tone4_hz = 8e6
let window_start = 0.5u
let window_stop = 1.5u
wrdata loop_cm_phase1_voltage.txt vx vy window_start window_stop tone1_hz tone2_hz tone3_hz tone4_hz
let window_start = 1.8u
let window_stop = 2.8u
wrdata loop_cm_phase1_current.txt ix iy window_start window_stop tone1_hz tone2_hz tone3_hz tone4_hz
let window_start = 3.2u
let window_stop = 4.2u
wrdata loop_cm_phase2_voltage.txt vx vy window_start window_stop tone1_hz tone2_hz tone3_hz tone4_hz
let window_start = 4.5u
let window_stop = 5.5u
wrdata loop_cm_phase2_current.txt ix iy window_start window_stop tone1_hz tone2_hz tone3_hz tone4_hz

* DC gain from the settled step, phase 2 held
* A held 1 kHz tone is not used, because leakage at 125 C moves the floating CMFB node by
* about 2 V/ms. The summing node settles to the static error of the low-frequency gain well
* within the 0.35 us that each average waits after a ramp. The two outer averages straddle
* the inner one equally and cancel any linear drift.
let output = v(ota_p) - v(ota_n)
let summing_node = v(xfirst.sum_p) - v(xfirst.sum_n)
meas tran output_before avg output from=5.85u to=5.95u
meas tran output_step avg output from=6.4u to=6.5u
meas tran output_after avg output from=6.95u to=7.05u
meas tran summing_before avg summing_node from=5.85u to=5.95u
meas tran summing_step avg summing_node from=6.4u to=6.5u
meas tran summing_after avg summing_node from=6.95u to=7.05u
let output_change = output_step - (output_before + output_after)/2
let summing_change = summing_step - (summing_before + summing_after)/2
let summing_change_mv = 1000*summing_change
let dc_gain_db = 20*log10(abs(output_change/summing_change))
print output_change summing_change_mv dc_gain_db

* DC gain at the swing, the same method on the larger step
* The average after the first step is the one before this step.
meas tran output_swing avg output from=7.5u to=7.6u
meas tran output_settled avg output from=8.05u to=8.15u
meas tran summing_swing avg summing_node from=7.5u to=7.6u
meas tran summing_settled avg summing_node from=8.05u to=8.15u
let swing_output_change = output_swing - (output_after + output_settled)/2
let swing_summing_change = summing_swing - (summing_after + summing_settled)/2
let swing_summing_change_mv = 1000*swing_summing_change
let dc_gain_swing_db = 20*log10(abs(swing_output_change/swing_summing_change))
let swing_step_v = v(swing)[0]
print swing_step_v swing_output_change swing_summing_change_mv dc_gain_swing_db
.endc

.end
