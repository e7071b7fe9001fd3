CI cost against the plan's budget, attempt 1
============================================

Target
   The plan's CPU budget for the whole of CI, in CPU-minutes scaled to
   6.5 ms a Newton iteration: 212 for the twelve long runs at 800
   iterations a period, 12 for the model's DC loop inside them, 24 for the
   ``model`` bench and its planted fault, 13 for the offset bench and 30
   for the rest, about 290 in all.

Run
   ``.ci/run`` of commit f2829b7 on a clean clone with an empty HOME, on 8
   cores, 2026-12-24: 2160 s of wall time and 244.1 CPU-minutes. A Newton
   iteration of ``modulator_points`` at slow_cold cost 5.00 ms in the same
   run, so every figure below is scaled by 6.5/5.00 = 1.30. The CPU time of
   a deck is what the ``modulator`` and ``model`` commands report for it
   (``took ... s of CPU``); the offset bench's is ngspice's own time.

Result
   .. list-table::
      :header-rows: 1

      * - Item
        - CPU-minutes
        - Scaled
        - Budget
      * - 12 long runs, transistor part
        - 182.2
        - 236.9
        - 212
      * - model's DC loop in the long runs
        - 10.5
        - 13.7
        - 12
      * - ``model`` bench and its fault
        - 10.6
        - 13.8
        - 24
      * - offset bench
        - 9.7
        - 12.6
        - 13
      * - the rest
        - 31.1
        - 40.4
        - 30
      * - total
        - 244.1
        - 317.3
        - about 290

Why the misses stay
   Long runs. The twelve runs took 2,083,909 Newton iterations, 853 a
   period on average: 799 to 806 at typical, 814 to 822 at fast_hot and
   883 to 898 at slow_cold and slow_hot, against the 800 the budget
   assumes. The iterations a period are the open ``iterations_per_period``
   row, out of reach by its six attempts, and its budget of 800 was not
   reached at the slow corners after the clock generator was rebuilt
   (``points_per_period-3.rst``). The runs also cost 5.25 ms an iteration
   against 5.00 ms for ``modulator_points`` in the same run.

   Model's DC loop. Its decks (the DC gain at small signal and at the
   swing, and the comparator's offset) took 43 to 63 s of CPU a run, 52.6 s
   on average, which is 68 s scaled against one minute. The decks are the
   ones that the ``model`` bench runs, and they carry their own operating
   points and transients; nothing was cut from them here.

   The rest. The short benches run at four corners each, and six of them
   hold the whole modulator or most of it (``startup``, the loop benches,
   ``vcm_buffer_loop``). With the stock flow (5.9 CPU-minutes), the other
   two planted faults, ``modulator_points``, DRC, LVS, extraction, pytest
   and the set-up they come to 31.1 CPU-minutes, 40.4 scaled. No bench was
   shortened for this record.

   Total. 317 CPU-minutes scaled is about 47 minutes of wall time on eight
   cores of the slowest machine seen, inside its 120 minutes. On two cores
   it is about 159 minutes, which the plan already records as beyond two
   slow cores for twelve 200-cycle runs of this circuit.
