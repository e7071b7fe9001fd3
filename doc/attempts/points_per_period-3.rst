Points per period, attempt 3
============================

Change
   The design of attempt 2 with the wider phase drivers and clock input
   inverter, the delayed phase's driver started by a NOR that takes the
   advanced phase's second driver stage, so the delayed phase rises a gate
   after the advanced one, and the reference select driven from the clock
   generator's p2db instead of its own inverter, with wider devices. The
   delays were retuned to a smallest gap of 3.50 ns (fast_hot) and a
   smallest advance of 3.55 ns (slow_cold_bcs), 50.5 um, 47 um and 56 um of
   rppd. The last events came 12.85 ns and 12.92 ns after the clock edges
   at slow_cold, so both windows end 15 ns after the edge, 32 intervals a
   period.

Result
   216.3 points and 869.8 iterations a period, against 200, with no wrong
   decision. The windows took 173 points a period, 5.4 an interval, and the
   climb to the maximum step after them most of the other 43. A maximum
   step of 200 ns gave 208.6 points and 856.9 iterations a period, and
   400 ns gave 207.1 points and 856.7 iterations. The larger step takes
   points out of the flat parts but hardly any iterations, so it is not
   adopted.

   Ending both windows at 14 ns would save about 9 points a period. It
   needs every event at slow_cold and slow_hot to end by 12.0 ns, about
   0.9 ns sooner, with the same margins on the gap and the advance at the
   fast corners. Most of the spread that is left is the passives' corner of
   the rppd and MIM delays (0.81 to 1.21 of nominal), which the skewed
   stages cannot offset, because the corners pair wcs and bcs passives with
   both slow and fast devices.

Runs
   ``signoff sim`` of ``modulator_points`` at slow_cold, first integrator
   extracted, other blocks schematic, ngspice on the deck that it wrote with
   the larger maximum steps and with ``wrdata`` of every time point, and
   ``clock_timing`` at the corners and crossings.
