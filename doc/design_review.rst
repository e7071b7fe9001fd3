Design review
=============

The plan was reviewed before design work began, by reviewers who worked
concrete cases through it by hand and with ideal difference equations. Each
finding below was fixed in the plan before the circuits were drawn. A second
reading of the plan and the specification added the last case. The column on
the right names the row, bench or test that now covers each case. Unless an
entry names another run, it was judged in the CI run of commit ffdbcaf
(``.ci/run`` on a clean clone, 2026-12-23), where every row met its limit but
the two that stand open in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The kT/C noise of the level-shift refresh capacitors was in neither
       the noise budget nor the model. With Cr = 0.9 pF at 125 C the four
       gates add 5.6e-11 V2 and SNDR falls to 83.3 dB.
     - serious
     - Cr = 2 pF and C_LS = 4 pF per gate, and a budget line of 3.0e-11 V2.
       The model is to take Cr and C_LS from the netlist.
     - The refresh term of the error model (``doc/model.rst``), its test in
       ``tests/test_model.py``, and the ``sndr`` row.
   * - 2
     - OTA noise was referred to the gates. Through the level shift
       (a = 0.8) the summing node sees 1.56 times more, and the mirrors add
       about 30 % to the 1/f noise, which gives 83.6 dB.
     - serious
     - Noise is budgeted at the summing node, ``.noise`` is divided by a2
       with the mirrors included, and the input devices are about 100 um2
       (NMOS) and 140 um2 (PMOS).
     - The noise deck of the error model, which divides ``.noise`` by the
       measured a², and the ``sndr`` row. The 1/f noise is still two to four
       times its budget line (design notes).
   * - 3
     - Settling assumed 0.5 pF at the summing node and no attenuation. With
       1.3 pF and a = 0.8 at 100 uS, 0.1 % takes 334 ns against 300 ns.
     - serious
     - Cp of about 1.3 pF, a feedback factor of about 0.77, 160 uS or more
       at the gates at 125 C.
     - ``settling`` row at every corner, slow_hot included.
   * - 4
     - The long run and CI did not fit their time. 550 points a period gave
       7.7 CPU minutes a run.
     - serious
     - At most 300 points a period, measured on 20 cycles at slow_cold
       before the first long run.
     - ``points_per_period`` row on the ``modulator_points`` bench, the points
       a period that every long run prints, and the CI wall time in the
       README.
   * - 5
     - With double balancing the CMFB had no current to control, so the
       output common mode was set by mismatch.
     - serious
     - NMOS mirrors and CMFB-driven cascoded sinks carrying the rest. The
       plan's 0.75 became 0.5 in simulation, which doubles the CMFB
       transconductance (design notes, start-up).
     - ``cm_phase_margin``, ``second_cm_phase_margin`` and ``startup`` rows.
   * - 6
     - The output stack did not fit 1.08 V at 125 C, and no corner combined
       the two.
     - serious
     - a1 = 0.2, stack devices at an inversion coefficient of 1 or less at
       125 C, and the slow_hot corner.
     - Every row at slow_hot.
   * - 7
     - One reset switch across Ci forced two common modes onto one node.
     - serious
     - Two reset switches per side, the summing node to VCMI and the output
       to VCM, with the level shifts preset.
     - ``startup`` row, which prints the summing-node common mode beside it.
   * - 8
     - The loop bench had no source for the DC gain, and 0.3 mV at the
       summing node was below the default tolerance.
     - serious
     - A low-frequency run in the loop bench, output over summing node, with
       tolerances that resolve it.
     - ``dc_gain`` row.
   * - 9
     - Mid-rail transmission gates barely conduct at slow_cold.
     - minor
     - Mid-rail switches are sized from a DC on-resistance bench at 0.54 V.
     - ``switch_resistance`` bench, ``settling`` and ``density`` at
       slow_cold.
   * - 10
     - DOUT was not valid at the start of phase 1, so a sample there could
       slip the density window by one bit.
     - minor
     - DOUT is sampled at the end of phase 2.
     - ``density`` rows.
   * - 11
     - The phase margin was to be measured with the switches held in phase
       2 only, but in phase 1 Cs1 leaves the summing node and Ca2 of the
       next stage loads the output, so the loop is faster.
     - serious
     - The loop benches hold the switches in each phase in turn, with the
       next stage connected, and report the lower margin. The case held:
       the first integrator's differential loop crosses over at about
       13.5 MHz in phase 1 against 8 MHz in phase 2 at typical, and phase 1
       gives the lower margin (74.4 against 82.6 deg in the CI run, schematic).
     - ``phase_margin``, ``cm_phase_margin``, ``second_phase_margin`` and
       ``second_cm_phase_margin`` rows, and the project's rows on phase 1
       alone (``phase1_margin``, ``phase1_cm_margin``,
       ``second_phase1_margin``, ``second_phase1_cm_margin``).

