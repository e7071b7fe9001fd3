Error model
===========

The error model is a difference-equation model of the two integrators and the
comparator, written in Python under ``model/``. It takes every parameter from
ngspice decks that it writes and runs at the corner that signoff gives it, and
it reports the SNDR of a -6 dBFS tone in the 1 kHz band at OSR 250. The
``model`` bench of ``signoff/modulator.toml`` runs it as
``python3 -m model.bench``, and the ``sndr`` row holds its ``sndr_db`` to the
specification's 84 dB at every corner.

Loop equations
--------------

Signals are in units of full scale (0.6 V differential). The decision of cycle
n is taken at the start of phase 1 on x2 as it stood at the end of phase 2,
and both integrators integrate in phase 2, so each delays by one period:

.. math::

   d[n] = 1 \text{ if } x_2[n] + v_{os} > 0 \text{, else } 0, \qquad v[n] = 2d[n] - 1

   x_1[n+1] = S_1\big(x_1[n],\; p_1 x_1[n] + g_1 (a_1 (u[n] + e_1[n]) - b_1 v[n])\big)

   x_2[n+1] = S_2\big(x_2[n],\; p_2 x_2[n] + g_2 (a_2 (x_1[n] + e_2[n]) - b_2 v[n])\big)

Both integrators start from zero, as after reset release. The ideal loop has
a1 = b1 = 0.2, a2 = 0.25, b2 = 0.1, p = g = 1 and no noise, and
``model.loop.simulate(x, params=None, seed=0)`` runs it. The error terms are
listed below.

Finite gain
   Charge conservation at the summing node with an OTA error of -x/A gives the
   leak and the loss of each integrator,
   p = (1 + (1 + c_p)/A) / (1 + (1 + c_p + a)/A) and
   g = 1 / (1 + (1 + c_p + a)/A), where c_p is the summing-node parasitic
   over Ci. The gain falls with the output level, 1/A(x) = 1/A0 +
   (1/A_s - 1/A0)(x/x_s)^2, from the small-signal gain A0 to the gain A_s at
   the swing x_s.

Settling and slew
   S moves the output from its old value toward its target over the
   integrating phase T. A step smaller than SR·τ settles exponentially with
   time constant τ. A larger one slews at SR until it is SR·τ from its target
   and then settles, or slews for all of T.

Noise
   e1 is the input-referred noise a cycle: kT/C of Cs1 (4kT/Cs1 differential,
   both phases), the refresh of the four level shifts ((2 + Cr/C_LS)·kT/Cr),
   the OTA's white noise sampled by the closed loop (S_w/(4τ)) and its 1/f
   noise (one-sided density K/f, a seeded white sequence shaped in frequency).
   e2 is kT/C of Ca2 and Cb2 referred to the second integrator's input,
   4kT(Ca2 + Cb2)/Ca2^2. Every sequence is drawn from one generator seeded by
   ``seed``.

Comparator offset and mismatch
   v_os is the comparator's input offset. a1, a2 and b2 are the means of the
   two sides, and the difference of a1 between the sides multiplies the input
   common mode less the reference common mode, which is zero in this design.

Parameters
----------

