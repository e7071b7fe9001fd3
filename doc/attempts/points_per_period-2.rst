Points per period, attempt 2
============================

Change
   The design of attempt 1 with the first stage of each phase driver skewed
   (1 um by 10 um after a rising delay node, 5 um by 2 um after a falling
   one), so that it switches earlier at a low supply and at slow or cold
   devices. The delays were shortened to keep the smallest gap and advance
   near 3.5 ns (53 um, 48 um and 62 um of rppd), the gap before phase 2,
   which has no reference select in it, was given the shorter delay, and
   the reference selects were widened. The last event came 13.8 ns after a
   clock edge at slow_cold and slow_hot, so both windows end 16 ns after the
   edge, 34 intervals a period.

Result
   221.4 points and 879.4 iterations a period, against 200, with no wrong
   decision. The windows took 182 points a period and the climb to the
   maximum step after them most of the other 39. Wider phase drivers
   (pre-drivers 1.2 um by 2.4 um, output stages 4.5 um by 9 um) and a wider
   clock input inverter moved the last events to 13.19 ns and 13.51 ns
   (``clock_timing`` at slow_cold), not enough to end a window 1 ns
   earlier on their own. A maximum step of 200 ns gave 213.5 points and
   862.9 iterations a period.

Runs
   ``signoff sim`` of ``modulator_points`` at slow_cold, first integrator
   extracted, other blocks schematic, ngspice on the deck that it wrote
   with the 200 ns maximum step and with ``wrdata`` of every time point,
   and ``clock_timing`` at the corners and crossings in copies of the
   project.
