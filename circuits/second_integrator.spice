* Second integrator

.include transmission_gate.spice
.include ota.spice
.include level_shift.spice
.include cmfb.spice

.subckt second_integrator in_p in_n vrefp vrefn ota_p ota_n out_p out_n
+ p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb
+ bias_n bias_p bias_cm cascode_n cascode_p vcm vcmi vdd vss

* input and reference capacitors on one top plate, p side
* Ca2 = 0.25 pF is the unit of Ci2, Cb2 = 0.1 pF
XCAP top_p input_p cap_cmim w=12.91u l=12.91u
XCBP top_p reference_p cap_cmim w=8.165u l=8.165u
XCWP1 input_p vss cparasitic c=5f
XCWP2 reference_p vss cparasitic c=5f

* switches, p side
* one unit everywhere, 130 kOhm at mid-rail and slow_cold is 33 ns on Ca2
* NMOS alone at VCMI and on the summing node, so no PMOS leaks into it when hot
XSTP top_p vcmi p1 p1b vdd vss transmission_gate_nmos
XSSP top_p sum_p p2 p2b vdd vss transmission_gate_nmos
XSIP input_p in_p p1d p1db vdd vss transmission_gate
XSAP input_p vcm p2d p2db vdd vss transmission_gate
XSRPP reference_p vrefp rp rpb vdd vss transmission_gate
XSRNP reference_p vrefn rn rnb vdd vss transmission_gate

* integrating capacitor, p side
XCIP1 sum_p out_p cap_cmim w=12.91u l=12.91u
XCIP2 sum_p out_p cap_cmim w=12.91u l=12.91u
XCIP3 sum_p out_p cap_cmim w=12.91u l=12.91u
XCIP4 sum_p out_p cap_cmim w=12.91u l=12.91u
XCWP3 sum_p vss cparasitic c=20f
XCWP4 out_p vss cparasitic c=30f

* kickback capacitor, p side
* 1 pF on each output holds down the common-mode step that the comparator's precharge puts
* on x2 (150 mV on the bare output, startup at fast_hot), a few ns before the phase-1
* refresh opens
XCKP out_p vss cap_cmim w=25.82u l=25.82u

* reset, p side
XRSP sum_p vcmi rst rstb vdd vss transmission_gate_nmos
XROP out_p vcm rst rstb vdd vss transmission_gate

* input and reference capacitors on one top plate, n side
XCAN top_n input_n cap_cmim w=12.91u l=12.91u
XCBN top_n reference_n cap_cmim w=8.165u l=8.165u
XCWN1 input_n vss cparasitic c=5f
XCWN2 reference_n vss cparasitic c=5f

* switches, n side
XSTN top_n vcmi p1 p1b vdd vss transmission_gate_nmos
XSSN top_n sum_n p2 p2b vdd vss transmission_gate_nmos
XSIN input_n in_n p1d p1db vdd vss transmission_gate
XSAN input_n vcm p2d p2db vdd vss transmission_gate
XSRPN reference_n vrefn rp rpb vdd vss transmission_gate
XSRNN reference_n vrefp rn rnb vdd vss transmission_gate

* reference capacitor bottom plates joined in phase 1
* Joined, the plates take the reference mid-point, so Cb2 moves no common-mode charge in
* phase 2. Tied to VCM they held the summing nodes Cb2/(Ca2 + Cb2)*(0.6 V - VDD/2) off VCMI.
XSBB reference_p reference_n p1d p1db vdd vss transmission_gate

* integrating capacitor, n side
XCIN1 sum_n out_n cap_cmim w=12.91u l=12.91u
XCIN2 sum_n out_n cap_cmim w=12.91u l=12.91u
XCIN3 sum_n out_n cap_cmim w=12.91u l=12.91u
XCIN4 sum_n out_n cap_cmim w=12.91u l=12.91u
XCWN3 sum_n vss cparasitic c=20f
XCWN4 out_n vss cparasitic c=30f

* kickback capacitor, n side
XCKN out_n vss cap_cmim w=25.82u l=25.82u

* reset, n side
XRSN sum_n vcmi rst rstb vdd vss transmission_gate_nmos
XRON out_n vcm rst rstb vdd vss transmission_gate

* level shifts, 2 pF and 1 pF for each gate
* The gates carry about 1 pF of the OTA's own, so 1 pF of C_LS let a summing-node step at
* the opening of the refresh leave a tenth of itself on the gates.
XLS sum_p sum_n ngate_p pgate_p ngate_n pgate_n bias_n bias_p vcmi p1 p1b p2 p2b rst rstb vdd vss
+ level_shift unit=25.82u

* common-mode feedback, 0.25 pF sensing and refresh capacitors
* The phases are swapped against the first integrator, so the refresh shares in phase 2 and
* opens when p2 falls, before the latch clock rises. Sharing in phase 1, it opened just
* after the comparator's precharge had kicked x2.
XCM out_p out_n control vcm bias_cm p2 p2b p1 p1b rst rstb vdd vss cmfb sense=12.91u switched=12.91u

* amplifier, the OTA of the first integrator at half its current
XOTA ngate_p pgate_p ngate_n pgate_n ota_p ota_n control cascode_n cascode_p vdd vss ota

.ends second_integrator
