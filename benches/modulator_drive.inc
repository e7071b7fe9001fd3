* Modulator pins driven as on the board
.include ../circuits/modulator.spice

* time-step control of the long runs
* Every option of the long runs is set here, and the design notes give the reason for each.
.options klu method=trap reltol=1e-3 trtol=30 itl4=100 rshunt=1e12

* largest step, taken only where the phases are flat
.param max_step=100n

* bias and references
iibias 0 ibias dc 1u
vrefp_source vrefp_drive 0 0.9
rrefp vrefp_drive vrefp 100
vrefn_source vrefn_drive 0 0.3
rrefn vrefn_drive vrefn 100

* differential input around 0.6 V through 1 kOhm
vinp_source inp_drive 0 {0.6 + 0.3*xin}
rinp inp_drive inp 1k
vinn_source inn_drive 0 {0.6 - 0.3*xin}
rinn inn_drive inn 1k

* clock, and reset from the deck
vclk_source clk_drive 0 pulse(0 {vdd} {clock_start} 2n 2n {period/2 - 2n} {period})
rclk clk_drive clk 100
rreset reset_drive reset 100

* breakpoints across the clock events
* The phases, the latch clock, the comparator and the reference selects move in the
* first 30 ns after each clock edge, and the flat parts between take the maximum step.
* Steps that ngspice chose there, up to 3 ns, froze the StrongARM at its balance point
* or led to a NaN Newton iterate (design notes). The breakpoints hold the steps below
* 1 ns across the clock input's ramp and the latch edge, which comes 13 to 25 ns after
* the rising edge from fast_hot to slow_hot, and below 2 ns elsewhere in the window.
* after both clock edges, 1 ns apart over the ramp and 2 ns apart to 28 ns
vmark_ramp mark_ramp 0 pulse(0 1 {clock_start + 1n} 1n 1n 1n {period/2})
vmark_early mark_early 0 pulse(0 1 {clock_start + 6n} 2n 2n 2n {period/2})
vmark_middle mark_middle 0 pulse(0 1 {clock_start + 14n} 2n 2n 2n {period/2})
vmark_late mark_late 0 pulse(0 1 {clock_start + 22n} 2n 2n 2n {period/2})
* after the rising edge only, in between, so 1 ns apart from 11 to 26 ns
vmark_latch mark_latch 0 pulse(0 1 {clock_start + 11n} 2n 2n 2n {period})
vmark_decision mark_decision 0 pulse(0 1 {clock_start + 19n} 2n 2n 2n {period})

* pad and probe load
cdout dout 0 100f

xdut inp inn vrefp vrefn ibias clk reset dout vcm vdd 0 modulator

* constants read back by the control block
vxin xin_value 0 {xin}
vcycles cycles_value 0 {cycles}
vrelease release_value 0 {release}
vperiod period_value 0 {period}
