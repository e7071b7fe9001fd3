Iterations per period, attempt 2
================================

Change
   Slower edges in the clock generator and the comparator, each tried on a
   four-cycle run at slow_cold, xin = 0.5, of the modulator deck with the
   settings of attempt 1: phase-driver output stages of 1u/2u instead of
   3u/6u, and those together with decision buffers of 0.5u/1u instead of
   1.5u/3u.

Result
   647 iterations a period with the drivers as drawn, 663 with the slower
   phase drivers and 673 with both. The edges do not set the count, so the
   drivers keep their sizes.

Runs
   ngspice on the deck that ``signoff sim`` wrote for the ``modulator``
   bench, four cycles after reset, schematic.
