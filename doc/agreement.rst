Modulator bench
===============

The ``modulator`` bench runs the whole modulator on transistors for 200 cycles
from reset at one corner and one DC input, and then the error model's DC loop
from the same reset at the same corner and input. signoff runs its command,
``python3 benches/modulator.py``, at every corner for x = -0.5, 0 and +0.5 of
full scale (``$SIGNOFF_XIN``). The rows ``density_typical``, ``density``,
``power``, ``power_stretch``, ``wrong_decisions`` and ``model_agreement`` all
read this one bench, so the agreement of the model costs no transistor run of
its own.

Transistor run
--------------

The transistor part is ``benches/modulator.sp``, a plain deck that
``signoff sim`` could also run as it is. It includes
``benches/modulator_drive.inc`` (the pins' drive, the long runs' options and
breakpoints) and ``benches/decisions.inc`` (the decision count). The command
writes it into ``$SIGNOFF_DIR`` with ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST`` included, its own includes read in, and its
``.param xin`` and ``.param cycles`` lines set to the input and to 200
(``model.parameters.bench_deck``). It runs on one thread through the model's
deck runner, which stops on any ngspice error, 'timestep too small' or an
aborted simulation.

A decision is wrong when its sign differs from that of x2 at its latch edge,
where |x2| exceeds 20 mV. A cycle whose latch edge or decision is not found
counts as wrong, because a failed ``meas`` keeps its old value.

Model run
---------

The model part takes only what a DC density depends on, from
``model.parameters.dc_parameters`` at the same corner: the capacitor ratios
from the netlist, the gain of both integrators at small signal and at the
swing from ``benches/model_dc_gain.sp``, and the comparator's offset from
``benches/model_comparator.sp`` without mismatch, since the transistor run
draws none either. ``model.loop.dc_density`` then runs the loop from reset for
200 cycles with every noise term left out, and counts the same last 160.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Row
   * - ``density_error``
     - |density - (1 + x)/2| of the transistor run, ones over the last 160
       of 200 cycles
     - ``density_typical``, ``density`` (at most 0.02)
   * - ``power_uw``
     - average power from every supply and reference pin over the same
       cycles, clock generator included
     - ``power`` (at most 120 uW), ``power_stretch`` (80 uW)
   * - ``wrong_decisions``
     - wrong decisions of the transistor run, missing ones included
     - ``wrong_decisions`` (0)
   * - ``density_transistor``, ``density_model``
     - ones density over the last 160 cycles, transistors and model
     -
   * - ``density_difference``
     - |density_transistor - density_model|
     - ``model_agreement`` (at most 0.015)
   * - ``decided``, ``missing_decisions``
     - cycles judged for a wrong decision, and cycles whose latch edge or
       decision was not found
     -
   * - ``x1_peak_v``, ``x1_side_peak_v``
     - largest differential and single-side output of the first integrator
       from the release
     -
   * - ``points_per_period``, ``iterations_per_period``
     - accepted time points and Newton iterations a clock period, as progress
     -

One bit in 160 moves a density by 0.00625, so ``model_agreement`` allows two
bits. The bench exits with 1 and its figures are void when ngspice stops or
reports an error, when a figure is missing or not finite, when the run counted
other than 160 cycles, or when a deck of the model fails.

Run one point while you work with::

   signoff sim signoff/modulator.toml modulator --corner typical --at xin=0.5

``make run`` runs the three inputs at the typical corner.

Cost and time-out
-----------------

A 200-cycle run takes 800 to 900 Newton iterations a period over 203.5
periods, and its CPU time goes with the iterations, which do not depend on the
machine. The bench's ``minutes`` is therefore set from the slowest measured
run, scaled to 6.5 ms an iteration (the slowest machine seen) and doubled. In
the CI run below the slowest run, slow_cold at x = 0, took 979.7 s and
62.7 s at 5.00 ms an iteration of ``modulator_points``, which is 22.6
minutes scaled. In the CI run of commit 83f16a2, which changed only
documents and the reasons in ``signoff/pending``, the slowest, slow_hot at
x = -0.5, took 990.2 s and 47.3 s at 4.41 ms an iteration, 25.5 minutes
scaled, so the time-out is 51 minutes. The model part adds about a
sixteenth to a run.

Results
-------

