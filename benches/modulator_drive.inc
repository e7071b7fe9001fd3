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

* breakpoints across the comparator's decision
* The latch clock rises 13 to 25 ns after the rising clock edge, from fast_hot to
* slow_hot, and the StrongARM regenerates within a few ns. Breakpoints 1 ns apart from
* 11 to 30 ns hold the steps there below 1 ns. With longer steps the trapezoidal rule
* froze the latch at its balance point, and it resolved later in one step, at random
* or with a NaN iterate.
vmark_first mark_first 0 pulse(0 1 {clock_start + 11n} 1n 1n 1n {period})
vmark_second mark_second 0 pulse(0 1 {clock_start + 15n} 1n 1n 1n {period})
vmark_third mark_third 0 pulse(0 1 {clock_start + 19n} 1n 1n 1n {period})
vmark_fourth mark_fourth 0 pulse(0 1 {clock_start + 23n} 1n 1n 1n {period})
vmark_fifth mark_fifth 0 pulse(0 1 {clock_start + 27n} 1n 1n 1n {period})

* pad and probe load
cdout dout 0 100f

xdut inp inn vrefp vrefn ibias clk reset dout vcm vdd 0 modulator

* constants read back by the control block
vxin xin_value 0 {xin}
vcycles cycles_value 0 {cycles}
vrelease release_value 0 {release}
vperiod period_value 0 {period}
