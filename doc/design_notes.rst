Design notes
============

These notes keep each design failure met while the circuits were brought up,
with its cause and its fix. Figures come from schematic simulations with
``signoff sim`` unless a note says otherwise.

OTA and bias
------------

NMOS current depends on finger width
   In the kit's model the weak-inversion current per micrometre of an NMOS
   depends on its finger width. A 16 um single finger carried 1.7 times the
   current of the 4 um replica in the bias block. Every device that must
   match now uses the replica's finger (4 um for the NMOS inputs, 3 um for
   the NMOS cascodes) with several fingers, and its junction areas follow the
   kit's formulas for that finger count.

Wide PMOS fingers lose current
   A 34 um single-finger PMOS input carried a tenth of the current of its
   replica. The PMOS devices now use 8.5 um fingers.

Stacked PMOS diodes left no headroom
   Two stacked PMOS master diodes left 0.09 V for the NMOS output branch at
   slow_cold, and the bias currents ran 16 % low. A single PMOS diode is used,
   and the PMOS cascodes take their bias from the NMOS side, so no loop forms.

Reset moved VCM
   In reset both integrators tie every OTA output to VCM. The common-mode
   error current of the OTAs, up to about 1 uA at slow_cold, flowed into the
   200 kOhm divider and held VCM 58 mV high. A two-stage Miller follower now
   drives VCM. A five-transistor follower only reached 1/gm (15 to 20 kOhm),
   and an NMOS output stage pushed the first stage into triode, so the
   follower has a PMOS common-source output stage.

Transmission gates as repeated units
   The first cut built every wide switch from repeated one-unit transmission
   gates, which made the whole modulator about 930 PSP devices. The
   transmission gate now takes a ``units`` width parameter. Because it is a
   width and not a multiplier, each device keeps one mismatch draw of its
   whole area. A four-unit input switch has 18 kOhm at 0.54 V and slow_cold
   (``switch_resistance``), against 31 kOhm for four repeated units, because
   narrow devices lose more threshold.

Common mode and start-up
------------------------

Output common mode ran away after the release
   The first start-up runs (supply ramp, release, ten cycles) left the
   second integrator's output common mode 14.9 mV from VCM at typical,
   42.7 mV at slow_hot and 69.5 mV at fast_hot, against 20 mV. Its OTA gates
   crept up by about 2.3 mV a cycle, and the CMFB control node fell until
   the sinks cut off. Larger CMFB capacitors (0.25 pF for both the sensing
   and the refresh pair, from 0.1 and 0.05 pF) only brought fast_hot from
   106 to 69 mV. There were four causes, and each has its fix:

   * The p+ diffusions of an off PMOS leak from the n-well into a floating
     node that sits low, about 0.5 nA a terminal of a unit switch at 0.2 V
     and fast_hot, and the PMOS hardly conducts there anyway. Switches on
     the summing nodes, the NMOS gate side of the level shifts and the CMFB
     control node are NMOS alone (``transmission_gate_nmos``).
   * A switched-capacitor CMFB has no gain of its own, so an error current
     at the outputs moves the output common mode by that current over the
     sink transconductance. The NMOS mirrors went from the plan's 0.75 to
     0.5, so the CMFB-driven sinks carry half of the PMOS current and have
     twice the transconductance. The mirror devices went from L = 1.5 um to
     4.5 um, because with the diode at its own Vgs and the outputs at 0.2 V
     the ratio moved by +8 % at fast_hot and -11 % at slow_cold. A 0.5 pF
     capacitor on the first integrator's control node holds the
     common-mode crossover near 6 MHz at slow_cold with the stronger sinks.
   * The comparator's precharge kicked x2 by about 150 mV of common mode at
     fast_hot, a few ns before the second integrator's phase-1 refresh
     opened. Its CMFB now runs on swapped phases, so the refresh opens when
     phase 2 falls, before the latch clock rises, and 1 pF on each output
     holds the kick down.
   * With the reference capacitors' bottom plates tied to VCM in phase 1,
     Cb2 held the summing nodes Cb2/(Ca2 + Cb2)*(0.6 V - VDD/2) off VCMI.
     The two plates are now joined in phase 1 and take the reference
     mid-point, which moves the same differential charge.

   The second integrator's level shifts also went from 1 pF to 2 pF of C_LS
   a gate, because the OTA's own 1 pF on each gate let a summing-node step
   leave a tenth of itself on the gate.

VCM buffer in reset
   The VCM tap was taken from the VCMI divider, so it followed VCMI, and in
   reset VCMI follows VCM through the integrators' Ci: a positive loop
   around the buffer. The tap now has its own divider. The OTAs in reset
   source about 3 uA into VCM during the supply ramp at slow_cold; with a
   3 uA sink VCM was still 80 mV high at the release, and 4.5 uA gave
   51 mV, so the buffer sinks up to 6 uA. In reset the reset switches hang
   both integrators' Ci on VCM, which brought the output pole down near the
   crossover. The Miller capacitor is 4 pF with 25 kOhm, three times 1/gm
   of the output device, for a zero near 2 MHz (``vcm_buffer_loop``).

Loop and step benches
---------------------

