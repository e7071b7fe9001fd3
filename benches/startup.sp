* Start-up from a supply ramp

.param xin=0
.param cycles=10
.param period=2u
.param ramp=20u
.param clock_start={ramp + 1u}
.param release={clock_start + 3*period}
.param stop={release + cycles*period}

* supply ramp from 0 V with reset held, released on a rising clock edge
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vreset_source reset_drive 0 pwl(0 0 {ramp} {vdd} {release} {vdd} {release + 2n} 0)
.include modulator_drive.inc

.tran 10n {stop} 0 20n

.control
save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(vcm) v(xdut.vcmi)
save v(xdut.xfirst.sum_p) v(xdut.xfirst.sum_n) v(xdut.xsecond.sum_p) v(xdut.xsecond.sum_n)
save v(release_value) v(period_value) v(cycles_value)
run

* sample at the end of phase 2 of the last cycle
let release = v(release_value)[0]
let period = v(period_value)[0]
let cycles = v(cycles_value)[0]
let at_end = release + cycles*period - 20n

* output common mode of both integrators against VCM
let first_cm = (v(xdut.x1p) + v(xdut.x1n))/2 - v(vcm)
let second_cm = (v(xdut.x2p) + v(xdut.x2n))/2 - v(vcm)
meas tran first_cm_v find first_cm at=$&at_end
meas tran second_cm_v find second_cm at=$&at_end
let first_cm_error_mv = 1000*abs(first_cm_v)
let second_cm_error_mv = 1000*abs(second_cm_v)
let cm_error_mv = (first_cm_error_mv + second_cm_error_mv + abs(first_cm_error_mv - second_cm_error_mv))/2
print first_cm_error_mv second_cm_error_mv cm_error_mv

* summing-node common mode against VCMI
let first_sum = (v(xdut.xfirst.sum_p) + v(xdut.xfirst.sum_n))/2 - v(xdut.vcmi)
let second_sum = (v(xdut.xsecond.sum_p) + v(xdut.xsecond.sum_n))/2 - v(xdut.vcmi)
meas tran first_sum_v find first_sum at=$&at_end
meas tran second_sum_v find second_sum at=$&at_end
let first_sum_cm_error_mv = 1000*abs(first_sum_v)
let second_sum_cm_error_mv = 1000*abs(second_sum_v)
print first_sum_cm_error_mv second_sum_cm_error_mv
.endc

.end