Review of the first circuit
---------------------------

The landed first circuit was read as a design review: the netlists, the
main benches, a clean-clone CI run, and short runs of the modulator bench
at typical, xin = 0.5, with x1, x2, the summing nodes, the gates, the CMFB
control and the comparator's nodes saved. A later reading of the plan and
the work that followed added cases 18 to 22. As above, an entry that names no
other run was judged in the CI run of commit ffdbcaf.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The long runs stepped over the comparator's decision. ngspice took
       2.5 to 3 ns steps across the latch edge, and D came out 0 with x2 at
       +60 mV and at +389 mV. The trapezoidal rule then held the StrongARM
       at its balance point for a whole phase. The loop still reached the
       right density, so no row saw it.
     - serious
     - Breakpoints from the bench (pulse sources on dummy nodes) hold the
       steps to 1 ns over the clock ramp and the latch edge and to 2 ns up
       to 28 ns after each edge. The latch clock is held low in reset, so
       the comparator never decides a zero input. The long runs count the
       wrong decisions.
     - ``wrong_decisions`` row at every corner and input, 0 in all twelve
       runs of the CI runs of commits bb4dedd and ffdbcaf (extracted first
       integrator).
   * - 13
     - Three of the twelve long runs stopped with a NaN Newton iterate 17
       to 23 ns after a rising clock edge. The global ``cshunt`` of 10 fF
       slowed the clock generator, so the latch edge fell there.
     - serious
     - ``cshunt`` is dropped, and the breakpoints of case 12 cover the
       clock events, the clock input's ramp included.
     - ``density`` at every corner. All twelve runs of the CI runs of
       commits bb4dedd and ffdbcaf went through. On the schematic two still
       stopped (design notes).
   * - 14
     - A long run cost twice its budget, about 900 Newton iterations a
       period and 8.5 CPU-minutes, with 92 % of it in device evaluation.
     - serious
     - Counted by ngspice's transient iterations over the periods run, and
       held to 450 a period at slow_cold. The breakpoints that keep the
       runs from stopping raise the count to about 1000 (four recorded
       attempts), and a run takes 14 to 16 CPU-minutes with eight runs on
       eight cores, and 10 to 12 with two runs on two cores (CI run of
       commit ffdbcaf).
     - ``iterations_per_period`` row, open in ``signoff/pending``, and the
       CPU time of CI in the README.
   * - 15
     - The first integrator swings past its design range. DC gain was
       measured only at ±0.15 V per side, while the resolved long runs
       reach 0.40 to 0.48 V differential on the extracted layout and up to
       0.61 V on the schematic (0.21 to 0.31 V per side).
     - serious
     - ``integrator_loop`` takes a second step to each corner's largest
       differential output of the resolved runs (0.55 to 0.65 V) and
       prints ``dc_gain_swing_db``.
     - ``dc_gain_swing`` row at every corner, extracted layout.
   * - 16
     - Shared subcircuits were read several times, since both integrators
       include the OTA, level shift, CMFB and transmission gates, and the
       first definition won silently.
     - minor
     - The first integrator is now simulated from its flat extracted
       netlist, so only the second integrator defines the shared
       subcircuits in every configuration under ``signoff/``.
     - The logs of the CI run of commit ffdbcaf, none of which holds a
       redefinition warning.
   * - 17
     - The loop-gain script opened with 186 lines of usage text.
     - style
     - The text moved to ``doc/loop_gain.rst``.
     - none needed, as no run bears on it
   * - 18
     - A ``tool:`` row on ``density`` alone would leave CI failing, because
       a stopped run voids every figure of that run.
     - serious
     - Every row read from a stopped run gets its pending row.
     - ``signoff/pending``
   * - 19
     - Deleting the wire loads from the shared subcircuits would strip the
       second integrator's too.
     - serious
     - ``ota``, ``level_shift`` and ``cmfb`` keep their loads. Only the
       drawn ``first_integrator`` drops its own, and LVS reads a build copy
       without any ``cparasitic`` line (``make layout``).
     - LVS of ``signoff/first_integrator.toml`` and of the models
       configuration
   * - 20
     - A layout fault as first written could not be caught. A patched
       script with no ``build`` key leaves the unpatched GDS in the copy,
       and probed inner nets vanish under a layout fault.
     - serious
     - The fault has ``build = "make layout"`` and ``fails = "lvs"``, and
       ``sum_p``, ``sum_n``, ``bottom_p`` and ``bottom_n`` are labelled in
       the top cell.
     - The layout fault of ``signoff/first_integrator.toml``
   * - 21
     - The model's mismatch runs would draw no mismatch, because the
       ``sndr`` row has no samples and the header loads the kit's sections
       without mismatch.
     - serious
     - The model is to write its mismatch decks with the kit's
       ``_mismatch`` sections and its own seeds, and fail when all samples
       agree.
     - ``model_mismatch.sp`` of the error model, with seed 20250 and six
       instances, and its test of the header copy in ``tests/test_model.py``.
   * - 22
     - CI passes 120 minutes on 2 cores unless the long runs get cheaper.
     - serious
     - The CPU time of CI and its wall time on 2 cores are recorded in the
       README. The agreement bench takes DC parameters only, and runs outside
       CI because its twelve transistor runs cost 165 CPU-minutes.
     - README, the agreement bench (``make agreement``, run of commit
       a07c252 in ``doc/agreement.rst``), and ``model_agreement`` in
       ``signoff/pending``.