DC gain from a held tone
   The plan measured DC gain from a 1 kHz tone with the switches held in
   phase 2. At 125 C switch leakage moves the floating CMFB node by about
   2 V/ms, so a 1 ms hold collapses the output common mode (fast_hot read
   -6 dB). The bench now applies a 0.3 V differential step at the loop break
   in held phase 2 and averages the summing node 0.35 us after each ramp,
   with the averages placed to cancel drift. At typical this gives 61.07 dB,
   against 61.15 dB from a real 1 kHz run. The first settle times were too
   short at slow_hot (60 uV of baseline error), hence the 0.35 us.

DC gain at the swing
   The 0.3 V step of ``dc_gain_db`` stays well inside the first integrator's
   output range. The bench takes a second differential step to the largest
   |x1| that the resolved 200-cycle runs reach at each corner, rounded up to
   50 mV, with the same averages, and prints ``dc_gain_swing_db``. The step
   is symmetric about VCM, while the long runs also move x1's common mode,
   so one side goes up to 0.37 V from VCM (``x1_side_peak_v``). At 0.7 V
   the gain at slow_hot fell to 47.8 dB, because the PMOS output branch has
   little room at 1.08 V.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Largest x1 (V)
        - Step (V)
        - dc_gain_db
        - dc_gain_swing_db
      * - typical
        - 0.513
        - 0.55
        - 61.5
        - 61.3
      * - slow_cold
        - 0.614
        - 0.65
        - 62.8
        - 59.2
      * - slow_hot
        - 0.509
        - 0.55
        - 57.1
        - 54.5
      * - fast_hot
        - 0.594
        - 0.60
        - 57.1
        - 56.7

   The largest x1 at slow_cold comes from a resolved run of slow_cold
   xin = -0.5 with breakpoints across the decision and the falling edge
   (design notes, long runs), since that case stopped in the final run. The
   others come from the final ``signoff sim`` run of the ``modulator`` bench.
   The gains come from ``signoff sim`` of ``integrator_loop``, schematic.

Offset bench spent its time outside the first integrator
   ``integrator_offset`` took 2500 to 3240 Newton iterations a run, of
   which a quarter to a third went to the operating point, which always
   needs gmin stepping. Of about 400 time points, some 365 fell in the
   50 ns after the release, and the 550 ns that follow took 32, so a larger
   maximum step or a shorter run would have saved little. The bench
   simulated the whole second integrator and the comparator, though only
   the second integrator's input branch loads x1 in phase 1 and d is driven
   by the bench. The deck now holds that branch alone, line for line the
   second integrator's own (``tests/test_offset_bench.py`` checks it),
   leaves the comparator out and sets trtol 30. No sample moved by more
   than 0.011 mV.

   The figures below come from ``signoff sim signoff/modulator.toml
   integrator_offset --corner CORNER --samples 20 -j 2`` with the deck of
   commit fe14f60 (before) and of commit fc231fd (after), extracted first
   integrator and schematic of the other blocks. The counts before come
   from the same decks rerun in ngspice with ``rusage all`` added. CPU
   time varied by a factor of 1.5 with the load of the machine, so it was
   taken from five pairs of runs, the old and the new deck of one sample
   at the same time on two cores.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Mean ± 3 sigma before (mV)
        - Mean ± 3 sigma after (mV)
        - Largest change of a sample (mV)
        - Iterations a run, before and after
        - Time points a run, before and after
        - CPU s a run, before and after (samples 1 to 5)
      * - typical
        - -2.522 to +1.626
        - -2.520 to +1.628
        - 0.0039
        - 2502 to 2923, 1893 to 2252
        - 389 to 432, 236 to 251
        - 11.3 to 13.1, 5.7 to 7.2
      * - slow_cold
        - -2.449 to +1.513
        - -2.446 to +1.514
        - 0.0048
        - 2790 to 3237, 2212 to 2508
        - 389 to 421, 237 to 248
        - 10.9 to 16.9, 5.8 to 8.3
      * - slow_hot
        - -2.485 to +1.604
        - -2.484 to +1.607
        - 0.0049
        - not counted, 1717 to 2152
        - not counted, 224 to 245
        - not measured
      * - fast_hot
        - -2.517 to +1.709
        - -2.514 to +1.708
        - 0.0106
        - not counted, 1719 to 2223
        - not counted, 232 to 255
        - not measured

Offset bench's operating point depends on its path
   To cut the operating point's cost, ``integrator_offset`` was run with
   source stepping in place of gmin stepping (``gminsteps=0``). At typical
   it took about 130 iterations instead of 700 and gave the same offset,
   but at slow_cold it took 1200 to 2200, and slow_cold sample 3 gave
   -0.246 mV instead of -0.063 mV; with ``srcsteps=10`` the same sample
   settled at -1349 mV. The clock is held high after the release, so
   charge that the operating point leaves on a node that no switch then
   refreshes stays in the figure; which node it is was not traced. The
   bench keeps gmin stepping and only skips the direct
   attempt (``noopiter``), which failed in every run; no sample moved by
   more than 1.2e-6 mV (``doc/attempts/offset_time-1.rst``).

Multitone crest factor
   Tones injected in phase had a crest factor of 7, and a 4 uA common-mode
   current tone clipped the 1 uA CMFB sinks. The fit residual then exceeded
   the 2 MHz tone. The tones now have spread phases, and the common-mode
   current tone is 1 uA.

Clock generator and comparator
------------------------------

