* Switched-capacitor level shifts

.include transmission_gate.spice

* C_LS is two capacitor units and Cr one, and unit is the side of a unit
.subckt level_shift sum_p sum_n ngate_p pgate_p ngate_n pgate_n bias_n bias_p vcmi
+ p1 p1b p2 p2b rst rstb vdd vss unit=36.5u

* p half
* The refresh capacitors of both gates share their summing-node plate, which saves two switches.
* Top plates face the summing node, and bottom-plate loads are taken as 0.01 fF/um2.
* Switches on the summing-node plate and on the NMOS gate side stay near VCMI or the NMOS
* gate bias, so they carry no PMOS and no PMOS leakage into the floating gates.
XSVP shared_p vcmi p2 p2b vdd vss transmission_gate_nmos
XSSP shared_p sum_p p1 p1b vdd vss transmission_gate_nmos
XCWP shared_p vss cparasitic c=10f

* ngate_p
XCLSNP1 sum_p ngate_p cap_cmim w={unit} l={unit}
XCLSNP2 sum_p ngate_p cap_cmim w={unit} l={unit}
XCRNP shared_p refresh_np cap_cmim w={unit} l={unit}
XSRNP refresh_np bias_n p2 p2b vdd vss transmission_gate_nmos
XSGNP refresh_np ngate_p p1 p1b vdd vss transmission_gate_nmos
XSPNP ngate_p bias_n rst rstb vdd vss transmission_gate_nmos
XCWNP1 ngate_p vss cparasitic c={1e-14 + 2e-5*unit*unit}
XCWNP2 refresh_np vss cparasitic c={1e-5*unit*unit}

* pgate_p
XCLSPP1 sum_p pgate_p cap_cmim w={unit} l={unit}
XCLSPP2 sum_p pgate_p cap_cmim w={unit} l={unit}
XCRPP shared_p refresh_pp cap_cmim w={unit} l={unit}
XSRPP refresh_pp bias_p p2 p2b vdd vss transmission_gate
XSGPP refresh_pp pgate_p p1 p1b vdd vss transmission_gate
XSPPP pgate_p bias_p rst rstb vdd vss transmission_gate
XCWPP1 pgate_p vss cparasitic c={1e-14 + 2e-5*unit*unit}
XCWPP2 refresh_pp vss cparasitic c={1e-5*unit*unit}

* n half
XSVN shared_n vcmi p2 p2b vdd vss transmission_gate_nmos
XSSN shared_n sum_n p1 p1b vdd vss transmission_gate_nmos
XCWN shared_n vss cparasitic c=10f

* ngate_n
XCLSNN1 sum_n ngate_n cap_cmim w={unit} l={unit}
XCLSNN2 sum_n ngate_n cap_cmim w={unit} l={unit}
XCRNN shared_n refresh_nn cap_cmim w={unit} l={unit}
XSRNN refresh_nn bias_n p2 p2b vdd vss transmission_gate_nmos
XSGNN refresh_nn ngate_n p1 p1b vdd vss transmission_gate_nmos
XSPNN ngate_n bias_n rst rstb vdd vss transmission_gate_nmos
XCWNN1 ngate_n vss cparasitic c={1e-14 + 2e-5*unit*unit}
XCWNN2 refresh_nn vss cparasitic c={1e-5*unit*unit}

* pgate_n
XCLSPN1 sum_n pgate_n cap_cmim w={unit} l={unit}
XCLSPN2 sum_n pgate_n cap_cmim w={unit} l={unit}
XCRPN shared_n refresh_pn cap_cmim w={unit} l={unit}
XSRPN refresh_pn bias_p p2 p2b vdd vss transmission_gate
XSGPN refresh_pn pgate_n p1 p1b vdd vss transmission_gate
XSPPN pgate_n bias_p rst rstb vdd vss transmission_gate
XCWPN1 pgate_n vss cparasitic c={1e-14 + 2e-5*unit*unit}
XCWPN2 refresh_pn vss cparasitic c={1e-5*unit*unit}

.ends level_shift
