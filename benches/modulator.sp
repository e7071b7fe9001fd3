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

.tran 10n {stop} 0 {max_step}

.control
set num_threads=1
save v(dout) v(vdd) i(vdd) v(vrefp) i(vrefp_source) v(vrefn) i(vrefn_source) v(ibias)
save v(xdut.x1p) v(xdut.x1n) v(vcm) v(xdut.x2p) v(xdut.x2n) v(xdut.latch)
save v(xin_value) v(cycles_value) v(release_value) v(period_value)
run
rusage all

* read back the run's constants
let xin = v(xin_value)[0]
let cycles = floor(v(cycles_value)[0] + 0.5)
let release = v(release_value)[0]
let period = v(period_value)[0]

* count accepted time points
let periods_run = time[length(time) - 1]/period
let points_per_period = length(time)/periods_run
print periods_run points_per_period

* count the last 160 cycles, or every cycle of a shorter run
let counted = 160
if cycles < counted
  let counted = cycles
end

* average power of every supply and reference pin over the counted cycles
let supply_power = -v(vdd)*i(vdd) - v(vrefp)*i(vrefp_source) - v(vrefn)*i(vrefn_source) + v(ibias)*1u
let window_start = release + (cycles - counted)*period
let window_stop = release + cycles*period
meas tran power_w avg supply_power from=$&window_start to=$&window_stop
let power_uw = power_w*1e6
print power_uw

* first integrator's output range from the release to the end
let x1 = v(xdut.x1p) - v(xdut.x1n)
let x1_side_p = v(xdut.x1p) - v(vcm)
let x1_side_n = v(xdut.x1n) - v(vcm)
meas tran x1_max max x1 from=$&release to=$&window_stop
meas tran x1_min min x1 from=$&release to=$&window_stop
meas tran x1_side_p_max max x1_side_p from=$&release to=$&window_stop
meas tran x1_side_p_min min x1_side_p from=$&release to=$&window_stop
meas tran x1_side_n_max max x1_side_n from=$&release to=$&window_stop
meas tran x1_side_n_min min x1_side_n from=$&release to=$&window_stop
let x1_peak_v = x1_max
if -x1_min > x1_peak_v
  let x1_peak_v = -x1_min
end
let x1_side_peak_v = x1_side_p_max
foreach side -x1_side_p_min x1_side_n_max -x1_side_n_min
  if $side > x1_side_peak_v
    let x1_side_peak_v = $side
  end
end
print x1_peak_v x1_side_peak_v

* decisions against the sign of x2
.include decisions.inc

* sample DOUT at the end of each phase 2 of the counted cycles
linearize v(dout) v(vdd) v(xin_value) v(cycles_value) v(release_value) v(period_value)
let xin = v(xin_value)[0]
let cycles = floor(v(cycles_value)[0] + 0.5)
let release = v(release_value)[0]
let period = v(period_value)[0]
let counted = 160
if cycles < counted
  let counted = cycles
end
let half = v(vdd)[0]/2
let step = time[1] - time[0]
let ones = 0
let count = 0
let cycle = cycles - counted + 1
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