Clock generator operating point
   While gmin stepping still held the inverted clock low, the NOR pair acted
   as a latch and the operating point failed at slow_cold with every node at
   NaN. A ``.nodeset`` of the phase 2 state inside the block fixed it. The
   NAND pair that replaced the NOR pair (note below) is a latch in the same
   way. With the hint removed, ``clock_timing`` at slow_cold failed gmin and
   source stepping and fell back to a transient operating point, and
   ``comparator_decision`` at slow_cold stopped in its transient operating
   point with 'timestep too small' (``signoff sim`` of each, schematic). The
   hint stays, now on the NAND outputs and the delayed complements.

Comparator kept its decision
   The NAND SR latch loaded the two StrongARM outputs differently depending
   on the stored state, so the comparator held its last decision against
   +-1 mV at every corner. Minimum inverters now sit between the latch nodes
   and the SR latch.

SR latch started metastable
   The SR latch started with both outputs near 0.55 V, which drove d and db
   both low and would have turned rp and rn on together in the first
   phase 2. A ``.nodeset`` is lost in gmin stepping. The block first held
   ``.ic v(q)=0``, a simulator directive that every simulation of the
   modulator inherits and that silicon does not have. The reset NAND of the
   SR latch now takes rstb as a third input, so qb is forced high and q low
   for as long as reset is asserted, and d is 0 from the start of reset.
   The latch clock stays low in reset, so setb stays high and the latch
   holds no contradiction. ``modulator_points`` at slow_cold ran through
   with no wrong decision (246.9 points and 1027 iterations a period), and
   ``comparator_decision`` at slow_cold decided +-1 mV in 1.97 ns.

Comparator offset
   With a 4u/0.5u input pair and minimum latch devices the offset was 7 mV
   sigma. With 16u/1u inputs and 2u/0.5u latch devices it is 2.6 mV at
   typical, 2.25 mV at slow_cold and 3.1 mV at fast_hot, from 20 mismatch
   samples of a ramp bench with 1 mV resolution.

Delay elements threw their outputs past the rails
   The whole modulator stopped with 'timestep too small' about 11 ns after a
   rising clock edge, tens of cycles into a run (117 us at typical). ngspice
   named unrelated nodes. The long-channel inverters of the non-overlap delays
   drove nodes that held little but the Miller capacitance of their own long
   gates, so a fast input edge threw the output 135 mV past the supply. Each
   delay stage now loads a 20 fF MIM capacitor, and L went from 2.5 um to
   2 um to keep the delay (6.2 ns an element at typical, ``clock_timing``).
   These elements were later replaced by rppd and MIM delays (next note).

Clock events spread over 30 ns
   The long runs need 1 ns breakpoints over every event after a clock edge
   at every corner, so the cost of a period follows the span of those
   events. With four long-channel delay elements in series after each edge
   the last event came 28 to 30 ns after the edge at slow_cold, and the
   elements were 1.75 times slower at slow_hot than at fast_hot
   (``clock_timing``, gap 6.19 to 10.75 ns). The generator was rebuilt so
   that each edge holds two delays in series, and so that those delays move
   little over the corners.

   * The advanced phase falls a few gates after the clock edge and rises one
     delay after the request of the NAND pair. The delayed phase rises one
     gate after the advanced one and falls one delay after it. Only the
     delayed phase feeds the pair, so the gap follows the delayed phase's
     falling edge.
   * Each delay is one inverter with an rppd of 0.5 um width in series with
     the transistor that makes the slow edge, into a MIM capacitor of 8.5 um
     by 8.5 um. The rppd is 50.5 um long for the gap before phase 1, 47 um
     for the gap before phase 2 (which has no reference select in it) and
     56 um for the advance. The other edge passes at once, so no internal
     node switches a delay after the event that it follows. The time
     constant moves only with the passives' corner, 0.81 to 1.21 of
     nominal.
   * The gates around each delay are about three times slower at slow_cold
     than at fast_hot. The stage that receives each slow delay node is
     skewed to offset them (an inverter of 1 um by 10 um after a rising
     node, a NOR with 8 um NMOS and 4 um series PMOS after a falling one),
     so that it switches earlier at a low supply and at slow or cold
     devices.
   * The delayed phase's driver starts with that NOR, whose other input is
     the advanced phase's second driver stage, so the delayed phase rises a
     gate after the advanced one.
   * The NAND pair takes the clock pin directly on the phase 1 side, which
     removes two gates from the start of each edge.
   * The reference select takes p2db from the clock generator in place of
     its own inverter of p2d, and its devices were widened (NOR PMOS 16 um
     and NMOS 6 um, NAND NMOS 8 um and PMOS 12 um). Its turn-on is the last
     event after a falling clock edge, and its turn-off lies inside the gap
     before phase 1.
   * The phase drivers' pre-drivers are 1.2 um by 2.4 um and their output
     stages 4.5 um by 9 um, and the clock input inverter 1 um by 2 um.

   A first cut formed each phase as the AND or OR of a signal and its
   delayed copy. The copy then switched one delay after the phase edge with
   no effect on any output, which would have needed breakpoints of its own,
   so the slow edge was moved into the delay element. In another cut the
   first stage of the advanced phase's driver was named as a port but not
   wired inside the driver, so the delay nodes of the delayed phases
   floated at 0.52 V and ``clock_timing`` found no delayed edge. Wider
   phase drivers alone (output stages of 6 um by 12 um) did not shorten
   the events before the receiving stages were skewed (the last event after
   a falling edge at slow_cold moved from 18.03 to 18.22 ns).

   The table gives ``clock_timing`` on the circuits of commit 67dbe89,
   schematic, at the corners from ``signoff sim`` and at the crossings from
   ``make crossings``. Event times are from the start of the clock source's
   ramp, and the clock pin crosses half the supply 1.0 ns after it.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Gap, smallest and largest (ns)
        - Advance (ns)
        - Select margin (ns)
        - Latch lead (ns)
        - Last event after rising edge (ns)
        - Last event after falling edge (ns)
      * - typical
        - 3.93, 3.96
        - 3.95
        - 3.97
        - 3.89
        - 10.05
        - 10.03
      * - slow_cold
        - 5.12, 5.18
        - 4.81
        - 5.17
        - 4.99
        - 12.85
        - 12.92
      * - slow_hot
        - 5.02, 5.08
        - 4.91
        - 5.06
        - 4.92
        - 12.74
        - 12.80
      * - fast_hot
        - 3.50, 3.56
        - 3.66
        - 3.56
        - 3.56
        - 9.08
        - 8.95
      * - fast_hot_low
        - 3.69, 3.69
        - 3.60
        - 3.69
        - 3.65
        - 9.41
        - 9.35
      * - slow_cold_bcs
        - 3.90, 4.04
        - 3.55
        - 3.96
        - 3.78
        - 10.35
        - 10.49
      * - fast_hot_wcs
        - 4.76, 4.91
        - 5.11
        - 4.90
        - 4.92
        - 11.90
        - 11.68

   The gap and the advance keep at least 0.5 ns above their 3 ns minimums
   for mismatch and layout. The remaining spread is mostly the passives'
   corner. The clock generator takes 4.26 uW and the reference select
   0.50 uW at typical in ``clock_timing``, against 3.55 uW and 0.46 uW
   before. A 20-cycle run of the ``modulator`` bench at typical, xin = 0
   (its ``CYCLES`` and ``COUNTED`` set to 20 in a copy), gave 80.57 uW,
   against 79.53 uW for the circuits before the change, so the 80 uW
   ``power_stretch`` would have been missed by about 0.6 uW. Most of the
   rise is the four MIM delay nodes, the wider phase drivers and the
   crossover current of the skewed stages on the slow delay ramps. The
   next note gives how the power came back under 80 uW.

