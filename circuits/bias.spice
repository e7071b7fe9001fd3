* Bias block

.subckt bias ibias vcm vcmi bias_n1 bias_p1 bias_cm1 bias_n2 bias_p2 bias_cm2 cascode_n cascode_p vdd vss
* vcm_drive is the output of the VCM buffer, joined to the VCM node here and opened by
* the VCM buffer loop bench
xcore ibias vcm vcm vcmi bias_n1 bias_p1 bias_cm1 bias_n2 bias_p2 bias_cm2 cascode_n cascode_p vdd vss
+ bias_core
.ends bias

.subckt bias_core ibias vcm vcm_drive vcmi bias_n1 bias_p1 bias_cm1 bias_n2 bias_p2 bias_cm2 cascode_n
+ cascode_p vdd vss

* input diode stack
* the cascode diode on top gives every NMOS output the drain voltage of the input
XMNI ni ni vss vss sg13_lv_nmos w=8u l=3u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMNIC ibias ibias ni vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* NMOS outputs
* 4 um fingers throughout, because the NMOS model shifts with finger width
XMN1 nn1 ni vss vss sg13_lv_nmos w=8u l=3u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMN1C pmaster ibias nn1 vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMN2 nn2 ni vss vss sg13_lv_nmos w=8u l=3u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMN2C bias_p1 ibias nn2 vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMN3 nn3 ni vss vss sg13_lv_nmos w=4u l=3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN3C bias_p2 ibias nn3 vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN4 nn4 ni vss vss sg13_lv_nmos w=8u l=3u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMN4C cascode_p ibias nn4 vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMN5 nn5 ni vss vss sg13_lv_nmos w=8u l=3u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMN5C buffer_tail ibias nn5 vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMN6 nn6 ni vss vss sg13_lv_nmos w=48u l=3u ng=12 as=10.08p ad=9.12p ps=61.04u pd=52.56u
XMN6C vcm_drive ibias nn6 vss sg13_lv_nmos w=48u l=1u ng=12 as=10.08p ad=9.12p ps=61.04u pd=52.56u

* PMOS master diode
* a single diode, since two stacked PMOS diodes leave no room for the NMOS output at slow_cold
XMPM pmaster pmaster vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* PMOS outputs
* cascoded from the NMOS side, so no loop forms
XMP1 pp1 pmaster vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP1C bias_n1 cascode_p pp1 vdd sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMP2 pp2 pmaster vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP2C bias_n2 cascode_p pp2 vdd sg13_lv_pmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMP3 pp3 pmaster vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP3C cascode_n cascode_p pp3 vdd sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMP4 pp4 pmaster vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP4C bias_cm1 cascode_p pp4 vdd sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMP5 pp5 pmaster vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP5C bias_cm2 cascode_p pp5 vdd sg13_lv_pmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* gate replicas of the OTA inputs
* one input finger at 1 uA for the first OTA and at 0.5 uA for the second
XMRN1 bias_n1 bias_n1 vss vss sg13_lv_nmos w=4u l=3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRN2 bias_n2 bias_n2 vss vss sg13_lv_nmos w=4u l=3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRP1 bias_p1 bias_p1 vdd vdd sg13_lv_pmos w=8.5u l=2u ng=1 as=2.89p ad=2.89p ps=17.68u pd=17.68u
XMRP2 bias_p2 bias_p2 vdd vdd sg13_lv_pmos w=8.5u l=2u ng=1 as=2.89p ad=2.89p ps=17.68u pd=17.68u

* replicas of the common-mode sinks
XMRS1 bias_cm1 bias_cm1 vss vss sg13_lv_nmos w=2u l=1.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRS2 bias_cm2 bias_cm2 vss vss sg13_lv_nmos w=2u l=1.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cascode biases
* a cascode finger on 180 kOhm puts 0.18 V across each device below a cascode
XMCN cascode_n cascode_n nr vss sg13_lv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRCN nr vss vss rppd w=0.5u l=350u b=0
XMCP cascode_p cascode_p pr vdd sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XRCP vdd pr vss rppd w=0.5u l=350u b=0

