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
* windows of clock_windows.inc after each clock edge, and the flat parts between take
* the maximum step. Steps that ngspice chose there, up to 3 ns, froze the StrongARM at
* its balance point or led to a NaN Newton iterate (design notes), so the breakpoints
* hold every step in a window below 1 ns.
.include clock_windows.inc

* each source marks three 1 ns intervals, and a source past the window's end is
* pulled back onto its last three
.param rise_mark={clock_start + rise_window_start}
.param rise_last={clock_start + rise_window_end - 3n}
.param fall_mark={clock_start + period/2 + fall_window_start}
.param fall_last={clock_start + period/2 + fall_window_end - 3n}
vmark_rise0 mark_rise0 0 pulse(0 1 {min(rise_mark, rise_last)} 1n 1n 1n {period})
vmark_rise1 mark_rise1 0 pulse(0 1 {min(rise_mark + 3n, rise_last)} 1n 1n 1n {period})
vmark_rise2 mark_rise2 0 pulse(0 1 {min(rise_mark + 6n, rise_last)} 1n 1n 1n {period})
vmark_rise3 mark_rise3 0 pulse(0 1 {min(rise_mark + 9n, rise_last)} 1n 1n 1n {period})
vmark_rise4 mark_rise4 0 pulse(0 1 {min(rise_mark + 12n, rise_last)} 1n 1n 1n {period})
vmark_rise5 mark_rise5 0 pulse(0 1 {min(rise_mark + 15n, rise_last)} 1n 1n 1n {period})
vmark_rise6 mark_rise6 0 pulse(0 1 {min(rise_mark + 18n, rise_last)} 1n 1n 1n {period})
vmark_rise7 mark_rise7 0 pulse(0 1 {min(rise_mark + 21n, rise_last)} 1n 1n 1n {period})
vmark_fall0 mark_fall0 0 pulse(0 1 {min(fall_mark, fall_last)} 1n 1n 1n {period})
vmark_fall1 mark_fall1 0 pulse(0 1 {min(fall_mark + 3n, fall_last)} 1n 1n 1n {period})
vmark_fall2 mark_fall2 0 pulse(0 1 {min(fall_mark + 6n, fall_last)} 1n 1n 1n {period})
vmark_fall3 mark_fall3 0 pulse(0 1 {min(fall_mark + 9n, fall_last)} 1n 1n 1n {period})
vmark_fall4 mark_fall4 0 pulse(0 1 {min(fall_mark + 12n, fall_last)} 1n 1n 1n {period})
vmark_fall5 mark_fall5 0 pulse(0 1 {min(fall_mark + 15n, fall_last)} 1n 1n 1n {period})
vmark_fall6 mark_fall6 0 pulse(0 1 {min(fall_mark + 18n, fall_last)} 1n 1n 1n {period})
vmark_fall7 mark_fall7 0 pulse(0 1 {min(fall_mark + 21n, fall_last)} 1n 1n 1n {period})

* pad and probe load
cdout dout 0 100f

xdut inp inn vrefp vrefn ibias clk reset dout vcm vdd 0 modulator

* constants read back by the control block
vxin xin_value 0 {xin}
vcycles cycles_value 0 {cycles}
vrelease release_value 0 {release}
vperiod period_value 0 {period}