Power back under the 80 uW stretch
   The clock generator's share could not be cut without moving its edges.
   With the skewed first stages of all four drivers halved and the delay
   MIMs halved (rppd retuned to 92, 86 and 101 um), ``clock_timing`` at
   typical gave 3.89 uW against 4.26 uW, with every timing row met at the
   corners and crossings. But a 20-cycle ``modulator`` run at typical,
   xin = 0, then decided 4 of 15 counted cycles wrong, and 3 of 15 with
   the first stages halved alone, each at x2 = +-29 mV. In the second of
   these, with the long runs' step control (trapezoidal, ``reltol=1e-3``,
   ``trtol=30``), the latch clock crossed half supply 0.05 ns before p2d
   fell, and the StrongARM resolved against its input while p2d and the
   reference select fell. Its first three cycles with Gear and
   ``reltol=1e-4`` put the latch edge 0.13 ns after p2d's fall and decided
   every cycle right, so the error is the long runs' integration rather
   than the circuit; it still counts in ``wrong_decisions``, so the clock
   generator keeps its sizes. Halving
   the MIMs alone saved 0.09 uW in ``clock_timing``, less than the spread
   of the 20-cycle figure from one bitstream to another (80.08 uW against
   79.95 uW), and is not taken.

   The power came from the bias instead, from two dividers whose currents
   only set voltages. The VCM tap, which drives one gate, now has three
   800 kOhm units a side (0.25 uA at 1.2 V, against 0.75 uA), and VCMI has
   four 300 kOhm units (1.0 uA, against 1.5 uA); both ratios are unchanged.
   The 20-cycle run at typical, xin = 0, gave 79.95 uW with the tap alone
   and 79.35 uW with both, against 80.57 uW. ``startup`` stayed at most
   10.5 mV (fast_hot), and every other short bench and ``model`` met its
   rows at the four corners (``signoff sim`` of the changed circuits). The
   ``power`` and ``power_stretch`` figures of the 200-cycle runs are in
   the README.

   ``clock_timing`` loads the latch clock with 0.1 pF and p2d with 0.5 pF,
   so it puts the latch edge 0.35 ns after p2d's fall at typical. In the
   modulator the latch clock carries the comparator alone, and the
   20-cycle run of the kept sizes at typical put the latch edge 0.03 to
   0.05 ns before p2d's fall in its first three cycles, with every
   decision right. No row bounds the latch edge against p2d; the
   ``wrong_decisions`` row of the long runs is what sees a decision that
   this order upsets.

Whole modulator
---------------

Operating point of the whole modulator
   At slow_cold the operating point met a singular matrix at the internal
   nodes of switches that were off, and fell back to a transient operating
   point. The long runs set ``rshunt=1e12``, 1 TOhm on every node, a
   thousandth of the switch leakage at 125 C.

