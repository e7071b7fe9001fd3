Iterations per period, attempt 4
================================

Change
   Breakpoints across every clock event, after the long runs stopped about
   1 ns after a clock edge (design notes): 1 ns apart from 1 to 4 ns after
   both edges and from 11 to 26 ns after the rising edge, 2 ns apart
   elsewhere up to 28 ns. ``trtol=30`` and the 100 ns maximum step stay.

Result
   ``modulator_points`` at slow_cold gave 1013.5 iterations and 250.7
   points a period, against 450, up from 712.6 in attempt 1. Robust runs
   cost more than the first cut, because every clock event is now taken in
   steps below 1 to 2 ns. Breakpoints 1 ns apart over the first 32 ns after
   both edges cost 1280 to 1315 iterations a period on 200-cycle runs.

Runs
   ``signoff sim`` of ``modulator_points`` at slow_cold, and ngspice on the
   ``modulator`` deck that ``signoff sim`` wrote (slow_cold xin = -0.5 and
   0, typical xin = 0.5, 200 cycles), schematic.
