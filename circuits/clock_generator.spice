* Non-overlapping clock generator

* static inverter
.subckt clock_generator_inv a y vdd vss wn=0.3u wp=0.6u l=0.13u
XMN y a vss vss sg13_lv_nmos w={wn} l={l} ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMP y a vdd vdd sg13_lv_pmos w={wp} l={l} ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends clock_generator_inv

* two-input NOR
.subckt clock_generator_nor a b y vdd vss wn=0.3u wp=1.2u
XMNA y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMNB y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMPA mid a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMPB y b mid vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends clock_generator_nor

* two-input NAND
.subckt clock_generator_nand a b y vdd vss wn=0.6u wp=0.6u
XMNA y a mid vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMNB mid b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMPA y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMPB y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends clock_generator_nand

* inverter whose rising output goes through an rppd into a MIM capacitor
* The rising edge is the time constant of the rppd and the capacitor, so it moves
* with the passives' corner (0.81 to 1.21 of nominal) and little with the MOS corner
* or the supply. The falling edge is a gate delay, so nothing switches a delay
* after the event that it follows.
.subckt clock_generator_delay_rise a y vdd vss r_length=50u c_side=8.5u
* PMOS on-resistance about a tenth of the rppd
XMP top a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XR top y vss rppd w=0.5u l={r_length} b=0
* the fast edge starts the phase's falling edge
XMN y a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC y vss cap_cmim w={c_side} l={c_side}
.ends clock_generator_delay_rise

* the same with the falling output through the rppd
.subckt clock_generator_delay_fall a y vdd vss r_length=56u c_side=8.5u
* the fast edge starts the delayed phase's rising edge
XMP y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XR y bottom vss rppd w=0.5u l={r_length} b=0
* NMOS on-resistance about a tenth of the rppd
XMN bottom a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC y vss cap_cmim w={c_side} l={c_side}
.ends clock_generator_delay_fall

* phase driver with true and complement outputs
* The complement is one stage shorter than the true output, so the pre-driver
* is kept small and lightly loaded to hold the skew near one gate delay.
.subckt clock_generator_driver a q qb s1 s2 vdd vss wn=1u wp=2u
* first stage squares the slow edge of the delay element, its threshold set by wn and wp
XI1 a s1 vdd vss clock_generator_inv wn={wn} wp={wp} l=0.13u
* pre-drivers, a fanout of about four into the output stage
XI2 s1 s2 vdd vss clock_generator_inv wn=1.2u wp=2.4u l=0.13u
XI3 s2 s3 vdd vss clock_generator_inv wn=1.2u wp=2.4u l=0.13u
* output stages for 0.5 pF of switch gates and 0.1 pF of wire
XI4 s3 q vdd vss clock_generator_inv wn=4.5u wp=9u l=0.13u
XI5 s2 qb vdd vss clock_generator_inv wn=4.5u wp=9u l=0.13u
XCW1 s2 vss cparasitic c=2f
XCW2 s3 vss cparasitic c=2f
.ends clock_generator_driver

* phase driver whose first stage is a NOR
* The phase rises as soon as either input does and falls when both have.
.subckt clock_generator_driver_nor a b q qb vdd vss wn=8u wp=4u
XG1 a b s1 vdd vss clock_generator_nor wn={wn} wp={wp}
XI2 s1 s2 vdd vss clock_generator_inv wn=1.2u wp=2.4u l=0.13u
XI3 s2 s3 vdd vss clock_generator_inv wn=1.2u wp=2.4u l=0.13u
XI4 s3 q vdd vss clock_generator_inv wn=4.5u wp=9u l=0.13u
XI5 s2 qb vdd vss clock_generator_inv wn=4.5u wp=9u l=0.13u
XCW1 s2 vss cparasitic c=2f
XCW2 s3 vss cparasitic c=2f
.ends clock_generator_driver_nor

.subckt clock_generator clk reset p1 p1b p1d p1db p2 p2b p2d p2db latch rst rstb vdd vss

* clock input buffer
XIC1 clk clkb vdd vss clock_generator_inv wn=1u wp=2u l=0.13u

* cross-coupled NAND pair, low to request a phase
* each side waits for the delayed phase of the other side to fall
* The clock pin drives one side directly, so the phase 1 request comes one gate
* after the pin and the phase 2 request two.
XNA clk p2db na_b vdd vss clock_generator_nand wn=2u wp=2u
XNB clkb p1db nb_b vdd vss clock_generator_nand wn=2u wp=2u
XCW1 na_b vss cparasitic c=2f
XCW2 nb_b vss cparasitic c=2f

* advanced phases, rising one delay after the request and falling with it
* The delay is the non-overlap gap. Phase 2's is shorter, because the gap before
* phase 1 also waits for the reference selects to turn off.
* The first driver stage has a wide PMOS, so its threshold sits near vdd less the
* PMOS threshold. It then switches earlier on the rising delay node at a low supply
* and at slow or cold devices, which offsets the slower gates around the delay.
XD1A na_b a1 vdd vss clock_generator_delay_rise r_length=50.5u c_side=8.5u
XD1B nb_b a2 vdd vss clock_generator_delay_rise r_length=47u c_side=8.5u
XP1 a1 p1 p1b p1_early p1_on vdd vss clock_generator_driver wn=1u wp=10u
XP2 a2 p2 p2b p2_early p2_on vdd vss clock_generator_driver wn=1u wp=10u

* delayed phases, rising with the advanced phase and falling one delay after it
* The delay is the advance, started by the first stage of the advanced phase's
* driver. The NOR takes the advanced phase's second stage as well, so the delayed
* phase rises one gate after the advanced one. Its wide NMOS puts the threshold
* for the falling delay node low, the mirror of the advanced phases' first stage.
XD2A p1_early a1d vdd vss clock_generator_delay_fall r_length=56u c_side=8.5u
XD2B p2_early a2d vdd vss clock_generator_delay_fall r_length=56u c_side=8.5u
XP1D a1d p1_on p1d p1db vdd vss clock_generator_driver_nor wn=8u wp=4u
XP2D a2d p2_on p2d p2db vdd vss clock_generator_driver_nor wn=8u wp=4u

* comparator clock
* taken ahead of the non-overlap delay, so it rises well before p1
XNAL na_b na vdd vss clock_generator_inv wn=0.3u wp=0.6u l=0.13u
* Held low in reset. Both integrators then give the comparator exactly zero, so its
* outputs fell together, and the SR latch took set and reset at once (q and qb high).
* na drives the device next to the output, so the stack node is held at vss by rstb
* whenever the clock runs.
XL1 na rstb l1 vdd vss clock_generator_nand wn=0.6u wp=0.6u
* sized for the comparator and 0.1 pF of wire
XL2 l1 latch vdd vss clock_generator_inv wn=1u wp=2u l=0.13u

* operating point hint
* The NAND pair is a latch while the clock is static. Without this hint the
* operating point failed at slow_cold: clock_timing fell back to a transient
* operating point, and comparator_decision stopped in its transient operating
* point with 'timestep too small'. The hint is the phase 2 state that a clock
* starting low gives.
.nodeset v(na_b)=1 v(nb_b)=0 v(p1db)=1 v(p2db)=0

* reset buffer
* the phase driver, so rst and rstb switch within a gate delay of each other
XR1 reset rst rstb reset_early reset_on vdd vss clock_generator_driver

.ends clock_generator