Long runs stopped with 'timestep too small'
   The 200-cycle runs stopped at phase edges, from a few to a few hundred
   cycles in, with 'timestep too small' and 'trouble with node ibias'. With
   ``set ngdebug`` every node read NaN, and ibias is only the first node that
   a current source feeds. ngspice hands the OSDI models the last Newton
   iterate of a failed step instead of the last accepted point, so once one
   iterate at an edge turns NaN, every shorter retry starts from NaN. One
   case (typical, xin = -0.5, 15.013 us) stopped at the same instant with
   KLU off, with ten Newton iterations instead of 100, with a larger gmin,
   and with every rppd replaced by an ideal resistor of its operating value.
   Neither the solver nor the resistor model is the cause. A DC sweep of one
   PSP device returns NaN near 1e6 V of drain bias, which a wild iterate on
   a node with little capacitance can reach.

   ``cshunt`` places a capacitor on every circuit node and damps such
   iterates. With 1 fF the first four failing cases ran through, but after
   the integrator changes typical xin = -0.5 stopped at 15.0 us. With 10 fF typical
   xin = -0.5 stopped at 27.0 us and slow_hot xin = -0.5 at 87.0 us. The
   table gives the typical xin = -0.5 run with other settings, each from a
   ``signoff sim`` run of the modulator bench.

   .. list-table::
      :header-rows: 1

      * - Settings
        - Typical, xin = -0.5
        - Points a period
      * - Gear, 10 fF, trtol 7
        - ran through
        - 361
      * - Gear, 10 fF, breakpoints every 4 ns for 32 ns after each clock edge
        - ran through
        - 356
      * - Gear, 3 fF
        - ran through
        - 259
      * - Gear, 10 fF, ten Newton iterations
        - stopped at 27.0 us
        - 
      * - Gear, 20 fF
        - stopped at 119.0 us
        - 
      * - Trapezoidal, 10 fF
        - ran through
        - 181

   Trapezoidal integration with 10 fF also ran typical xin = 0 and 0.5 and
   slow_hot xin = -0.5 through, and stopped slow_cold xin = 0 at 381 us. Gear
   with 3 fF stopped slow_cold xin = 0 at 307 us and slow_hot xin = -0.5 at
   171 us. With trapezoidal integration and 10 fF, three of the twelve runs of
   a CI run still stopped (slow_cold xin = 0 and 0.5, fast_hot xin = -0.5).
   The two notes below give the cause that was found later, and ``cshunt``
   is no longer used. The attempts are kept in ``doc/attempts``.

The comparator froze at its balance point
   A review of a 16-cycle run at typical, xin = 0.5, found decisions that did
   not follow x2 (D = 0 at x2 = +389 mV), while ``comparator_decision``
   decides +-1 mV correctly. ngspice stepped 2.5 to 3 ns across the latch
   edge. In a 10-cycle run at typical the StrongARM outputs still sat at
   0.55 V and 0.42 V at the end of phase 1, 986 ns after the latch edge, and
   resolved only at the next clock edge. With a step much longer than the
   regeneration time constant the trapezoidal rule does not amplify an
   unstable mode (its growth factor tends to -1), so the latch stays at its
   balance point until a breakpoint forces short steps. It then resolves in
   one step, either way, or with a wild Newton iterate. With ``cshunt`` the
   latch clock rose 21 ns after the rising clock edge, which is where the
   runs of CI stopped (17 to 23 ns).

   The long runs then placed breakpoints 1 ns apart from 11 to 26 ns after
   every rising clock edge, which covered the latch edge from fast_hot
   (about 14 ns) to slow_hot (about 24 ns) and the regeneration after it.
   The windows that replaced them are in the note on breakpoint windows.
   The ``modulator`` bench counts the decisions that disagree with the sign
   of x2 at the latch edge where |x2| exceeds 20 mV (``wrong_decisions``).
   Ten-cycle runs without these breakpoints gave 2 wrong decisions in 9 at
   typical and at slow_cold (up to |x2| = 209 mV), and none with them at
   typical, slow_cold and fast_hot.

