Iterations per period, attempt 6
================================

Change
   A rebuilt clock generator whose events after each clock edge are compact
   and move little over the corners, and breakpoint windows placed from
   those events (design notes, "Clock events spread over 30 ns" and
   "Breakpoint windows"). Each edge holds two delays in series, each the
   time constant of an rppd and a MIM capacitor, and every event after an
   edge ends within 12.92 ns of it at every corner and crossing. The long
   runs mark 1 ns intervals from 1 ns before to 15 ns after both clock
   edges, 32 intervals a period, against 42 breakpoints over 28 ns before.
   ``trtol=30`` and the 100 ns maximum step stay.

Result
   ``modulator_points`` at slow_cold gave 869.8 iterations a period (20441
   transient iterations over 23.5 periods) and 216.3 points a period, with
   no wrong decision, against 1027 iterations and 246.9 points on the same
   bench before the change, and against 450. An iteration cost 3.8 ms on
   this machine. A maximum step of 200 ns on the same circuit gave 856.9
   iterations and 208.6 points a period and was not adopted. The events
   still cost about 4 iterations a point, so the limit stays out of reach.

Runs
   ``signoff sim`` of ``modulator_points`` at slow_cold, first integrator
   extracted, other blocks schematic, and ngspice on the deck that it wrote
   with the 200 ns maximum step.
