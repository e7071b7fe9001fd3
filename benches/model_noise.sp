* First OTA noise for the error model

* operating point of the first OTA, from the DC gain deck at typical
* The error model sets each level from its own DC gain run at the corner.
.param ngate_level=0.2466
.param pgate_level=0.8069
.param control_level=0.2782
.param cascode_n_level=0.4441
.param cascode_p_level=0.6206
.param vcm_level=0.5998

* side of the level shift's capacitor units, two a gate as in the first integrator
.param shift_width=36.51u
.param shift_length=36.51u

* OTA of the integrators
* Where the cells' netlist defines the OTA too, ngspice keeps that first definition.
.include ../circuits/ota.spice

* supply and the levels
vdd vdd 0 {vdd}
vbias_n bias_n 0 {ngate_level}
vbias_p bias_p 0 {pgate_level}
vcontrol control 0 {control_level}
vcascode_n cascode_n 0 {cascode_n_level}
vcascode_p cascode_p 0 {cascode_p_level}
vcm vcm 0 {vcm_level}

* differential drive of all four gates
vin in 0 dc 0 ac 1
engate_p ngate_p bias_n in 0 0.5
engate_n ngate_n bias_n in 0 -0.5
epgate_p pgate_p bias_p in 0 0.5
epgate_n pgate_n bias_p in 0 -0.5
xota ngate_p pgate_p ngate_n pgate_n out_p out_n control cascode_n cascode_p vdd 0 ota

* Noiseless loads hold the open-loop outputs near VCM, since no DC loop is closed here.
rload_p out_p vcm 1meg noisy=0
rload_n out_n vcm 1meg noisy=0

* level-shift attenuation, the same OTA behind C_LS
* The gates reach their bias through 1 Gohm, which is 3000 times the impedance of C_LS at
* 100 kHz. Gate leakage through 1 Tohm moved the gates by hundreds of millivolts.
vsum sp sn dc 0 ac 1
rsum sn 0 1k noisy=0
XCLSNP1 sp ngate_pa cap_cmim w={shift_width} l={shift_length}
XCLSNP2 sp ngate_pa cap_cmim w={shift_width} l={shift_length}
XCLSNN1 sn ngate_na cap_cmim w={shift_width} l={shift_length}
XCLSNN2 sn ngate_na cap_cmim w={shift_width} l={shift_length}
XCLSPP1 sp pgate_pa cap_cmim w={shift_width} l={shift_length}
XCLSPP2 sp pgate_pa cap_cmim w={shift_width} l={shift_length}
XCLSPN1 sn pgate_na cap_cmim w={shift_width} l={shift_length}
XCLSPN2 sn pgate_na cap_cmim w={shift_width} l={shift_length}
rbias_np ngate_pa bias_n 1e9 noisy=0
rbias_nn ngate_na bias_n 1e9 noisy=0
rbias_pp pgate_pa bias_p 1e9 noisy=0
rbias_pn pgate_na bias_p 1e9 noisy=0
xota_a ngate_pa pgate_pa ngate_na pgate_na outa_p outa_n control cascode_n cascode_p vdd 0 ota
rloada_p outa_p vcm 1meg noisy=0
rloada_n outa_n vcm 1meg noisy=0

* share of the NMOS and PMOS gates in the gain, each pair driven alone
engate_np ngate_np bias_n in 0 0.5
engate_nn ngate_nn bias_n in 0 -0.5
xota_n ngate_np bias_p ngate_nn bias_p outn_p outn_n control cascode_n cascode_p vdd 0 ota
rloadn_p outn_p vcm 1meg noisy=0
rloadn_n outn_n vcm 1meg noisy=0
epgate_pp pgate_pp bias_p in 0 0.5
epgate_pn pgate_pn bias_p in 0 -0.5
xota_p bias_n pgate_pp bias_n pgate_pn outp_p outp_n control cascode_n cascode_p vdd 0 ota
rloadp_p outp_p vcm 1meg noisy=0
rloadp_n outp_n vcm 1meg noisy=0

.control
set num_threads=1
op
let out_p_level = v(out_p)
let out_n_level = v(out_n)
print out_p_level out_n_level
ac lin 1 100k 100k
let attenuation_n = abs((v(ngate_pa) - v(ngate_na))/(v(sp) - v(sn)))
let attenuation_p = abs((v(pgate_pa) - v(pgate_na))/(v(sp) - v(sn)))
let gain_n = abs(v(outn_p) - v(outn_n))
let gain_p = abs(v(outp_p) - v(outp_n))
print attenuation_n attenuation_p gain_n gain_p
set wr_vecnames
set wr_singlescale
noise v(out_p, out_n) vin dec 20 1 1meg
setplot noise1
wrdata model_noise_gate.txt inoise_spectrum
.endc

.end
