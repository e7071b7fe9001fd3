Iterations per period, attempt 1
================================

Change
   The first cut of the long runs without ``cshunt``: breakpoints 1 ns apart
   from 11 to 22 ns after each rising clock edge, ``trtol=30``, a 100 ns
   maximum step, and the latch clock held low in reset.

Result
   ``modulator_points`` at slow_cold gave 712.6 iterations a period
   (16746 transient iterations over 23.5 periods) and 128.2 points a period,
   against 450. The old settings (``cshunt=1e-14``, ``trtol=10``, 20 ns) had
   given 958 iterations and 182.8 points a period on the same bench. A run
   with the clock stopped takes 2.5 iterations a point, and one with a 1 ns
   maximum step 2.3, but the steps that ngspice chooses across the clock
   events take about 6, since every Newton solve starts from the last
   accepted point.

Runs
   ``signoff sim`` of ``modulator_points`` at slow_cold, schematic.
