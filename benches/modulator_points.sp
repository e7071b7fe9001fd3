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

.tran 10n {stop} 0 20n

.control
save v(dout) v(period_value)
run
rusage all

* count accepted time points over the whole run
let period = v(period_value)[0]
let points = length(time)
let points_per_period = points*period/time[length(time) - 1]
print points points_per_period
.endc

.end
