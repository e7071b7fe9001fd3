* Transmission gate on-resistance
.include ../circuits/transmission_gate.spice

.param vsignal=0.54

* supply and gate drive
vdd vdd 0 {vdd}
von on 0 {vdd}
voff onb 0 0

* one unit and the four-unit input switch, each with 1 mV across it
vunit_a unit_a 0 {vsignal}
vunit_b unit_b 0 {vsignal - 1m}
xunit unit_a unit_b on onb vdd 0 transmission_gate
vinput_a input_a 0 {vsignal}
vinput_b input_b 0 {vsignal - 1m}
xinput input_a input_b on onb vdd 0 transmission_gate units=4

.control
op
let ron_ohm = 1m/(-i(vunit_a))
let input_ron_ohm = 1m/(-i(vinput_a))
print ron_ohm input_ron_ohm
.endc

.end
