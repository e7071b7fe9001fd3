* Two-level netlist for the area estimate
.subckt leaf a b units=1
XM1 a a b b sg13_lv_nmos w={units*2u} l=0.5u ng=2
XC1 a b cap_cmim w=10u l={5u + units*5u}
.ends leaf

.subckt top a b vss
XL1 a b leaf units=2
XL2 a b leaf
XR1 a b rppd w=0.5u l=20u
XW1 a vss cparasitic c=5f
.ends top
