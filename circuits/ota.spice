* Class-AB double-balanced OTA

.subckt ota ngate_p pgate_p ngate_n pgate_n out_p out_n cmfb cascode_n cascode_p vdd vss

* p half, NMOS input
* 48 um2 a branch for 1/f noise, 4 um fingers like the bias replica, IC about 0.9 at 4 uA and 125 C
XMNDP ndp ngate_p vss vss sg13_lv_nmos w=16u l=3u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMNMP nmp ngate_p vss vss sg13_lv_nmos w=16u l=3u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
* cascodes at IC 0.4 with 3 um fingers, 1 uA a finger like their bias replica
XMCNDP out_p cascode_n ndp vss sg13_lv_nmos w=12u l=1u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XMCNMP pdiode_p cascode_n nmp vss sg13_lv_nmos w=12u l=1u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u

* p half, PMOS input
* 68 um2 a branch for 1/f noise, IC about 0.9 at 4 uA and 125 C
* fingers stay at 8.5 um, because the PMOS model loses current on much wider fingers
XMPDP pdp pgate_p vdd vdd sg13_lv_pmos w=34u l=2u ng=4 as=9.01p ad=6.46p ps=53.12u pd=35.52u
XMPMP pmp pgate_p vdd vdd sg13_lv_pmos w=34u l=2u ng=4 as=9.01p ad=6.46p ps=53.12u pd=35.52u
XMCPDP out_p cascode_p pdp vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMCPMP ndiode_p cascode_p pmp vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* p half, PMOS mirror into out_n
* L = 1u holds the diode-to-output drain difference to a few percent of the current
XMPDIP pdiode_p pdiode_p vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMPOP pop pdiode_p vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMCPOP out_n cascode_p pop vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* p half, NMOS mirror into out_n
* four diode units against two output units set a 0.5 ratio, so the common-mode sinks
* carry half of the PMOS current
* L = 4.5u, because the diode sits at its own Vgs and the outputs at 0.2 V, which at
* L = 1.5u moved the ratio by +8 percent at fast_hot and -11 percent at slow_cold
XMNDIP1 ndiode_p ndiode_p vss vss sg13_lv_nmos w=2u l=4.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNDIP2 ndiode_p ndiode_p vss vss sg13_lv_nmos w=2u l=4.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNDIP3 ndiode_p ndiode_p vss vss sg13_lv_nmos w=2u l=4.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNDIP4 ndiode_p ndiode_p vss vss sg13_lv_nmos w=2u l=4.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNOP1 nop ndiode_p vss vss sg13_lv_nmos w=2u l=4.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNOP2 nop ndiode_p vss vss sg13_lv_nmos w=2u l=4.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCNOP out_n cascode_n nop vss sg13_lv_nmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* n half, NMOS input
XMNDN ndn ngate_n vss vss sg13_lv_nmos w=16u l=3u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMNMN nmn ngate_n vss vss sg13_lv_nmos w=16u l=3u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMCNDN out_n cascode_n ndn vss sg13_lv_nmos w=12u l=1u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XMCNMN pdiode_n cascode_n nmn vss sg13_lv_nmos w=12u l=1u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u

* n half, PMOS input
XMPDN pdn pgate_n vdd vdd sg13_lv_pmos w=34u l=2u ng=4 as=9.01p ad=6.46p ps=53.12u pd=35.52u
XMPMN pmn pgate_n vdd vdd sg13_lv_pmos w=34u l=2u ng=4 as=9.01p ad=6.46p ps=53.12u pd=35.52u
XMCPDN out_n cascode_p pdn vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMCPMN ndiode_n cascode_p pmn vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* n half, PMOS mirror into out_p
XMPDIN pdiode_n pdiode_n vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMPON pon pdiode_n vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMCPON out_p cascode_p pon vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* n half, NMOS mirror into out_p
XMNDIN1 ndiode_n ndiode_n vss vss sg13_lv_nmos w=2u l=4.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNDIN2 ndiode_n ndiode_n vss vss sg13_lv_nmos w=2u l=4.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNDIN3 ndiode_n ndiode_n vss vss sg13_lv_nmos w=2u l=4.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNDIN4 ndiode_n ndiode_n vss vss sg13_lv_nmos w=2u l=4.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNON1 non ndiode_n vss vss sg13_lv_nmos w=2u l=4.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNON2 non ndiode_n vss vss sg13_lv_nmos w=2u l=4.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCNON out_p cascode_n non vss sg13_lv_nmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* common-mode sinks
* two mirror units each, for the half of the PMOS current that the 0.5 mirrors leave
* The switched-capacitor CMFB has no gain of its own, so an error current at the outputs
* moves the output common mode by that current over the sink transconductance, and half of
* the current instead of a quarter doubles it. The sinks keep L = 1.5u, because their gate
* capacitance loads the CMFB control node.
XMSP1 nsp cmfb vss vss sg13_lv_nmos w=2u l=1.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSP2 nsp cmfb vss vss sg13_lv_nmos w=2u l=1.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCSP out_p cascode_n nsp vss sg13_lv_nmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMSN1 nsn cmfb vss vss sg13_lv_nmos w=2u l=1.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSN2 nsn cmfb vss vss sg13_lv_nmos w=2u l=1.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCSN out_n cascode_n nsn vss sg13_lv_nmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* wire loads
XCW1 out_p vss cparasitic c=20f
XCW2 out_n vss cparasitic c=20f
XCW3 pdiode_p vss cparasitic c=5f
XCW4 pdiode_n vss cparasitic c=5f
XCW5 ndiode_p vss cparasitic c=5f
XCW6 ndiode_n vss cparasitic c=5f

.ends ota
