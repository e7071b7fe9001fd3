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

* delay element of two long-channel inverters, each loading a MIM capacitor
* The delay goes with L and hardly moves with corner, because the higher
* threshold of a cold slow device is offset by its higher mobility.
.subckt clock_generator_delay a y vdd vss l=2u
* narrow devices, because the delay is set by L and the load, and width only costs power
XI1 a m vdd vss clock_generator_inv wn=0.3u wp=0.6u l={l}
XI2 m y vdd vss clock_generator_inv wn=0.3u wp=0.6u l={l}
* 20 fF on each stage, about twice the Miller capacitance of a long gate, so a
* fast input edge no longer throws the output past the rails (the whole modulator
* stopped with 'timestep too small' on such an edge)
XCM m vss cap_cmim w=3.65u l=3.65u
XCY y vss cap_cmim w=3.65u l=3.65u
.ends clock_generator_delay

* phase driver with true and complement outputs
* The complement is one stage shorter than the true output, so the pre-driver
* is kept small and lightly loaded to hold the skew near one gate delay.
.subckt clock_generator_driver a q qb vdd vss
* small first stage squares the slow edge of the delay element at little crossover current
XI1 a s1 vdd vss clock_generator_inv wn=0.3u wp=0.6u l=0.13u
* pre-drivers, a fanout of about four into the output stage
XI2 s1 s2 vdd vss clock_generator_inv wn=0.8u wp=1.6u l=0.13u
XI3 s2 s3 vdd vss clock_generator_inv wn=0.8u wp=1.6u l=0.13u
* output stages for 0.5 pF of switch gates
XI4 s3 q vdd vss clock_generator_inv wn=3u wp=6u l=0.13u
XI5 s2 qb vdd vss clock_generator_inv wn=3u wp=6u l=0.13u
XCW1 s2 vss cparasitic c=2f
XCW2 s3 vss cparasitic c=2f
.ends clock_generator_driver

* two-input NAND
.subckt clock_generator_nand a b y vdd vss wn=0.6u wp=0.6u
XMNA y a mid vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMNB mid b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMPA y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMPB y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends clock_generator_nand

.subckt clock_generator clk reset p1 p1b p1d p1db p2 p2b p2d p2db latch rst rstb vdd vss

* clock input buffer
* a light load on the pin, strong enough to drive one NOR and the next inverter
XIC1 clk clkb vdd vss clock_generator_inv wn=0.5u wp=1u l=0.13u
XIC2 clkb clkt vdd vss clock_generator_inv wn=0.5u wp=1u l=0.13u

* cross-coupled NOR pair
* each side waits for the delayed phase of the other side to fall
* minimum NMOS, PMOS four times wider for the series pull-up
XNA clkb p2d na vdd vss clock_generator_nor wn=0.3u wp=1.2u
XNB clkt p1d nb vdd vss clock_generator_nor wn=0.3u wp=1.2u
XCW1 na vss cparasitic c=2f
XCW2 nb vss cparasitic c=2f

* non-overlap delays
* L = 2u gives about 6.2 ns an element (clock_timing advance_min_ns at typical)
XD1A na na1 vdd vss clock_generator_delay l=2u
XD1B nb nb1 vdd vss clock_generator_delay l=2u

* advanced to delayed edge
* the same element, so the advance tracks the gap over corners
XD2A na1 na2 vdd vss clock_generator_delay l=2u
XD2B nb1 nb2 vdd vss clock_generator_delay l=2u

* phase drivers
XP1 na1 p1 p1b vdd vss clock_generator_driver
XP1D na2 p1d p1db vdd vss clock_generator_driver
XP2 nb1 p2 p2b vdd vss clock_generator_driver
XP2D nb2 p2d p2db vdd vss clock_generator_driver

* comparator clock
* taken ahead of the non-overlap delay, so it rises well before p1
* Held low in reset. Both integrators then give the comparator exactly zero, so its
* outputs fell together, and the SR latch took set and reset at once (q and qb high).
* na drives the device next to the output, so the stack node is held at vss by rstb
* whenever the clock runs.
XL1 na rstb l1 vdd vss clock_generator_nand wn=0.6u wp=0.6u
* sized for the comparator and 0.1 pF of wire
XL2 l1 latch vdd vss clock_generator_inv wn=1u wp=2u l=0.13u

* operating point hint
* While gmin stepping still holds clkb low, the NOR pair acts as a latch, and
* without this hint the operating point failed at slow_cold. The hint is the
* phase 2 state that a clock starting low gives. A clock starting high still
* converged.
.nodeset v(na)=0 v(nb)=1 v(p1d)=0 v(p2d)=1

* reset buffer
* the phase driver, so rst and rstb switch within a gate delay of each other
XR1 reset rst rstb vdd vss clock_generator_driver

.ends clock_generator
