* Comparator offset for the error model

* supply and the input common mode of x2
vdd vdd 0 {vdd}
vcommon common 0 {vdd/2}

* differential staircase from -15 mV to +15 mV, one 1.5 mV step a latch period
vstair stair 0 pwl(0 -0.015
+ 2e-08 -0.015 2.68e-07 -0.015
+ 2.7e-07 -0.0135 5.18e-07 -0.0135
+ 5.2e-07 -0.012 7.68e-07 -0.012
+ 7.7e-07 -0.0105 1.018e-06 -0.0105
+ 1.02e-06 -0.009 1.268e-06 -0.009
+ 1.27e-06 -0.0075 1.518e-06 -0.0075
+ 1.52e-06 -0.006 1.768e-06 -0.006
+ 1.77e-06 -0.0045 2.018e-06 -0.0045
+ 2.02e-06 -0.003 2.268e-06 -0.003
+ 2.27e-06 -0.0015 2.518e-06 -0.0015
+ 2.52e-06 0 2.768e-06 0
+ 2.77e-06 0.0015 3.018e-06 0.0015
+ 3.02e-06 0.003 3.268e-06 0.003
+ 3.27e-06 0.0045 3.518e-06 0.0045
+ 3.52e-06 0.006 3.768e-06 0.006
+ 3.77e-06 0.0075 4.018e-06 0.0075
+ 4.02e-06 0.009 4.268e-06 0.009
+ 4.27e-06 0.0105 4.518e-06 0.0105
+ 4.52e-06 0.012 4.768e-06 0.012
+ 4.77e-06 0.0135 5.018e-06 0.0135
+ 5.02e-06 0.015 5.268e-06 0.015)
bhalf_p half_p 0 V = v(common) + v(stair)/2
bhalf_n half_n 0 V = v(common) - v(stair)/2

* latch clock, high for the decision
vlatch_source latch_drive 0 pulse(0 {vdd} 125n 2n 2n 123n 250n)
rlatch latch_drive latch 100

* six comparators on the staircase, reset held off
* Each instance draws its own mismatch under a mismatch header, so one run gives six samples.
rinp0 half_p inp0 1k
rinn0 half_n inn0 1k
xcomparator0 inp0 inn0 latch vdd d0 db0 vdd 0 comparator
XCWD0 d0 0 cparasitic c=20f
rinp1 half_p inp1 1k
rinn1 half_n inn1 1k
xcomparator1 inp1 inn1 latch vdd d1 db1 vdd 0 comparator
XCWD1 d1 0 cparasitic c=20f
rinp2 half_p inp2 1k
rinn2 half_n inn2 1k
xcomparator2 inp2 inn2 latch vdd d2 db2 vdd 0 comparator
XCWD2 d2 0 cparasitic c=20f
rinp3 half_p inp3 1k
rinn3 half_n inn3 1k
xcomparator3 inp3 inn3 latch vdd d3 db3 vdd 0 comparator
XCWD3 d3 0 cparasitic c=20f
rinp4 half_p inp4 1k
rinn4 half_n inn4 1k
xcomparator4 inp4 inn4 latch vdd d4 db4 vdd 0 comparator
XCWD4 d4 0 cparasitic c=20f
rinp5 half_p inp5 1k
rinn5 half_n inn5 1k
xcomparator5 inp5 inn5 latch vdd d5 db5 vdd 0 comparator
XCWD5 d5 0 cparasitic c=20f

.control
set num_threads=1
save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(vdd)
tran 1n 5.27u 0 5n
rusage all

* read each decision 5 ns before the latch clock falls, on an even time grid
linearize v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(vdd)
let grid = time[1] - time[0]
let half = v(vdd)[0]/2
foreach k 0 1 2 3 4 5
  * count the changes of the decisions with a 0 before the staircase and a 1 after it
  let changes = 0
  let ones = 0
  let last = 0
  let index = 0
  while index < 21
    let sample = floor(((index + 1)*250n - 5n)/grid + 0.5)
    let bit = 0
    if v(d$k)[sample] > half
      let bit = 1
    end
    let changes = changes + abs(bit - last)
    let ones = ones + bit
    let last = bit
    let index = index + 1
  end
  let changes = changes + abs(1 - last)

  * offset from the middle of the two steps at the change, -15 mV to +15 mV by 1.5 mV
  let offset_mv_$k = -(-15 + 1.5*(20.5 - ones))
  let changes_$k = changes
  print offset_mv_$k changes_$k
end
.endc

.end
