Iterations per period, attempt 3
================================

Change
   Looser tolerances of the long runs, each on its own, on the four-cycle
   run of attempt 2 (647 iterations a period): ``abstol=1e-10``,
   ``vntol=1e-5``, ``reltol=2e-3``, and ``trtol=100`` with a 200 ns maximum
   step. Gear integration and ``xmu=0.3`` were tried on the settings before
   attempt 1 (879 iterations a period).

Result
   690, 669, 638 and 610 iterations a period. Gear gave 1504 and
   ``xmu=0.3`` gave 1002. None comes near 450, and none is adopted, since
   each trades accuracy for a few percent.

Runs
   ngspice on the deck that ``signoff sim`` wrote for the ``modulator``
   bench, four cycles after reset, slow_cold, xin = 0.5, schematic.
