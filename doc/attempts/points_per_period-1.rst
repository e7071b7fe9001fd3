Points per period, attempt 1
============================

Change
   The clock generator rebuilt around rppd and MIM delays, with the
   advanced phases rising one delay after the request of the NAND pair and
   falling with it, and the delayed phases rising with the advanced ones
   and falling one delay after them. Delays of 86 um and 96 um of rppd gave
   a smallest gap of 3.55 ns and a smallest advance of 3.63 ns (fast_hot).
   The last event came 17.4 ns after a falling clock edge at slow_cold, so
   the windows ran from 1 ns before the clock edge to 19 ns and 20 ns after
   it, 41 intervals a period.

Result
   243.3 points and 952.4 iterations a period, against 200, with no wrong
   decision. The gates around each delay were about three times slower at
   slow_cold than at fast_hot, and the rppd and MIM time constant 1.4 times
   slower, so the events at slow_cold spanned 1.7 times those at fast_hot.

Runs
   ``signoff sim`` of ``modulator_points`` at slow_cold, first integrator
   extracted, other blocks schematic, and ``clock_timing`` at the corners
   and crossings.