Review of the built specification
---------------------------------

The built specification was read as a design review: ``.ci/run`` on a clean
clone with an empty HOME on a machine whose Newton iteration costs 6.5 ms,
the netlists of the clock generator, comparator, reference select and first
integrator, the model, the step histogram of a 20-cycle run, a deck of the
clock generator alone, and the model's SNDR over twelve seeds. A second
reading of the plan and the project added cases 30 to 34. Unless an entry
names another run, it was judged in the CI run of commit f2829b7 (``.ci/run``
on a clean clone with an empty HOME, 8 cores, 2026-12-24).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - CI failed on a slower machine. At 6.5 ms a Newton iteration every
       200-cycle run passed its 20-minute time-out (about 21 CPU-minutes a
       run), and the verdict was SIGNOFF FAIL after 3009 s and 335
       CPU-minutes.
     - serious
     - Every bench's time-out is twice its slowest measured run scaled to
       6.5 ms an iteration, with the run and the scaling in a comment
       beside it (``signoff/modulator.toml``, ``signoff/first_integrator.toml``).
     - The time-outs, and the README's cost table of this CI run scaled
       to 6.5 ms an iteration.
   * - 24
     - ``model_agreement`` ran outside CI, so no release could pass: twelve
       more long runs would not fit.
     - serious
     - The ``modulator`` bench runs the model's DC loop after each long run
       from the same reset, corner and input, and prints
       ``density_difference``; the separate agreement bench is gone.
     - ``model_agreement`` at all twelve points (``doc/agreement.rst``).
   * - 25
     - The ``sndr`` row is met only by its noise seed: twelve seeds gave
       81.7 to 85.7 dB at fast_hot, and seed 1 the highest at every corner.
     - serious
     - Not fixed here. The SNDR from the mean noise power of 16 fixed-seed
       records with the lowest beside it, and a chopped first integrator
       against the 1/f noise that spreads it, are the next work.
     - Nothing yet; the ``sndr`` row still reads one record.
   * - 26
     - The comparator carried ``.ic v(q)=0`` inside the IP, which a user's
       simulation would inherit and silicon does not have.
     - minor
     - The SR latch's reset side takes ``rstb`` as a third NAND input, so
       D is low from the start of reset, and the ``.ic`` is gone. The latch
       clock stays held low in reset.
     - ``comparator_decision`` and ``comparator_sign`` at every corner,
       ``wrong_decisions`` in the long runs, and no ``.ic`` in ``circuits/``.
   * - 27
     - The decimator bench could not catch a register one bit short: its
       stimulus never drove the output near full scale.
     - minor
     - Patterns at ±0.99 of full scale from the model, runs of ones and
       zeros, and one run of ones that takes the first integrator past
       2^23.
     - ``decimator_match``; every register one bit short in turn failed it
       (``doc/decimator.rst``). The planted logic fault stays the comb
       delay.
   * - 28
     - The offset bench cost 40 CPU-minutes, 30 s a run for 80 runs.
     - minor
     - The second integrator is simulated by its input branch alone, and
       the operating point skips its failing direct attempt. Scaled to
       6.5 ms an iteration a run takes 9.4 s on average and 11.8 s at most,
       against 10 s, because of its operating point's gmin stepping, the
       release's events and the kit's libraries.
     - ``offset`` at every corner; ``doc/attempts/offset_time-1.rst``
       records the miss.
   * - 29
     - The error model's decks repeated the top level in Python strings, so
       a changed pin or wire load of ``circuits/modulator.spice`` would
       silently diverge.
     - minor
     - Plain ngspice decks under ``benches/`` (``model_dc_gain.sp``,
       ``model_comparator.sp``, ``model_step.sp``, ``model_noise.sp``)
       instantiate the blocks as the modulator does; Python sets their
       parameters and reads their results.
     - The ``model`` bench and the model part of the ``modulator`` bench,
       and the deck tests in ``tests/``.
   * - 30
     - The points of a period are set by the breakpoint windows, not by
       the circuit: each interval costs at least four points, and the
       events after a clock edge spread over 30 ns at slow_cold.
     - serious
     - The clock generator was rebuilt with rppd and MIM delays and a NAND
       pair, so every event ends within 13 ns of its clock edge at every
       corner and crossing, and the windows end 15 ns after the edge.
     - ``points_per_period``, 216 against 200, open with three recorded
       attempts, and ``iterations_per_period`` (six).
   * - 31
     - Breakpoint windows fitted to the edge times of one day: a shorter or
       slower clock path would move the latch edge out of its window,
       where 2 ns steps froze the StrongARM before.
     - serious
     - ``benches/clock_windows.inc`` places the windows from the edge
       times that ``clock_timing`` and ``comparator_decision`` measured at
       the four corners and the four crossings, and ``comparator_decision``
       reads the window's end from that file.
     - ``decision_window`` at every corner (the clock generator and the
       comparator in one run), and ``make crossings``
       (``doc/crossings.rst``).
   * - 32
     - The CPU budget did not add up: the model loop inside each long run,
       the model bench's planted fault and the short benches were left out.
     - serious
     - The README gives CI's CPU-minutes item by item, scaled to 6.5 ms an
       iteration, against the plan's budgets.
     - The README's cost table.
   * - 33
     - ``--release`` cannot give SIGNOFF PASS while an out-of-reach row
       stands: such a row leaves the verdict at SIGNOFF OPEN.
     - serious
     - ``make test`` runs ``signoff run --release`` on every
       configuration, and the README gives both verdicts.
     - This CI run: ``first_integrator`` SIGNOFF PASS, ``modulator``
       SIGNOFF OPEN with out-of-reach rows alone.
   * - 34
     - A time-out of twice a run measured on a fast machine fails on a slow
       one: 7.3 minutes at 3.1 ms an iteration doubled is 14.7 minutes,
       and the same run takes 15.3 at 6.5 ms.
     - serious
     - Scaled to 6.5 ms an iteration before doubling (case 23).
     - The comments beside each ``minutes`` in ``signoff/``.
