Iterations per period, attempt 5
================================

Change
   Each variant ran ``modulator_points`` (20 cycles) at slow_cold with the
   first integrator extracted, against 1017.66 iterations a period for the
   breakpoints of attempt 4.

   * Sine bursts across a 1 pF capacitor in place of the breakpoints, one over
     32 ns around both clock edges (3.5 ns cycle) and one from 9 to 29 ns
     after the rising edge (2 ns, 1 ns and 0.6 ns cycles), so that the
     truncation-error control, not a breakpoint, sets the step there.
   * No markers at all, with ``trtol`` 7, and with ``trtol`` 7, 10 and 15
     and only the breakpoints over the clock input's ramp (15 also with the
     latch window).
   * No markers, ``trtol=30``, with ``itl4`` 100 and 300, and the breakpoints
     of attempt 4 with ``itl4=300``.

Result
   The bursts did not hold the step. With ``trtol=30`` ngspice's step grows
   past half a burst cycle, where the divided differences of the burst
   alias, and the step then runs on to 3 to 4 ns across the latch edge. They
   gave 569 to 616 iterations and 78 to 81 points a period, and 1, 6 and 7
   wrong decisions. With ``trtol`` 7 and no markers the run took 1044
   iterations and 162 points a period and decided right, with ``trtol`` 10
   and 15 it took 817 iterations and made 3 wrong decisions.

   With no markers and ``trtol=30`` the run took 524 iterations and 71 points
   a period, and made 8 wrong decisions in 19, because single steps of 3 to
   4 ns carry the latch clock, the StrongARM's integration and its
   regeneration at once. ``itl4=300`` changed the count by 0.8 % on both
   settings (1025.5 against 1017.66), so Newton solves that fail to converge
   are rare and every iteration counted is a converged step's work. The
   events of a period (clock input, non-overlap generator, phase drivers,
   latch, decision and reference selects) cost 524 iterations even when no
   step is forced at all, which is above 450, and resolving them costs
   about 1000. The limit of 450 is out of reach for this circuit with
   ngspice's trapezoidal rule at ``reltol=1e-3``.

Runs
   ``signoff sim`` of ``modulator_points`` at slow_cold, first integrator
   extracted, one variant of ``benches/modulator_drive.inc`` each, in copies
   of the project. None of the variants is adopted.
