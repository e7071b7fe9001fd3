* StrongARM comparator

* three-input NAND, the third input resets the latch
* NMOS three times the PMOS to offset the series stack
.subckt comparator_nand a b c y vdd vss
XMNA y a mid vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNB mid b low vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNC low c vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMPA y a vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPB y b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPC y c vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends comparator_nand

* static inverter
.subckt comparator_inv a y vdd vss wn=0.5u wp=1u
XMN y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends comparator_inv

.subckt comparator inp inn latch rstb d db vdd vss

* tail switch
* minimum length for a fast start of the evaluation
XMT tail latch vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input pair
* 16u by 1u holds the offset to a few mV and puts about 0.16 pF on each input
XM1 xn inp tail vss sg13_lv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XM2 xp inn tail vss sg13_lv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* cross-coupled latch
* on sits above the inp device, so it falls when inp is higher
* L = 0.5u keeps the latch share of the offset small, and speed is not needed
XM3 on op xn vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4 op on xp vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM5 on op vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM6 op on vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCW1 on vss cparasitic c=2f
XCW2 op vss cparasitic c=2f

* precharge while latch is low
* small, since a whole phase 2 is there to reset the nodes
XM7 on latch vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM8 op latch vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM9 xn latch vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM10 xp latch vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output inverters
* Both see a high input when evaluation starts, so the latch nodes are loaded
* alike whatever the stored decision. The SR latch on them directly would load
* them by state and hold the last decision against a small input.
* minimum inverters keep the load on the latch nodes small
XI1 on sn vdd vss comparator_inv wn=0.3u wp=0.6u
XI2 op sp vdd vss comparator_inv wn=0.3u wp=0.6u
XI3 sn setb vdd vss comparator_inv wn=0.3u wp=0.6u
XI4 sp resetb vdd vss comparator_inv wn=0.3u wp=0.6u

* SR latch holds the decision through precharge
* Reset forces qb high and so q low, because the latch clock is held low in reset and
* setb stays high. Left symmetric, the latch powered up at its metastable point with d
* and db both low, which would turn both reference selects on in the first phase 2.
* The set side's third input is tied high so both sides load alike.
XS1 setb qb vdd q vdd vss comparator_nand
XS2 resetb q rstb qb vdd vss comparator_nand

* output buffer
* d carries the pad and the reference select
* a fanout of three into the output stage, which drives about 0.15 pF
XB1 q b1 vdd vss comparator_inv wn=0.5u wp=1u
XB2 b1 d vdd vss comparator_inv wn=1.5u wp=3u
XB3 qb b2 vdd vss comparator_inv wn=0.5u wp=1u
XB4 b2 db vdd vss comparator_inv wn=1.5u wp=3u

.ends comparator