* common-mode dividers
* VCMI from four 300 kOhm units, 1.0 uA at 1.2 V
XRD1 vdd nd1 vss rppd w=0.5u l=582u b=0
XRD2 nd1 nd2 vss rppd w=0.5u l=582u b=0
XRD3 nd2 vcmi vss rppd w=0.5u l=582u b=0
XRD4 vcmi vss vss rppd w=0.5u l=582u b=0
* VCM tap from a divider of its own, three 800 kOhm units a side, 0.25 uA at 1.2 V
* Tapped from the VCMI divider, the tap followed VCMI, and in reset VCMI follows VCM through
* the integrators' Ci, which closed a positive loop around the buffer. The tap drives one
* gate alone, so its current is kept small: 1.2 MOhm into XCT settles in about 1.2 us.
XRT1 vdd nt1 vss rppd w=0.5u l=1552u b=0
XRT2 nt1 nt2 vss rppd w=0.5u l=1552u b=0
XRT3 nt2 vcm_tap vss rppd w=0.5u l=1552u b=0
XRT4 vcm_tap nt3 vss rppd w=0.5u l=1552u b=0
XRT5 nt3 nt4 vss rppd w=0.5u l=1552u b=0
XRT6 nt4 vss vss rppd w=0.5u l=1552u b=0

* VCM buffer
* The reset switches of both integrators tie every OTA output to VCM, and the OTA common-mode
* error current would move the divider tap by tens of millivolts. A two-stage follower holds
* VCM instead. It sources any current and sinks up to 6 uA, because the OTAs in reset source
* about 3 uA into VCM during the supply ramp at slow_cold. With a 3 uA sink VCM was still
* 80 mV high at the release, and with 4.5 uA the startup bench gave 51 mV at slow_cold.
XMBA buffer_diode vcm buffer_tail vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMBB buffer_stage vcm_tap buffer_tail vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMBD buffer_diode buffer_diode vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMBO buffer_stage buffer_diode vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* twelve times the mirror at twelve times its current, so both mirror drains sit alike
XMBS vcm_drive buffer_stage vdd vdd sg13_lv_pmos w=96u l=1u ng=12 as=20.16p ad=18.24p ps=117.04u pd=100.56u
* 4 pF Miller capacitor with a 25 kOhm resistor, about three times 1/gm of the output device
* In reset the reset switches hang both integrators' Ci on VCM, which brings the output pole
* down near the crossover. The resistor, larger than 1/gm, adds a zero near 2 MHz.
XCBM1 buffer_stage buffer_zero cap_cmim w=36.5u l=36.5u
XCBM2 buffer_stage buffer_zero cap_cmim w=36.5u l=36.5u
XRBM buffer_zero vcm_drive vss rppd w=0.5u l=50u b=0
XCT vcm_tap vss cap_cmim w=25.8u l=25.8u

* decoupling
* the mirror input and gate lines too, because the pin is fed from a current source alone
XCD13 ibias vss cap_cmim w=25.8u l=25.8u
XCD14 ni vss cap_cmim w=25.8u l=25.8u
XCD1 vcm vss cap_cmim w=36.5u l=36.5u
XCD2 vcm vss cap_cmim w=36.5u l=36.5u
XCD3 vcmi vss cap_cmim w=36.5u l=36.5u
XCD4 vcmi vss cap_cmim w=36.5u l=36.5u
XCD5 bias_n1 vss cap_cmim w=25.8u l=25.8u
XCD6 bias_n2 vss cap_cmim w=25.8u l=25.8u
XCD7 vdd bias_p1 cap_cmim w=25.8u l=25.8u
XCD8 vdd bias_p2 cap_cmim w=25.8u l=25.8u
XCD9 bias_cm1 vss cap_cmim w=25.8u l=25.8u
XCD10 bias_cm2 vss cap_cmim w=25.8u l=25.8u
XCD11 cascode_n vss cap_cmim w=25.8u l=25.8u
XCD12 vdd cascode_p cap_cmim w=25.8u l=25.8u

.ends bias_core
