* VCM buffer loop gain

* supply, bias and references
vdd vdd 0 {vdd}
iibias 0 ibias dc 1u
vrefp_source vrefp_drive 0 0.9
rrefp vrefp_drive vrefp 100
vrefn_source vrefn_drive 0 0.3
rrefn vrefn_drive vrefn 100
vinp_source inp_drive 0 0.6
rinp inp_drive inp 1k
vinn_source inn_drive 0 0.6
rinn inn_drive inn 1k

* reset asserted and the clock held in one phase, so every node has a DC path
* The control block runs phase 1 first, then phase 2.
vclk_source clk_drive 0 {vdd}
rclk clk_drive clk 100
vreset_source reset_drive 0 {vdd}
rreset reset_drive reset 100

* The bias block is read from its schematic, because the loop is opened between the
* buffer's output stage and the VCM node (bias_core), which the block's ports do not reach.
.include ../circuits/bias.spice

* blocks as the modulator wires them
xclock clk reset p1 p1b p1d p1db p2 p2b p2d p2db latch rst rstb vdd 0 clock_generator
xbias ibias vcm drive vcmi bias_n1 bias_p1 bias_cm1 bias_n2 bias_p2 bias_cm2 cascode_n cascode_p vdd 0 bias_core
xfirst inp inn vrefp vrefn x1p x1n x1p x1n p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb
+ bias_n1 bias_p1 bias_cm1 cascode_n cascode_p vcm vcmi vdd 0 first_integrator
xsecond x1p x1n vrefp vrefn x2p x2n x2p x2n p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb
+ bias_n2 bias_p2 bias_cm2 cascode_n cascode_p vcm vcmi vdd 0 second_integrator
xcomparator x2p x2n latch rstb dout doutb vdd 0 comparator
xselect dout doutb p2d p2db rp rpb rn rnb vdd 0 reference_select
cdout dout 0 100f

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

* loop break, voltage in series and current into the VCM side
vinject drive y dc 0 ac 0
vsense_y inject y 0
vsense_x inject vcm 0
iinject 0 inject dc 0 ac 0

.control
* phase 1 held: voltage injection, then current injection
op
echo "vcm_phase1_v = $&v(vcm)"
alter vinject acmag = 1
alter iinject acmag = 0
ac dec 20 1 1g
let tv = -v(drive)/v(y)
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 20 1 1g
let ti = i(vsense_y)/i(vsense_x)

* loop gain by Tian's formula, margin at the first fall through 0 dB
* Both results are reset first, because a failed meas keeps its old value.
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
let unity_hz = 0
let phase_at_unity = -540
meas ac unity_hz when loop_mag=1 fall=1
meas ac phase_at_unity find loop_phase at=unity_hz
let phase1_margin = 180 + phase_at_unity
let phase1_unity = unity_hz
let phase1_dc_db = db(loop_mag[0])

* phase 2 held
alter vclk_source dc = 0
op
echo "vcm_phase2_v = $&v(vcm)"
alter vinject acmag = 1
alter iinject acmag = 0
ac dec 20 1 1g
let tv = -v(drive)/v(y)
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 20 1 1g
let ti = i(vsense_y)/i(vsense_x)
let loop = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
let unity_hz = 0
let phase_at_unity = -540
meas ac unity_hz when loop_mag=1 fall=1
meas ac phase_at_unity find loop_phase at=unity_hz
let phase2_margin = 180 + phase_at_unity
let phase2_unity = unity_hz
let phase2_dc_db = db(loop_mag[0])

* report the held phase with the lower margin
let margin = ac2.phase1_margin
let unity = ac2.phase1_unity
if phase2_margin < margin
  let margin = phase2_margin
  let unity = phase2_unity
end
echo "vcm_buffer_phase1_margin_deg = $&ac2.phase1_margin"
echo "vcm_buffer_phase2_margin_deg = $&phase2_margin"
echo "vcm_buffer_dc_gain_db = $&ac2.phase1_dc_db"
echo "vcm_buffer_phase_margin_deg = $&margin"
echo "vcm_buffer_unity_gain_hz = $&unity"
.endc

.end
