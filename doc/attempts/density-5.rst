Density, attempt 5
==================

Change
   The two cases that stopped in attempt 4 (slow_cold xin = -0.5, typical
   xin = 0.5) were run with Gear integration, and slow_cold xin = -0.5 with
   a 20 ns maximum step and ``trtol=10``. Then breakpoints 1 ns apart over
   the first 32 ns after both clock edges were tried on slow_cold
   xin = -0.5 and 0 and typical xin = 0.5.

Result
   Gear stopped at 102.001 us and 93.001 us. The 20 ns step stopped at
   46.001 us. With breakpoints over both edges all three runs went through,
   with density errors of 0.00625, 0 and 0 and no wrong decision, but at
   355 to 363 points a period, above the 300 that ``points_per_period``
   allows, and 1280 to 1315 iterations a period (12.5 to 13.3 minutes of
   analysis time).

Runs
   ngspice on the ``modulator`` decks that ``signoff sim`` wrote, 200
   cycles, schematic.
