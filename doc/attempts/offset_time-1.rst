Offset bench time, attempt 1
============================

Target
   ``integrator_offset`` under 10 s a run on a machine whose Newton
   iteration of ``modulator_points`` at slow_cold costs 6.5 ms, without
   changing what it measures.

Starting point
   The deck simulates the second integrator's input branch only and runs
   its transient with ``trtol=30``. Over its 80 runs (20 fixed-seed
   mismatch samples at four corners, on the decks of commit 3a7683c, four
   runs at a time on eight cores) a run took 1792 Newton iterations
   on average and 2223 at most: 700 in the operating point, 1092 in the
   transient. ngspice reported 9.6 s a run on average and 12.4 s at most,
   about 2 s of it reading the kit's model libraries and expanding the
   netlist.

Change
   The operating point skips ngspice's direct attempt (``noopiter``), which
   failed after about 100 iterations in all 80 runs before gmin stepping
   took over.

Result
   1693 iterations a run on average (601 in the operating point) and 2168
   at most, 5.5 % fewer, and 9.3 s a run on average and 12.1 s at most in
   these runs by hand. No sample's offset moved by more than 1.2e-6 mV.
   With about 5 ms an iteration in that hour, the slowest run scales to
   about 15 s at 6.5 ms, so the 10 s target is missed by the slowest runs.

In CI
   In the CI run of commit f2829b7 (8 cores, 5.00 ms an iteration of
   ``modulator_points`` at slow_cold in the same run) the 80 runs took
   9.7 minutes of ngspice's own time, 7.2 s a run on average and 9.1 s at
   most. Scaled to 6.5 ms an iteration that is 9.4 s a run on average and
   11.8 s at most, and 12.6 minutes for the bench against the plan's 13.
   The average meets the 10 s target and the slowest runs miss it.

Tried and not adopted
   Source stepping in place of gmin stepping (``gminsteps=0``) took about
   130 iterations at typical, but 1200 to 2200 at slow_cold, and it reached
   another operating point there: slow_cold sample 3 gave -0.246 mV
   instead of -0.063 mV, and with ``srcsteps=10`` the same sample settled
   at -1349 mV. The bench's figure depends on the path of the operating
   point, so the homotopy stays gmin stepping.

Why the rest stays
   Of the 206 accepted time points of a typical run, 132 fall in the 10 ns
   after the release, where the clock starts, reset ends and every switch
   moves; they are the events that the bench must resolve. The library
   reading is fixed for every deck of the configuration. The remaining
   cut would be a shorter settling time after the release, which changes
   the figure that the bench reports, and is not taken.

Runs
   ``signoff sim signoff/modulator.toml integrator_offset -j 3`` wrote the
   80 decks of commit 3a7683c (with source stepping in the options line),
   and ngspice ran each of them by hand with the bench's old options line
   and with ``noopiter`` added, and typical sample 1 and slow_cold sample 3
   with the options that were not adopted. Schematic of the clock
   generator, bias and reference select, extracted first integrator.
