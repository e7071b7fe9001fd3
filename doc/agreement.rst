Agreement of the model with the transistors
===========================================

The ``agreement`` bench runs the whole modulator on transistors for 200
cycles from reset at one corner and one DC input, and the error model from
the same reset with that corner's parameters. It prints both densities of
ones over the last 160 cycles and their difference, which the
specification's ``model_agreement`` row holds to 0.015 at x = -0.5, 0 and
+0.5 of full scale at every corner. One bit in 160 moves a density by
0.00625, so the row allows two bits.

The transistor run is ``benches/modulator.sp`` as the ``modulator`` bench
runs it, with the same drive, time-step options, breakpoints and decision
count, so the bench also prints ``wrong_decisions``. The project's row
``agreement_wrong_decisions`` holds it at 0, as ``wrong_decisions`` does for
the long runs. The model part (``benches/agreement.py``) takes only what a
DC density depends on, from ``model.parameters.dc_parameters``: the
capacitor ratios from the netlist, the gain of both integrators at small
signal and at the swing from the DC gain deck, and the comparator's offset
from a staircase on one comparator without mismatch, since the transistor
run draws no mismatch either. ``model.loop.dc_density`` then runs the loop
with every noise term left out.

Why it runs outside CI
----------------------

A 200-cycle run costs 10 to 15 CPU-minutes, because it takes about 1000
Newton iterations a period and 92 % of its time is device evaluation
(``iterations_per_period`` in ``signoff/pending``, and its attempts). The CI
run of commit ffdbcaf, held to 2 cores, took 87 minutes and 169 CPU-minutes,
of which the twelve long runs of the ``modulator`` bench took 129. This
bench's twelve runs would add about as much again and take CI to about 150
minutes on such a machine, against the 120 that it may take there. The bench
therefore has its own configuration, ``agreement/agreement.toml``, which
includes the locked limits and lists the same cells, drawn cell and
simulator options as ``signoff/modulator.toml`` (``tests/test_agreement.py``
checks that they agree).
Run it with::

   make agreement

which calls ``signoff sim agreement/agreement.toml agreement`` on every
core and leaves its logs in ``build/agreement``. In the sign-off run,
``model_agreement`` has no bench and stands in ``signoff/pending`` with the
result below.

Results
-------

These figures come from ``make agreement`` on the netlists, benches and model
of commit a07c252, on 6 cores (2026-12-23,
1693 s of wall time, 9877 s of CPU time). The first integrator is its
extracted layout and the other blocks are schematics with estimated wire
loads. Both rows were met at every point.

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

The worst difference is 0.0125, two bits, at slow_cold with x = +0.5 and at
slow_hot with x = -0.5. The transistor runs decided 128 to 150 of their
cycles with |x2| above 20 mV and made no wrong decision.

Commit 8b25c95 moved the transistor run onto the model's deck runner. One
run of the bench at typical with x = +0.5 on that commit gave the same
densities, a difference of 0.00625 and no wrong decision.
