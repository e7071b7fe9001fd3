* Second integrator loop gain

* timing of the held phases and of the injection windows
.param release=0.2u
.param fall=2.9u
.param ramp=50n
.param v1=0.22u i1=1.55u v2=2.95u i2=4.25u

* injected peaks per side: differential and common-mode voltage and current
.param vdm=10m idm=5u vcom=10m icom=1u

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
xfirst inp inn vrefp vrefn x1p x1n x1p x1n p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb
+ bias_n1 bias_p1 bias_cm1 cascode_n cascode_p vcm vcmi vdd 0 first_integrator
xsecond x1p x1n vrefp vrefn ota_p ota_n out_p out_n p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb
+ bias_n2 bias_p2 bias_cm2 cascode_n cascode_p vcm vcmi vdd 0 second_integrator
xcomparator out_p out_n latch rstb dq dqb vdd 0 comparator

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
XCWX2P out_p 0 cparasitic c=20f
XCWX2N out_n 0 cparasitic c=20f
XCWD dq 0 cparasitic c=100f

* injection windows, ramped to keep the turn-on transient small
vgate_v gate_v 0 pwl(0 0 {v1} 0 {v1 + ramp} 1 {i1 - ramp} 1 {i1} 0 {v2} 0 {v2 + ramp} 1 {i2 - ramp} 1 {i2} 0)
vgate_i gate_i 0 pwl(0 0 {i1} 0 {i1 + ramp} 1 {fall - 2*ramp} 1 {fall - ramp} 0 {i2} 0 {i2 + ramp} 1)

* tones with spread phases to keep the crest factor low
* Both injections carry the differential and the common-mode tones at once.
btone_dm tone_dm 0 V = sin(2*pi*2e6*time) + sin(2*pi*4e6*time + 0.63) + sin(2*pi*8e6*time + 2.51)
+ + sin(2*pi*16e6*time + 5.65) + sin(2*pi*24e6*time + 10.05)
btone_cm tone_cm 0 V = sin(2*pi*1e6*time) + sin(2*pi*2e6*time + 0.79) + sin(2*pi*4e6*time + 3.14)
+ + sin(2*pi*8e6*time + 7.07)

* p side break: voltage in series, current into the load side
binject_p ota_p y_p V = v(gate_v)*({vdm}*v(tone_dm) + {vcom}*v(tone_cm))
vsense_y_p inject_p y_p 0
vsense_x_p inject_p out_p 0
bcurrent_p 0 inject_p I = v(gate_i)*({idm}*v(tone_dm) + {icom}*v(tone_cm))

* n side break, differential parts inverted
binject_n ota_n y_n V = v(gate_v)*(-{vdm}*v(tone_dm) + {vcom}*v(tone_cm))
vsense_y_n inject_n y_n 0
vsense_x_n inject_n out_n 0
bcurrent_n 0 inject_n I = v(gate_i)*(-{idm}*v(tone_dm) + {icom}*v(tone_cm))

.control
set wr_vecnames
set wr_singlescale
save v(y_p) v(y_n) v(ota_p) v(ota_n) i(vsense_x_p) i(vsense_x_n) i(vsense_y_p) i(vsense_y_n)

* steps of an eighth of the 24 MHz period
* The truncation tolerance is relaxed, because the two clock events otherwise take half of the
* time points. The held windows run at the fixed maximum step either way.
option trtol=20
tran 1n 5.5u 0 5.2n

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

.endc

.end
