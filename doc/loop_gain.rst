Loop gain of the integrator benches
===================================

The loop benches (``integrator_loop`` and ``second_integrator_loop``) break
the loops of an integrator at its OTA output, between the OTA side (ota_p,
ota_n) and the load side (out_p, out_n), and measure the loop gain in
transient by Tian's double injection. The post script
``benches/loop_gain.py`` reads the waveforms that the deck writes with
wrdata, fits the complex amplitude of every injected tone over the analysis
window, and forms the loop gain from the voltage-injection ratio
Tv = -vy/vx and the current-injection ratio Ti = iy/ix as

.. math::

   T = \frac{T_v T_i - 1}{T_v + T_i + 2}

The unity-gain frequency is interpolated on log|T| against log f between the
two tones that bracket |T| = 1, and the phase margin is 180 degrees plus the
phase of T there. The phase of the lowest tone is taken between -180 and
+180 degrees and is unwrapped toward higher tones. The differential loop (dm)
and the common-mode loop (cm) are each measured with the switches held in
phase 1 and held in phase 2, and the lower margin of the two phases is the
loop's figure. The fit removes an offset and a linear drift, and it projects
every basis function through the same piecewise-linear interpolation as the
samples, so the non-uniform steps of the transient cost no accuracy.

Running the script
------------------

The script runs after ngspice as the bench's post script, from the project
root, and reads the folder named by ``SIGNOFF_DIR``. A folder given on the
command line overrides it::

    python3 benches/loop_gain.py [FOLDER]

Files
-----

Every file is written by wrdata with ``wr_vecnames`` and ``wr_singlescale``
set, so its first line holds the column names and its first column is time.
Columns are found by name, without regard to case, in any order.

.. list-table::
   :header-rows: 1

   * - File
     - Run
     - Columns
   * - ``loop_LOOP_PHASE_voltage[_SUFFIX].txt``
     - voltage injection
     - vx, vy
   * - ``loop_LOOP_PHASE_current[_SUFFIX].txt``
     - current injection
     - ix, iy
   * - ``dc_gain.txt`` (optional)
     - low-frequency run, one tone
     - output, summing_node

LOOP is dm or cm and PHASE is phase1 or phase2, so a bench writes at least
eight loop files. When the tones of one loop and phase are spread over
several runs, each voltage file and its current partner carry the same
SUFFIX and the same tones, and a tone may appear in only one pair. Every
file also holds the columns below.

.. list-table::
   :header-rows: 1

   * - Column
     - Meaning
   * - vx
     - voltage on the load side of the injected source
   * - vy
     - voltage on the OTA side of the injected source
   * - ix
     - current from the injection node into the load side
   * - iy
     - current from the injection node into the OTA side
   * - output, summing_node
     - differential OTA output and summing node of the DC run
   * - window_start, window_stop
     - analysis window (s)
   * - tone1_hz, tone2_hz, ...
     - tone frequencies (Hz)

For the differential loop the deck writes p minus n, and for the
common-mode loop the sum or the mean of p and n. Only ratios are used, so
both signal columns of one file must have the same scale. Make the window
and the tone columns with let after each tran, because wrdata refuses a
constant made before the run.

Rules for the tones
-------------------

Every tone must complete a whole number of cycles in the window to within
0.01 cycle, no two tones of a run may complete the same number, and the
largest time step inside the window must be at most an eighth of the period
of the highest tone (set the maximum step of tran). A run of several tones
therefore uses integer multiples of one base frequency over a whole number
of base periods. A tone is also rejected when the injected amplitude
(vy - vx or ix + iy), vx, ix or a DC-run column has less amplitude at that
tone than the rms residual of its fit.

Signs
-----

Tv and Ti are ratios, so the polarity of the injected sources does not
matter, but the directions of the measured quantities do. vx and vy are node
voltages against one reference on the two sides of the injected voltage
source. ix and iy both leave the injection node, so ix + iy is the injected
current. ngspice's i(V) enters the first node of V and leaves by its second,
so a zero-volt source from the injection node to out_p measures ix on the p
side, and one from the injection node to ota_p measures iy. With these signs
a driver v = -a*vx with output impedance Zs into a load ZL gives
T = a*ZL/(ZL + Zs), which is positive at low frequency for negative
feedback. The deck ``benches/integrator_loop.sp`` is a complete example.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - phase_margin_deg
     - lower differential margin of the two held phases (deg)
   * - phase_margin_phase1_deg, phase_margin_phase2_deg
     - differential margin with each phase held (deg)
   * - unity_gain_phase1_hz, unity_gain_phase2_hz
     - differential unity-gain frequency with each phase held (Hz)
   * - cm_phase_margin_deg
     - lower common-mode margin of the two held phases (deg)
   * - cm_phase_margin_phase1_deg, cm_phase_margin_phase2_deg
     - common-mode margin with each phase held (deg)
   * - cm_unity_gain_phase1_hz, cm_unity_gain_phase2_hz
     - common-mode unity-gain frequency with each phase held (Hz)
   * - dc_gain_db
     - output over summing node at the tone of ``dc_gain.txt`` (dB)

A margin is printed only when |T| is above 1 at the lowest tone and falls
through 1 between two tones. Otherwise a plain line says why, and neither
that phase's margin nor the loop's lower margin is printed. When |T| falls
through 1 more than once, the lowest margin is given. The figures are
printed after every file has been read, and every other line of output is
progress without an equals sign.

The script exits non-zero with a message, and prints no figure, on a missing
file or column, an unpaired voltage or current file, a number that does not
parse or is not finite, a truncated file, a window outside the data, or a
tone that cannot be resolved.
