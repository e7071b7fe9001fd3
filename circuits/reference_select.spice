* Reference select

* two-input NAND
.subckt reference_select_nand a b y vdd vss wn=2u wp=3u
XMNA y a mid vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMNB mid b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMPA y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMPB y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends reference_select_nand

* two-input NOR
.subckt reference_select_nor a b y vdd vss wn=1.5u wp=4u
XMNA y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMNB y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMPA mid a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMPB y b mid vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends reference_select_nor

.subckt reference_select d db p2d p2db rp rpb rn rnb vdd vss

* complements of the selects, one gate from p2d
* the parallel PMOS turn the PMOS switches off inside the gap before phase 1
* series NMOS 8u each turn the switches on, the last event after a falling clock edge
XGPB d p2d rpb vdd vss reference_select_nand wn=8u wp=12u
XGNB db p2d rnb vdd vss reference_select_nand wn=8u wp=12u

* selects, one gate from the clock generator's complement of p2d, which switches
* a gate ahead of p2d
* the parallel NMOS turn the NMOS switches off inside the gap before phase 1
* series PMOS 16u each turn the switches on, the last event after a falling clock edge
XGP db p2db rp vdd vss reference_select_nor wn=6u wp=16u
XGN d p2db rn vdd vss reference_select_nor wn=6u wp=16u

.ends reference_select
