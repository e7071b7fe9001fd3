* Transmission gate with half-size dummies

* units widens every device together. It is a width, not a multiplier, so each
* device keeps one mismatch draw of its whole area.
.subckt transmission_gate a b on onb vdd vss units=1

* switch pair
* minimum length for the lowest on-resistance, 1 um of NMOS a unit
XMN a on b vss sg13_lv_nmos w={units*1u} l=0.13u ng=1
+ as={units*0.34p} ad={units*0.34p} ps={2*units*1u + 0.68u} pd={2*units*1u + 0.68u}
* PMOS twice as wide so the two halves conduct alike near mid-rail
XMP a onb b vdd sg13_lv_pmos w={units*2u} l=0.13u ng=1
+ as={units*0.68p} ad={units*0.68p} ps={2*units*2u + 0.68u} pd={2*units*2u + 0.68u}

* half-size dummies on each side
* drain and source shorted, driven by the opposite phase, each takes back half the channel charge
XDNA a onb a vss sg13_lv_nmos w={units*0.5u} l=0.13u ng=1
+ as={units*0.17p} ad={units*0.17p} ps={2*units*0.5u + 0.68u} pd={2*units*0.5u + 0.68u}
XDPA a on a vdd sg13_lv_pmos w={units*1u} l=0.13u ng=1
+ as={units*0.34p} ad={units*0.34p} ps={2*units*1u + 0.68u} pd={2*units*1u + 0.68u}
XDNB b onb b vss sg13_lv_nmos w={units*0.5u} l=0.13u ng=1
+ as={units*0.17p} ad={units*0.17p} ps={2*units*0.5u + 0.68u} pd={2*units*0.5u + 0.68u}
XDPB b on b vdd sg13_lv_pmos w={units*1u} l=0.13u ng=1
+ as={units*0.34p} ad={units*0.34p} ps={2*units*1u + 0.68u} pd={2*units*1u + 0.68u}

.ends transmission_gate

* NMOS switch with half-size dummies
* Use it on floating nodes that stay below mid-rail (summing nodes, NMOS gates, CMFB
* control). The p+ diffusions of an off PMOS leak into such a node from the n-well, about
* 0.5 nA for each terminal of a unit at 0.2 V and fast_hot (operating point of one unit),
* and the PMOS hardly conducts there anyway. The ports match transmission_gate.
.subckt transmission_gate_nmos a b on onb vdd vss units=1

* switch
XMN a on b vss sg13_lv_nmos w={units*1u} l=0.13u ng=1
+ as={units*0.34p} ad={units*0.34p} ps={2*units*1u + 0.68u} pd={2*units*1u + 0.68u}

* half-size dummies on each side
XDNA a onb a vss sg13_lv_nmos w={units*0.5u} l=0.13u ng=1
+ as={units*0.17p} ad={units*0.17p} ps={2*units*0.5u + 0.68u} pd={2*units*0.5u + 0.68u}
XDNB b onb b vss sg13_lv_nmos w={units*0.5u} l=0.13u ng=1
+ as={units*0.17p} ad={units*0.17p} ps={2*units*0.5u + 0.68u} pd={2*units*0.5u + 0.68u}

.ends transmission_gate_nmos
