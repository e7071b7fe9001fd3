Design review
=============

The plan was reviewed before design work began, by reviewers who worked
concrete cases through it by hand and with ideal difference equations. Each
finding below was fixed in the plan before the circuits were drawn. A second
reading of the plan and the specification added the last case. The column on
the right names the row, bench or test that now covers each case.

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
     - The error model, which comes later and is listed in
       ``signoff/pending``, and the ``sndr`` row.
   * - 2
     - OTA noise was referred to the gates. Through the level shift
       (a = 0.8) the summing node sees 1.56 times more, and the mirrors add
       about 30 % to the 1/f noise, which gives 83.6 dB.
     - serious
     - Noise is budgeted at the summing node, ``.noise`` is divided by a2
       with the mirrors included, and the input devices are about 100 um2
       (NMOS) and 140 um2 (PMOS).
     - The error model, which comes later and is listed in
       ``signoff/pending``, and the ``sndr`` row.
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
