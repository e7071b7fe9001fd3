* First integrator

.include transmission_gate.spice
.include ota.spice
.include level_shift.spice
.include cmfb.spice

.subckt first_integrator inp inn vrefp vrefn ota_p ota_n out_p out_n
+ p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb
+ bias_n bias_p bias_cm cascode_n cascode_p vcm vcmi vdd vss

* sampling capacitor, p side
* one 2.5 pF unit, the unit of the integrating capacitor too
XCSP top_p bottom_p cap_cmim w=40.82u l=40.82u

* top-plate switches, p side
* NMOS alone at VCMI, 3 kOhm a unit at slow_cold, four units toward the summing node
* A PMOS half would conduct little here and leak into the floating summing node when hot.
XSTP top_p vcmi p1 p1b vdd vss transmission_gate_nmos
XSSP top_p sum_p p2 p2b vdd vss transmission_gate_nmos units=4

* bottom-plate switches, p side
* mid-rail input: four units, 18 kOhm at 0.54 V and slow_cold (switch_resistance), 44 ns with Cs1
XSIP bottom_p inp p1d p1db vdd vss transmission_gate units=4
* references near the rails, four units, which keeps Ron*C of the path under 5 ns
XSRPP bottom_p vrefp rp rpb vdd vss transmission_gate units=4
XSRNP bottom_p vrefn rn rnb vdd vss transmission_gate units=4

* integrating capacitor, p side
XCIP1 sum_p out_p cap_cmim w=40.82u l=40.82u
XCIP2 sum_p out_p cap_cmim w=40.82u l=40.82u
XCIP3 sum_p out_p cap_cmim w=40.82u l=40.82u
XCIP4 sum_p out_p cap_cmim w=40.82u l=40.82u
XCIP5 sum_p out_p cap_cmim w=40.82u l=40.82u

* reset, p side
XRSP sum_p vcmi rst rstb vdd vss transmission_gate_nmos
XROP out_p vcm rst rstb vdd vss transmission_gate

* sampling capacitor, n side
XCSN top_n bottom_n cap_cmim w=40.82u l=40.82u

* top-plate switches, n side
XSTN top_n vcmi p1 p1b vdd vss transmission_gate_nmos
XSSN top_n sum_n p2 p2b vdd vss transmission_gate_nmos units=4

* bottom-plate switches, n side
XSIN bottom_n inn p1d p1db vdd vss transmission_gate units=4
XSRPN bottom_n vrefn rp rpb vdd vss transmission_gate units=4
XSRNN bottom_n vrefp rn rnb vdd vss transmission_gate units=4

* integrating capacitor, n side
XCIN1 sum_n out_n cap_cmim w=40.82u l=40.82u
XCIN2 sum_n out_n cap_cmim w=40.82u l=40.82u
XCIN3 sum_n out_n cap_cmim w=40.82u l=40.82u
XCIN4 sum_n out_n cap_cmim w=40.82u l=40.82u
XCIN5 sum_n out_n cap_cmim w=40.82u l=40.82u

* reset, n side
XRSN sum_n vcmi rst rstb vdd vss transmission_gate_nmos
XRON out_n vcm rst rstb vdd vss transmission_gate

* level shifts, 4 pF and 2 pF for each gate
XLS sum_p sum_n ngate_p pgate_p ngate_n pgate_n bias_n bias_p vcmi p1 p1b p2 p2b rst rstb vdd vss
+ level_shift unit=36.51u

* common-mode feedback, 0.25 pF sensing and refresh capacitors
XCM out_p out_n control vcm bias_cm p1 p1b p2 p2b rst rstb vdd vss cmfb sense=12.91u switched=12.91u
* 0.5 pF on the control node holds the common-mode crossover near 6 MHz at slow_cold, since
* the sinks that carry half of the PMOS current doubled the CMFB transconductance
XCF control vss cap_cmim w=18.26u l=18.26u

* amplifier
XOTA ngate_p pgate_p ngate_n pgate_n ota_p ota_n control cascode_n cascode_p vdd vss ota

.ends first_integrator
