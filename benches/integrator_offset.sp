* First integrator input-referred offset

.param release=0.2u

* supply, bias and references
vdd vdd 0 {vdd}
iibias 0 ibias dc 1u
vrefp_source vrefp_drive 0 0.9
rrefp vrefp_drive vrefp 100
vrefn_source vrefn_drive 0 0.3
rrefn vrefn_drive vrefn 100

* zero differential input through 1 kOhm
vinp_source inp_drive 0 0.6
rinp inp_drive inp 1k
vinn_source inn_drive 0 0.6
rinn inn_drive inn 1k

* clock held high from the release, and reset released on the rising edge
vclk_source clk_drive 0 pwl(0 0 {release} 0 {release + 2n} {vdd})
rclk clk_drive clk 100
vreset_source reset_drive 0 pwl(0 {vdd} {release} {vdd} {release + 2n} 0)
rreset reset_drive reset 100
vd_source d_drive 0 {vdd}
rd d_drive d 100
vdb_source db_drive 0 0
rdb db_drive db 100

* blocks as the modulator wires them, the second integrator by its input branch alone
* x2 and the comparator do not act on the first integrator while d is driven, so only the
* branch that samples x1 is simulated, which takes out about a quarter of the equations.
xclock clk reset p1 p1b p1d p1db p2 p2b p2d p2db latch rst rstb vdd 0 clock_generator
xbias ibias vcm vcmi bias_n1 bias_p1 bias_cm1 bias_n2 bias_p2 bias_cm2 cascode_n cascode_p vdd 0 bias
xselect d db p2d p2db rp rpb rn rnb vdd 0 reference_select
xfirst inp inn vrefp vrefn x1p x1n x1p x1n p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb
+ bias_n1 bias_p1 bias_cm1 cascode_n cascode_p vcm vcmi vdd 0 first_integrator
xsecond x1p x1n vrefp vrefn p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb vcm vcmi vdd 0
+ second_integrator_input

* wire loads of the modulator top level
XCWP1 p1 0 cparasitic c=100f
XCWP1B p1b 0 cparasitic c=100f
XCWP1D p1d 0 cparasitic c=100f
XCWP1DB p1db 0 cparasitic c=100f
XCWP2 p2 0 cparasitic c=100f
XCWP2B p2b 0 cparasitic c=100f
XCWP2D p2d 0 cparasitic c=100f
XCWP2DB p2db 0 cparasitic c=100f
XCWRP rp 0 cparasitic c=60f
XCWRPB rpb 0 cparasitic c=60f
XCWRN rn 0 cparasitic c=60f
XCWRNB rnb 0 cparasitic c=60f
XCWX1P x1p 0 cparasitic c=30f
XCWX1N x1n 0 cparasitic c=30f

* input branch of the second integrator
.include ../circuits/transmission_gate.spice
* Each line is the second integrator's own (tests/test_offset_bench.py checks it). Its
* summing nodes keep their reset switch and wire load, which hold the top plates in reset.
.subckt second_integrator_input in_p in_n vrefp vrefn p1 p1b p1d p1db p2 p2b p2d p2db
+ rp rpb rn rnb rst rstb vcm vcmi vdd vss
XCAP top_p input_p cap_cmim w=12.91u l=12.91u
XCBP top_p reference_p cap_cmim w=8.165u l=8.165u
XCWP1 input_p vss cparasitic c=5f
XCWP2 reference_p vss cparasitic c=5f
XSTP top_p vcmi p1 p1b vdd vss transmission_gate_nmos
XSSP top_p sum_p p2 p2b vdd vss transmission_gate_nmos
XSIP input_p in_p p1d p1db vdd vss transmission_gate
XSAP input_p vcm p2d p2db vdd vss transmission_gate
XSRPP reference_p vrefp rp rpb vdd vss transmission_gate
XSRNP reference_p vrefn rn rnb vdd vss transmission_gate
XCWP3 sum_p vss cparasitic c=20f
XRSP sum_p vcmi rst rstb vdd vss transmission_gate_nmos
XCAN top_n input_n cap_cmim w=12.91u l=12.91u
XCBN top_n reference_n cap_cmim w=8.165u l=8.165u
XCWN1 input_n vss cparasitic c=5f
XCWN2 reference_n vss cparasitic c=5f
XSTN top_n vcmi p1 p1b vdd vss transmission_gate_nmos
XSSN top_n sum_n p2 p2b vdd vss transmission_gate_nmos
XSIN input_n in_n p1d p1db vdd vss transmission_gate
XSAN input_n vcm p2d p2db vdd vss transmission_gate
XSRPN reference_n vrefn rp rpb vdd vss transmission_gate
XSRNN reference_n vrefp rn rnb vdd vss transmission_gate
XCWN3 sum_n vss cparasitic c=20f
XRSN sum_n vcmi rst rstb vdd vss transmission_gate_nmos
XSBB reference_p reference_n p1d p1db vdd vss transmission_gate
.ends second_integrator_input

* Use a looser truncation tolerance than the configuration's, which saves about a quarter of
* the transient iterations across the release. With it and the cuts above, no sample of the
* offset moved by more than 0.011 mV at any corner.
* The operating point skips the direct attempt (noopiter), which failed in every run after
* about 100 iterations, and starts with gmin stepping.
.options method=gear reltol=1e-4 trtol=30 noopiter
.tran 1n 0.8u 0 20n

.control
save v(xfirst.sum_p) v(xfirst.sum_n)
run
rusage all

* differential summing node once the loop has settled in phase 1
* The summing nodes sit at the input-referred offset, which Cs1 carries into every integration.
let summing_node = v(xfirst.sum_p) - v(xfirst.sum_n)
meas tran offset_v avg summing_node from=0.7u to=0.8u
let offset_mv = 1000*offset_v
print offset_mv
.endc

.end
