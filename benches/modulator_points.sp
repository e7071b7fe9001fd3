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

* decisions against the sign of x2
.include decisions.inc
.endc

.end
