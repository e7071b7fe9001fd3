* Second-order modulator top level

.subckt modulator inp inn vrefp vrefn ibias clk reset dout vcm vdd vss

* phases, latch clock and reset
xclock clk reset p1 p1b p1d p1db p2 p2b p2d p2db latch rst rstb vdd vss clock_generator

* bias, VCM and VCMI
xbias ibias vcm vcmi bias_n1 bias_p1 bias_cm1 bias_n2 bias_p2 bias_cm2 cascode_n cascode_p vdd vss bias

* first integrator, OTA outputs joined to their loads
xfirst inp inn vrefp vrefn x1p x1n x1p x1n p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb
+ bias_n1 bias_p1 bias_cm1 cascode_n cascode_p vcm vcmi vdd vss first_integrator

* second integrator
xsecond x1p x1n vrefp vrefn x2p x2n x2p x2n p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb
+ bias_n2 bias_p2 bias_cm2 cascode_n cascode_p vcm vcmi vdd vss second_integrator

* quantizer and feedback selection
xcomparator x2p x2n latch rstb dout doutb vdd vss comparator
xselect dout doutb p2d p2db rp rpb rn rnb vdd vss reference_select

* wire loads between the blocks
* phase nets run past both integrators, about 1 mm of minimum-width metal each
XCWP1 p1 vss cparasitic c=100f
XCWP1B p1b vss cparasitic c=100f
XCWP1D p1d vss cparasitic c=100f
XCWP1DB p1db vss cparasitic c=100f
XCWP2 p2 vss cparasitic c=100f
XCWP2B p2b vss cparasitic c=100f
XCWP2D p2d vss cparasitic c=100f
XCWP2DB p2db vss cparasitic c=100f
XCWRP rp vss cparasitic c=60f
XCWRPB rpb vss cparasitic c=60f
XCWRN rn vss cparasitic c=60f
XCWRNB rnb vss cparasitic c=60f
XCWX1P x1p vss cparasitic c=30f
XCWX1N x1n vss cparasitic c=30f
XCWX2P x2p vss cparasitic c=20f
XCWX2N x2n vss cparasitic c=20f
XCWD dout vss cparasitic c=20f

.ends modulator
