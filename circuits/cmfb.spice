* Switched-capacitor common-mode feedback

.include transmission_gate.spice

* sense and switched are the sides of the sensing and the refresh capacitors
.subckt cmfb out_p out_n control vcm bias_cm p1 p1b p2 p2b rst rstb vdd vss sense=12.9u switched=9.1u

* sensing capacitors
XCSP control out_p cap_cmim w={sense} l={sense}
XCSN control out_n cap_cmim w={sense} l={sense}
XCW1 control vss cparasitic c=10f

* refresh capacitors
* precharged to VCM - bias_cm in phase 2 and shared with the sensing pair in phase 1, on one top plate
* The top plate and the control node sit at the sink bias, so their switches carry no PMOS.
XSB top bias_cm p2 p2b vdd vss transmission_gate_nmos
XSC top control p1 p1b vdd vss transmission_gate_nmos
XCRP top bottom_p cap_cmim w={switched} l={switched}
XSVP bottom_p vcm p2 p2b vdd vss transmission_gate
XSOP bottom_p out_p p1 p1b vdd vss transmission_gate
XCRN top bottom_n cap_cmim w={switched} l={switched}
XSVN bottom_n vcm p2 p2b vdd vss transmission_gate
XSON bottom_n out_n p1 p1b vdd vss transmission_gate

* reset to the sink bias
XSR control bias_cm rst rstb vdd vss transmission_gate_nmos

.ends cmfb