Long runs stopped at the clock input's ramp
   With breakpoints only across the decision, a trapezoidal run stopped
   about 1 ns after a clock edge (slow_cold, xin = -0.5, at 110.001 us, and
   typical, xin = 0.5, at 152.001 us). Between the clock events the 100 ns
   steps left stiff nodes ringing from step to step (a phase-driver node by
   80 mV, the second integrator's top plates by 15 mV), which the
   trapezoidal rule does not damp. ngspice then took 0.2, 0.4 and 0.8 ns
   across the 2 ns ramp of the clock input, and the Newton solve after the
   0.8 ns step, with the NOR pair and the latch clock switching, failed.
   Gear integration stopped the same two cases at 102.001 us and 93.001 us,
   at 1.1 to 1.3 times the iterations a period. A 20 ns maximum step with trtol 10
   stopped slow_cold at 46.001 us. Breakpoints 1 ns apart over the first
   8 ns after the falling edge ran slow_cold through, and typical then
   stopped 26.6 ns after a falling edge, where p2d and the reference selects
   rise. Breakpoints 1 ns apart over the first 32 ns after both edges ran
   slow_cold xin = -0.5 and 0, and typical xin = 0.5, through, at 355 to
   363 points and 1280 to 1315 iterations a period, which is more than the
   ``points_per_period`` row allows. The long runs took breakpoints 1 ns
   apart over the ramp (1 to 4 ns after both edges) and from 11 to 26 ns
   after the rising edge, and 2 ns apart elsewhere up to 28 ns, which gave
   250.7 points and 1013 iterations a period at slow_cold
   (``modulator_points``). Each case above is a 200-cycle run of the
   ``modulator`` deck in ngspice, schematic.

The comparator decided a zero input in reset
   In reset both integrators hold x2p and x2n on VCM, so the comparator saw
   exactly zero. Its outputs fell together to about 0.45 V, and the SR latch
   took set and reset at once (setb 0.011 V, resetb 0.001 V at slow_cold).
   When the latch split in one 0.5 ns step, the next step failed, and a
   short run at slow_cold stopped with 'timestep too small' at 3.019 us,
   19 ns after a rising clock edge. The latch clock is now held low in reset
   by a NAND with rstb in the clock generator, and the same run goes
   through. In that run the stack node of a reference-select NAND sat at
   -0.26 V and the one of a NOR at 1.40 V, with a 1.08 V supply, after the
   p2d and decision edges. Slower phase drivers (1u/2u output stages) and
   slower decision buffers did not change the Newton iterations of a short
   run, so the drivers keep their sizes.

   The rebuilt reference select still does it. In ``comparator_decision`` at
   slow_cold, which runs the clock generator, the comparator and the
   reference select together with a decision that changes every period, the
   NAND stack nodes reach -0.17 V and the NOR stack nodes 1.28 V with a
   1.08 V supply, against -0.17 V and 1.31 V with the gates before the
   change (the same bench on the old circuits, stack nodes measured in a
   copy of its deck). When the outer device of a stack is off, its node is
   driven only by coupling from the inner gate's edge. The excursion stays
   below a junction's forward bias, so the gates are left as they are.

Shunt capacitance on every node
   ``cshunt=1e-14`` put 10 fF on every node, the latch and delay nodes
   included, so the long runs simulated another circuit than the block
   benches. With it the first phase-1 edge came 11.3 ns after the falling
   clock edge instead of 7.2 ns, and the latch clock 21.5 ns after the rising
   edge instead of 13.6 ns (typical, xin = 0.5, 10 cycles). The option is
   dropped. A load that the circuit needs is drawn in the circuit.

Options of the long runs
   The options of both long benches are set once, in
   ``benches/modulator_drive.inc``.

   .. list-table::
      :header-rows: 1

      * - Option
        - Reason
      * - ``method=trap``
        - fewer points than Gear, which took 254 against 182 points a
          period and 1504 against 879 iterations on a short run at slow_cold
      * - ``reltol=1e-3``
        - the density needs no tighter tolerance than this
      * - ``trtol=30``
        - fewer points where the integrators settle. With the 100 ns step
          it gave 677 against 879 iterations a period at trtol 10 and 50 ns
          on a short run at slow_cold
      * - ``itl4=100``
        - ngspice runs at least 100 iterations on a failed step anyway
      * - ``rshunt=1e12``
        - the operating point met a singular matrix at slow_cold without it
      * - ``klu``
        - the sparse solver for a circuit of 2159 equations
      * - maximum step 100 ns
        - the phases are flat between the clock events, and the clock source
          and the breakpoints force short steps at every edge
      * - breakpoints 1 ns apart in a window after each clock edge
        - resolve the clock input's ramp, the phases, the latch edge, the
          regeneration and the reference selects (notes above and below)

Breakpoint windows
   ``benches/clock_windows.inc`` holds the windows, and both long runs
   include it through ``benches/modulator_drive.inc``. Each window runs
   1 ns apart from 2 ns before the earliest event to 2 ns after the latest,
   over every corner and crossing of the table above, and the latch edge
   plus its decision must lie inside the window after the rising edge. The
   clock pin itself is the earliest event (1.0 ns after the start of the
   ramp), so both windows start 1 ns before the ramp. The latest event
   after a rising edge is the delayed phase 1 (12.85 ns at slow_cold), and
   after a falling edge the reference select turning on (12.92 ns at
   slow_cold), so both windows end 15 ns after the ramp starts. The latch
   edge plus its decision comes at most 10.23 ns after the ramp starts
   (slow_hot, ``comparator_decision``). Eight pulse sources mark each
   window, three intervals each, and a source past the window's end is
   pulled back onto its last three intervals, so a window can reach 24 ns
   (``window_reach``).

   The ``decision_window`` row holds the latch edge plus its decision at
   least 2 ns inside the window after the rising edge.
   ``comparator_decision`` runs the clock generator and the comparator
   together, times the decision from the clock source's edge, and reads the
   window's end from the same include, so a change of the clock or of the
   window that moves the decision out of the window fails that row.

   A window of 1 ns intervals costs about 5.4 points an interval, not 4,
   because each interval ends in a short remainder step and ngspice starts
   the next one at a tenth of it. Intervals in which a phase or the latch
   switches take 6 to 9 points. A ``wrdata`` of the ``modulator_points``
   run at slow_cold gave 173 points a period inside the two windows of
   16 intervals and 43 outside them, most of those in the climb from
   0.05 ns to the 100 ns maximum step after each window. That run gave
   216.3 points and 869.8 iterations a period, first integrator extracted,
   against 246.9 and 1027 with the old generator and its 28 ns of mixed
   1 ns and 2 ns marks (records of attempts, "Points per period",
   attempts 1 to 3).

Time points and CPU time of the long run
   The final ``signoff sim signoff/modulator.toml modulator -j 4`` run of
   the 200-cycle bench gave the figures below, schematic, one thread a run
   with four runs at once. CPU time is ngspice's transient analysis time.
   Every run that went through meets 0.02, at worst 0.00625.

   .. list-table::
      :header-rows: 1

      * - Corner
        - xin
        - Points a period
        - Iterations a period
        - CPU minutes
        - x1_peak_v
        - x1_side_peak_v
        - wrong_decisions
      * - typical
        - -0.5, 0, 0.5
        - 254 to 257
        - 1002 to 1018
        - 12.9 to 13.0
        - 0.513, 0.433, 0.454
        - 0.271, 0.223, 0.241
        - 0, 0, 0
      * - slow_cold
        - -0.5, 0, 0.5
        - 253 to 254
        - 1036 to 1043
        - 13.4 to 13.7
        - stopped, 0.423, 0.452
        - stopped, 0.222, 0.261
        - stopped, 0, 0
      * - slow_hot
        - -0.5, 0, 0.5
        - 249 to 251
        - 971 to 986
        - 12.3 to 12.6
        - 0.509, 0.433, 0.453
        - 0.261, 0.219, 0.230
        - 0, 0, 0
      * - fast_hot
        - -0.5, 0, 0.5
        - 256 to 257
        - 975, stopped, 975
        - 11.8, stopped, 11.9
        - 0.593, stopped, 0.594
        - 0.306, stopped, 0.308
        - 2, stopped, 1

   slow_cold xin = -0.5 stopped with 'timestep too small' at 40.031 us,
   30.5 ns after a falling clock edge, where p2 and p2d rise and the
   reference selects turn on, just past the last breakpoint at 28 ns. Its
   run had taken 2172 iterations a period. fast_hot xin = 0 stopped at
   397.014 us, 14 ns after a rising clock edge at the latch edge, after
   1985 iterations a period and 24.4 minutes. Power at typical was 78.5 to
   78.7 uW, against 84.4 uW that the review read from a coarse 16-cycle run
   and 78.9 uW with a 0.5 ns maximum step. A run costs about 12 to 14 CPU
   minutes, against the 4 minutes asked for, and ``modulator_points`` gives
   1013.5 iterations a period at slow_cold against 450.

Wrong decisions at fast_hot
   In the same schematic run fast_hot xin = -0.5 and 0.5 ran through with 2
   and 1 decisions that disagree with the sign of x2 at the latch edge
   (|x2| above 20 mV), and the stopped fast_hot xin = 0 run had 10 by its
   stop. At fast_hot the latch clock rises about 13.7 ns after the rising
   edge, near the start of the 1 ns breakpoints at 11 ns. The cause was not
   found.

Long runs on the extracted first integrator
   With the first integrator simulated from its extracted layout, all twelve
   200-cycle runs of the ``.ci/run`` run of commit bb4dedd went through.
   Every density error is 0 or 0.00625, and ``wrong_decisions`` is 0 in
   every run, fast_hot included. The two stops and the fast_hot wrong
   decisions above were met on the schematic, whose estimated wire loads
   differ from the extraction, and their cause there was not found, so a
   later change to the circuit can bring them back. The runs took 246 to
   254 points and 959 to 1045 iterations a period, and 14.4 to 16.1
   minutes of transient analysis each, 183 CPU-minutes for the twelve.
   x1 reached 0.40 to 0.48 V differential and 0.21 to 0.25 V per side,
   inside the steps of ``dc_gain_swing_db`` (0.55 to 0.65 V).

Long runs with the rebuilt clock generator
   Three 200-cycle runs of the ``modulator`` bench at xin = 0 (``signoff
   sim`` of commit 67dbe89, first integrator extracted, other blocks
   schematic, one thread each, three at once) went through with the
   15 ns windows.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Points a period
        - Iterations a period
        - CPU minutes
        - x1_peak_v
        - x1_side_peak_v
        - wrong_decisions
        - density_error
      * - slow_cold
        - 221.1
        - 895.4
        - 11.2
        - 0.378
        - 0.198
        - 0
        - 0
      * - slow_hot
        - 218.0
        - 896.6
        - 11.3
        - 0.418
        - 0.215
        - 0
        - 0
      * - fast_hot
        - 212.2
        - 822.5
        - 10.4
        - 0.426
        - 0.224
        - 0
        - 0

   CPU time is ngspice's transient analysis time, 3.7 ms an iteration on
   this machine.

First integrator layout
-----------------------

Floor plan
   ``layout/first_integrator.py`` places the kit's PCells and draws the
   wiring. The switches stand in one row and the OTA in another, with one
   routing channel between them. Each net has one Metal2 track in the
   channel half of its row, and each terminal is strapped straight to its
   track on Metal3. The capacitor arrays sit above the switch row and drop
   their plate lines on Metal4 into the channel. The Cs1 and Ci1 units of
   both sides form one 4 x 3 array, point-symmetric about its centre, with a
   ring of dummy units. The dummies are 5 um wide to keep the block under
   80,000 um2, and each has its plates tied together and to vss. The input
   fingers of the p and n halves are interleaved in one mirrored sequence,
   so all four input devices of a type share one centroid. The level-shift
   capacitors stand above the OTA's input devices.

Magic's junction figures
   The extracted netlist gives the whole diffusion area and perimeter of a
   net to one device, often a shorted dummy (for example, 3.1 pF of area on
   a 0.5 um dummy on ``pgate_p``). The total per net is right, but that
   device's bulk decides whether the junction goes to vss or vdd, so the p
   and n sides can differ. You can see this in the figures of the
   extracted layout, which the layout script does not control.

Adjacent p and n tracks slowed settling
   The first extraction put the tracks in alphabetical order, so each p net
   lay beside its n twin over the whole channel. Magic gave 112 fF between
   ``pgate_p`` and ``pgate_n``, 107 fF between ``out_p`` and ``out_n`` and
   80 fF between ``sum_p`` and ``sum_n``, which count twice for the
   differential signal. The ``settling`` row missed at slow_hot with 0.129 %
   (``integrator_step``, extracted), against 0.0035 % on the schematic.
   Removing the coupling capacitors of the output, gate or summing nets from
   the extracted netlist each brought it to 0.04 to 0.075 %. The tracks of a
   channel half are now ordered p side, quiet nets and clocks, then n side,
   with an empty track beside every net of the integrating loop. Settling at
   slow_hot became 0.0086 % on the extracted layout, and the block grew from
   73,178 to 75,810 um2.

Outputs beside the floating gates lowered the DC gain
   With the p and n sides apart, each side's tracks were still in
   alphabetical order, so ``out_p`` lay two tracks from ``ngate_p`` and
   ``pgate_p``. The ``dc_gain`` step in ``integrator_loop`` moves the
   outputs, and the coupling to the floating OTA gates adds a feedback path
   that bypasses the summing node. The measured DC gain fell to 52.96 dB at
   fast_hot (56.0 dB at typical), against 57.1 to 62.8 dB on the schematic.
   The outputs now take the outer tracks of each side and the gates lie next
   to the quiet nets, which gave 56.77 dB at fast_hot.


Error model
-----------

Gates of the noise deck drifted through their bias resistor
   The level-shift attenuation is measured with the OTA's gates behind C_LS
   and tied to their bias through a noiseless resistor. With 1 Tohm the gate
   leakage moved the gates by hundreds of millivolts, and the summing-node
   noise came out eight times too high. The resistor is 1 Gohm, which is still
   3000 times the impedance of C_LS at the 100 kHz of the measurement.

Time constant fit took the next clock edge
   The step's final value was read at the last point of phase 2, where the
   next clock edge had already moved the output by 0.4 mV, and the fit of the
   tail gave 1.1 us. The final value is now read 20 ns before phase 2 ends,
   and the tail is fitted between 2 % and 0.05 % within the first 300 ns.

OTA 1/f noise is over its budget line
   Referred to the summing node, the first OTA's 1/f noise from 7.6 Hz to
   1 kHz is 0.8e-10 to 1.6e-10 V² at the four corners (model runs, extracted
   first integrator), against a budget line of 3.6e-11 V². Over several noise
   records the ``sndr`` row is missed at fast_hot and slow_hot. Larger input
   devices (about 100 um² for each NMOS and 140 um² for each PMOS branch
   instead of 48 and 68) are expected to bring it toward its line, since 1/f
   noise falls with gate area. This has not been simulated.

A note of ngspice cut a printed figure
   The ``model`` bench at fast_hot stopped with "no value printed for
   c_ci1_p_5_2" (``signoff sim`` of the model bench, commit fe14f60). The
   deck's log held the line ``c_ci1_p_5_2 = 2.257Note: Starting dynamic gmin
   stepping``, because ngspice writes its notes unbuffered to stderr while the
   printed figures wait in the stdout buffer, and both went to one file. The
   deck runner now writes stderr to a file of its own (``.err`` beside the
   ``.log``) and checks both for errors.

The comparator deck's save list hid the capacitor currents
   When the capacitor sets of the mismatch run were first added after the
   plain comparator deck, their ``.ac`` stopped with 'RHS
   "abs(i(vcs1_p_0_0))/(2*pi*1e6)" invalid' (``signoff sim`` of the model
   bench at fast_hot). The comparator deck's ``save`` line still held in the
   later control block, so the sense sources' currents were not kept. The
   capacitors' control block now starts with ``save all``.

