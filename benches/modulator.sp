* Modulator from reset

.param xin=0
.param cycles=200
.param period=2u
.param clock_start=1u
.param release={clock_start + 3*period}
.param stop={release + cycles*period}

* supply, and reset released on a rising clock edge
vdd vdd 0 {vdd}
vreset_source reset_drive 0 pwl(0 {vdd} {release} {vdd} {release + 2n} 0)
.include modulator_drive.inc

.tran 10n {stop} 0 20n

.control
save v(dout) v(vdd) i(vdd) v(vrefp) i(vrefp_source) v(vrefn) i(vrefn_source) v(ibias)
save v(xin_value) v(cycles_value) v(release_value) v(period_value)
run
rusage all

* read back the run's constants
let xin = v(xin_value)[0]
let cycles = v(cycles_value)[0]
let release = v(release_value)[0]
let period = v(period_value)[0]

* count accepted time points
let points_per_period = length(time)*period/time[length(time) - 1]
print points_per_period

* average power of every supply and reference pin over the last 160 cycles
let supply_power = -v(vdd)*i(vdd) - v(vrefp)*i(vrefp_source) - v(vrefn)*i(vrefn_source) + v(ibias)*1u
let window_start = release + (cycles - 160)*period
let window_stop = release + cycles*period
meas tran power_w avg supply_power from=$&window_start to=$&window_stop
let power_uw = power_w*1e6
print power_uw

* sample DOUT at the end of each phase 2 of the last 160 cycles
linearize v(dout) v(vdd) v(xin_value) v(cycles_value) v(release_value) v(period_value)
let xin = v(xin_value)[0]
let cycles = v(cycles_value)[0]
let release = v(release_value)[0]
let period = v(period_value)[0]
let half = v(vdd)[0]/2
let step = time[1] - time[0]
let ones = 0
let count = 0
let cycle = cycles - 159
while cycle <= cycles
  let index = floor((release + cycle*period - 20n)/step + 0.5)
  if v(dout)[index] > half
    let ones = ones + 1
  end
  let count = count + 1
  let cycle = cycle + 1
end

* compare the density with (1 + x)/2
let density = ones/count
let density_error = abs(density - (1 + xin)/2)
print count density density_error
.endc

.end