The parameters come from four plain ngspice decks under ``benches/``, which
the model runs one after the other on one thread in ``$SIGNOFF_DIR``. Each
run deck is the plain deck with ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``
included, so the first integrator is the extracted layout and the other blocks
are their schematics, exactly as in the transistor benches. The model sets
only the decks' own ``.param`` lines, one parameter a line, and a deck that
lacks a parameter that the model sets stops the run
(``model.parameters.bench_deck``). Each deck also runs by hand with
``signoff sim`` on its defaults.

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit and analysis
     - Set by the model
     - Parameters
   * - ``model_dc_gain.sp``
     - the blocks wired as in ``circuits/modulator.spice``, phase 2 held
       after reset, a 0.3 V step and a step to the swing in series with each
       loop at the OTA outputs (the second integrator's swing is 0.28 V)
     - ``swing1``, the first integrator's swing that
       ``benches/integrator_loop.sp`` takes at that corner
     - ``gain1_db``, ``gain1_swing_db``, ``gain2_db``, ``gain2_swing_db``, and
       the first OTA's gate, cascode and CMFB levels
   * - ``model_comparator.sp``
     - six comparators on a 1.5 mV staircase, reset held off, each of which
       must change its decision once (``changes_0`` to ``changes_5``) and
       prints its offset (``offset_mv_0`` to ``offset_mv_5``)
     - for the ``model`` bench, a copy of the header whose kit sections are
       the ``_mismatch`` ones with the project's seed 20250, and six sets of
       the integrators' capacitors measured by ``.ac`` in the same run
     - ``comparator_offset_mv`` (the largest of six), the ratios a1, a2 and b2
       of the set furthest from b2 = 2·a1·a2
   * - ``model_step.sp``
     - the blocks wired as in the modulator, with the decision held at 0, and
       a full-scale step of both integrators in one phase 2
     - nothing
     - ``tau1_ns``, ``slew1_v_per_us``, ``tau2_ns``, ``slew2_v_per_us``,
       ``phase_time_ns``
   * - ``model_noise.sp``
     - ``.noise`` of the OTA with its gates on sources, noiseless 1 MOhm
       loads to VCM, and ``.ac`` of a copy behind two C_LS units a gate
     - the gate, cascode, CMFB and VCM levels of the DC gain deck, and the
       side of the C_LS units from the netlist
     - ``attenuation``, ``ota_thermal_nv2_per_hz``,
       ``ota_flicker_coefficient_nv2``

The capacitor units of the mismatch run follow the netlist's geometry, so the
model writes their lines and adds them after the comparators in the same run.
``tests/test_model_decks.py`` holds the two integrator decks to the instances and wire loads of
``circuits/modulator.spice``, except the nets that a deck opens or drives on
purpose, and every block in the model's decks to its subcircuit's pins.
The noise deck stops the run if the netlist does not hold exactly two equal
C_LS units a gate.

Capacitors are read from the cmim instances of the netlist (Cs1, Ci1, C_LS and
Cr of the extracted first integrator, Ca2, Cb2 and Ci2 of the second), with the
capacitance per area and perimeter and the temperature terms that the kit's
model files give at the corner's cap section. The OTA noise is an estimate from
``.noise``, because ngspice has no periodic noise analysis. It is referred from
the gates to the summing node by the attenuation a = C_LS/(C_LS + Cgg), taken
as the NMOS and PMOS gate attenuations weighted by their shares of the gain.
The white part and K are fitted to the spectrum from 1 Hz to 1 MHz. The slew
is the steepest slope of the step, which is a lower bound when the step
settles linearly, as it does at every corner.

The mismatch run fails when every sample gives the same comparator offset or
the same Cs1, because the ``sndr`` row has no samples and ``$SIGNOFF_HEADER``
alone draws no mismatch. The bench fails when a deck fails, when a value is not
printed or not finite, or when the OTA outputs of the noise deck leave their
range.

``model.parameters.dc_parameters(corner=None, mismatch=False)`` runs the DC
gain deck and the comparator staircase and returns a dictionary of the figures
that a DC density depends on. On the plain header the six comparators are
equal, and the first one's offset is taken. With ``mismatch`` set, the header
is the mismatch copy and the capacitor sets are measured as well.
``model.bench.dc_loop_parameters(values)`` turns it into loop parameters, and
``model.loop.dc_density(params, xin, cycles=200, counted=160)`` gives the
density of ones over the last 160 of 200 cycles from reset, with every noise
term left out.

How the model is checked
------------------------

The noiseless loop with ideal gain gives 99.7 dB at -6 dBFS over 65536
samples. The textbook in-band quantization noise of a second-order loop,
(Δ²/12)·π⁴/(5·OSR⁵) with Δ = 2, gives 102.7 dB, and a one-bit second-order
loop is known to fall a few dB short of it. ``tests/test_model.py`` holds the
ideal loop within 0 to 6 dB below the formula, and checks kT/C, the refresh
term and the budget's lines against their formulas. ``tests/test_sndr.py``
checks the SNDR code on synthetic tones with known noise and on missing,
empty and truncated bitstreams.

The model's densities are compared with the transistors inside the
``modulator`` bench, which runs the DC loop from the same reset as each
200-cycle transistor run, and the ``model_agreement`` row holds the
difference (``doc/agreement.rst``).

When the decks moved from Python strings into plain decks under ``benches/``,
one run of the ``model`` bench at fast_hot before (commit e11413a) and after
(commit 59e0fc7) gave the same capacitors, gains, levels, comparator offsets
and ratios, and time constants and noise terms within 1e-4. ``sndr_db`` went
from 85.76 to 85.46 dB. The model's bitstream follows any small change of a
parameter, and a change of 1e-4 in ``tau1_ns`` alone moves the SNDR of the
same record by 0.27 dB, so this is the scatter of one record, not a change of
the circuit.

Results
-------

Each figure below comes from one run of
``signoff sim signoff/modulator.toml model --corner CORNER`` on the extracted
first integrator and the schematics of the other blocks. The in-band lines are
referred to the modulator input. CPU time is the user time of the whole
command.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
   * - ``sndr_db``
     - 87.15
     - 88.09
     - 85.66
     - 85.38
   * - ``gain1_db``, ``gain1_swing_db``
     - 61.2, 61.0
     - 62.5, 59.2
     - 56.8, 54.2
     - 56.8, 56.4
   * - ``gain2_db``, ``gain2_swing_db``
     - 61.1, 61.1
     - 61.8, 62.5
     - 56.2, 57.2
     - 58.6, 58.8
   * - ``tau1_ns``, ``tau2_ns``
     - 18.1, 36.9
     - 16.0, 50.5
     - 23.9, 49.1
     - 20.1, 41.5
   * - ``slew1_v_per_us``, ``slew2_v_per_us``
     - 20.0, 1.43
     - 16.6, 2.01
     - 12.3, 1.10
     - 16.6, 1.25
   * - ``comparator_offset_mv`` (largest of six)
     - 3.75
     - 2.25
     - 3.75
     - 3.75
   * - ``attenuation``
     - 0.844
     - 0.846
     - 0.859
     - 0.847
   * - Cs1 (pF)
     - 2.506
     - 2.755
     - 2.757
     - 2.257
   * - kT/C of Cs1 in band (V²)
     - 2.65e-11
     - 1.87e-11
     - 3.19e-11
     - 3.90e-11
   * - refresh in band (V²)
     - 2.07e-11
     - 1.46e-11
     - 2.49e-11
     - 3.04e-11
   * - OTA white noise in band (V²)
     - 1.81e-11
     - 1.32e-11
     - 2.34e-11
     - 2.75e-11
   * - OTA 1/f noise, 7.6 Hz to 1 kHz (V²)
     - 1.05e-10
     - 7.93e-11
     - 1.61e-10
     - 1.44e-10
   * - CPU time (s)
     - 74
     - 86
     - 74
     - 81

Each corner's single record meets the 84 dB row, but over several records
fast_hot and slow_hot fall below it. None reaches the 90 dB stretch. The OTA's
1/f noise is the largest term at every corner, and it is two to four times
its budget line of 3.6e-11 V² (see the design notes).

Planted fault
-------------

``tests/faults/second_reference_capacitor_half.patch`` sizes both reference
capacitors of the second integrator for b2 = a1·a2 (0.05 pF), without the
factor of 2 that the loop's double zero needs. The model reads Cb2 from the
netlist, so the noise transfer loses its double zero at DC and the ``sndr`` row
must fail.
On a copy with the patch, ``signoff sim signoff/modulator.toml model
--corner typical`` gave 58.06 dB against 87.15 dB on the design (commit
6d4c3e5). With the plain decks (commit 8863555), the patched copy gave
58.85 dB at fast_hot against 85.46 dB on the design.