The noise deck found no OTA when run alone
   Run with ``signoff sim`` as a plain deck, ``benches/model_noise.sp``
   stopped with "unknown subckt: xota ... ota" at typical, because signoff
   gives a plain deck only the listed cells that it instantiates, and the OTA
   is not one of them. The model's own run found it in the netlist of all six
   cells. The deck now includes ``circuits/ota.spice``. Where the cells'
   netlist also defines the OTA, ngspice keeps that first definition.

Decimator
---------

Platform tracks slowed pin access
   With the platform's own routing tracks, pin access in global routing had
   not finished after about 2 minutes on one thread, against 28 s with the
   tracks of ``flow/make_tracks.tcl`` (0.48 um in x and 0.42 um in y, on the
   cells' grid). That run was stopped, and the flow keeps its own tracks.

Flow script reported no CPU time
   The first flow bench printed 0 s of CPU time, because ``times`` ran inside
   a command substitution, which is a subshell with no children. The script
   now writes ``times`` to a file from its own shell.

A short first integrator was not caught
   On a copy whose first integrator was one bit short, the ``decimator``
   bench gave 0 mismatches. That integrator moves by at most one a clock,
   so it stayed inside ±2^23 over the bench's 25,750-bit streams, while in
   operation it would wrap after about 17 s of a full-scale input. A third
   comb one bit short was missed as well, because no stream drove the word
   past 2^23. The bench now also runs streams at ±0.99 of full scale from
   the model's loop, alternating runs of 1,500 ones and zeros, and one run
   of 8,390,500 ones that takes the first integrator past 2^23. Every
   register and comb one bit short now fails ``decimator_match``, the first
   integrator with 2 differing words (logic, ``doc/decimator.rst``), at the
   cost of about 45 s of Icarus time for the long run.
