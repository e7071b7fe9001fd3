* Modulator pins driven as on the board
.include ../circuits/modulator.spice

* relax the time-step control for the long runs
* The density does not need the precision of the block benches, and these
* options hold the runs under 300 time points a period (modulator_points).
* rshunt puts 1 TOhm on every node, a thousandth of the switch leakage at
* 125 C, because without it the operating point met a singular matrix at
* slow_cold. cshunt puts 10 fF on every circuit node to damp Newton iterates
* at the phase edges, which otherwise turned NaN and stopped the run with
* 'timestep too small'. Trapezoidal integration stopped fewer runs than Gear
* and takes fewer points (design notes).
.options klu method=trap reltol=1e-3 trtol=10 itl4=100 rshunt=1e12 cshunt=1e-14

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

* pad and probe load
cdout dout 0 100f

xdut inp inn vrefp vrefn ibias clk reset dout vcm vdd 0 modulator

* constants read back by the control block
vxin xin_value 0 {xin}
vcycles cycles_value 0 {cycles}
vrelease release_value 0 {release}
vperiod period_value 0 {period}
