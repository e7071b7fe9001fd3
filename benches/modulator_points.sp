* Modulator time points on a short run

.param xin=0
.param cycles=20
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
save v(dout) v(vdd) v(xdut.x2p) v(xdut.x2n) v(xdut.latch) v(cycles_value) v(release_value) v(period_value)
run
rusage all

* read back the run's constants
let cycles = floor(v(cycles_value)[0] + 0.5)
let release = v(release_value)[0]
let period = v(period_value)[0]

* count accepted time points over the whole run
let points = length(time)
let periods_run = time[length(time) - 1]/period
let points_per_period = points/periods_run
print points periods_run points_per_period

* compare every decision after the release with the sign of x2 at its latch edge
* The window is every cycle from the release to the end, and a cycle counts only where
* |x2| exceeds 20 mV at the latch edge. D is read halfway to the next latch edge.
let x2 = v(xdut.x2p) - v(xdut.x2n)
let latch_half = v(vdd)[0]/2
let wrong_decisions = 0
let decided = 0
let cycle = 0
while cycle < cycles
  let edge = release + cycle*period
  let edge_stop = edge + period/2
  meas tran latch_time when v(xdut.latch)=latch_half rise=1 from=$&edge to=$&edge_stop > /dev/null
  meas tran x2_latch find x2 at=$&latch_time > /dev/null
  let read_time = latch_time + period/2
  meas tran d_read find v(dout) at=$&read_time > /dev/null
  if abs(x2_latch) > 0.02
    let decided = decided + 1
    if (x2_latch > 0) & (d_read < latch_half)
      let wrong_decisions = wrong_decisions + 1
    end
    if (x2_latch < 0) & (d_read > latch_half)
      let wrong_decisions = wrong_decisions + 1
    end
  end
  let cycle = cycle + 1
end
print decided wrong_decisions
.endc

.end