The runs below are the twelve of the CI run of commit f2829b7 (``.ci/run``
on a clean clone, 8 cores, 2026-12-24), with the extracted first integrator
and the other blocks as schematics with estimated wire loads, eight at a time
on one thread each. Every row that reads the bench was met at every point:
``density_error`` at most 0.00625, ``model_agreement`` at most 0.00625 and
no wrong decision.

.. list-table::
   :header-rows: 1

   * - Corner, x
     - Transistors, model, ``density_difference``
     - ``power_uw``
     - Decided, wrong
     - Iterations a period, points a period
     - CPU of the transistor part, of the model part
   * - typical, -0.5
     - 0.25, 0.25, 0
     - 79.09
     - 141, 0
     - 799.5, 209.5
     - 14.7 min, 50 s
   * - typical, 0
     - 0.5, 0.5, 0
     - 79.34
     - 135, 0
     - 805.5, 209.5
     - 14.6 min, 53 s
   * - typical, +0.5
     - 0.74375, 0.75, 0.00625
     - 79.18
     - 138, 0
     - 799.0, 209.7
     - 14.3 min, 54 s
   * - slow_cold, -0.5
     - 0.25625, 0.25, 0.00625
     - 68.19
     - 137, 0
     - 885.2, 220.1
     - 15.8 min, 54 s
   * - slow_cold, 0
     - 0.5, 0.5, 0
     - 68.41
     - 140, 0
     - 894.8, 221.1
     - 16.3 min, 63 s
   * - slow_cold, +0.5
     - 0.75, 0.75625, 0.00625
     - 68.24
     - 139, 0
     - 883.1, 220.2
     - 15.8 min, 56 s
   * - slow_hot, -0.5
     - 0.25, 0.24375, 0.00625
     - 71.83
     - 146, 0
     - 887.7, 216.7
     - 16.1 min, 52 s
   * - slow_hot, 0
     - 0.5, 0.5, 0
     - 72.03
     - 138, 0
     - 898.0, 218.1
     - 16.2 min, 57 s
   * - slow_hot, +0.5
     - 0.75625, 0.75625, 0
     - 71.86
     - 138, 0
     - 888.6, 216.9
     - 15.8 min, 43 s
   * - fast_hot, -0.5
     - 0.25, 0.25, 0
     - 98.64
     - 140, 0
     - 816.2, 212.5
     - 14.1 min, 52 s
   * - fast_hot, 0
     - 0.5, 0.5, 0
     - 98.88
     - 131, 0
     - 822.1, 211.6
     - 14.1 min, 53 s
   * - fast_hot, +0.5
     - 0.75, 0.75625, 0.00625
     - 98.75
     - 142, 0
     - 814.3, 212.1
     - 14.4 min, 44 s

Earlier runs
------------

Before the model ran inside the ``modulator`` bench, a separate agreement bench
ran the same transistor deck and the same model part outside CI. Its run on
the netlists, benches and model of commit a07c252 (6 cores, 2026-12-23,
1693 s of wall time, 9877 s of CPU time) met both its rows at every point. The
first integrator was its extracted layout and the other blocks schematics with
estimated wire loads. The comparator has since taken its reset from rstb in
place of an initial condition (commit 9901864), so these figures are of the
earlier circuit.

.. list-table::
   :header-rows: 1

   * - Corner
     - x
     - Transistors
     - Model
     - Difference
     - Decided, wrong
   * - typical
     - -0.5 / 0 / +0.5
     - 0.25 / 0.5 / 0.74375
     - 0.25 / 0.5 / 0.75
     - 0 / 0 / 0.00625
     - 145, 134, 146 / 0
   * - slow_cold
     - -0.5 / 0 / +0.5
     - 0.25 / 0.5 / 0.74375
     - 0.25 / 0.5 / 0.75625
     - 0 / 0 / 0.0125
     - 140, 128, 141 / 0
   * - slow_hot
     - -0.5 / 0 / +0.5
     - 0.25625 / 0.5 / 0.75
     - 0.24375 / 0.5 / 0.75625
     - 0.0125 / 0 / 0.00625
     - 142, 150, 146 / 0
   * - fast_hot
     - -0.5 / 0 / +0.5
     - 0.25 / 0.5 / 0.75
     - 0.24375 / 0.5 / 0.75
     - 0.00625 / 0 / 0
     - 141, 133, 142 / 0
