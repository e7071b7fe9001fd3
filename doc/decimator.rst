Sinc3 decimator
===============

The decimator turns the modulator's bitstream into 25-bit words at 2 kS/s.
It is a sinc3 cascaded integrator-comb filter that decimates by 250, with
three integrators at the 500 kHz modulator clock and three combs at the
output rate. Every register is 25 bits wide and wraps in two's complement.
Because the full-scale word (250^3 = 15,625,000) fits in 25 bits, the
wrap-around of the integrators cancels in the combs and every word is exact.
The RTL is ``rtl/decimator.sv``, and its model is ``model/decimator.py``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - ``clk``
     - input
     - 1
     - modulator clock (CLK), 500 kHz; every register takes its rising edge
   * - ``rst_n``
     - input
     - 1
     - reset, active low; asserted asynchronously, released through a
       two-stage synchroniser
   * - ``bit_in``
     - input
     - 1
     - modulator bitstream (DOUT); bit 1 counts as +1 and bit 0 as -1
   * - ``data_out``
     - output
     - 25
     - two's complement word, held from one strobe to the next
   * - ``data_valid``
     - output
     - 1
     - high for exactly one clock when a new word is on ``data_out``

Timing
------

``bit_in`` is sampled on the rising edge of ``clk``, which ends phase 2. The
comparator latches on that same edge, so the bit that is sampled is the
decision of the previous latch clock. DOUT is valid from 150 ns after the
latch clock until the next one, and the flow constrains ``bit_in`` in
exactly this way (a maximum input delay of 150 ns and a minimum of 0 ns).

A decimation count runs from 0 to 249 after reset. Number the clocks from 0,
the first rising edge that samples ``bit_in``. On clock 250m + 249 the combs
take the third integrator, and ``data_out`` and ``data_valid`` change just
after that edge. ``data_valid`` stays high until the next edge. The word
holds the 748 bits of clocks 250m - 501 to 250m + 246, weighted by the sinc3
kernel. The last of them is three clocks ahead of the strobe, because the
second and third integrators each add a register and the combs read the
third before it updates.

The first three words are not flagged, because the comb delays still hold
the zeros of reset. The first valid word (m = 3) comes after clock 999 and is
the first whose kernel lies wholly after reset. From then on a word follows
every 250 clocks (500 us).

Scale
-----

The word is the kernel-weighted sum of the bits as +1 and -1. A constant ones
density p gives 15,625,000 (2p - 1), so all ones give +15,625,000 and all
zeros -15,625,000. With the modulator's ±0.6 V differential full scale, one
LSB is 0.6 V / 15,625,000, about 38 nV. The extreme codes of the 25-bit word
(beyond ±15,625,000) never occur.

Reset
-----

While ``rst_n`` is low, every register is cleared, ``data_out`` is 0 and
``data_valid`` is low. The reset acts without a clock. When ``rst_n`` rises,
two flip-flops release the internal reset on the second rising edge, so the
third rising edge after ``rst_n`` rises is clock 0. The release of every
other register is then timed by the flow as an ordinary recovery and
removal check. Note that if ``rst_n`` rises at a clock edge, the synchroniser
may take it one clock later. The modulator's RESET is released on a rising
edge of CLK, so the decimator's phase is then known to within one clock of
the modulator's release.

Testbench
---------

The ``decimator`` bench (``benches/decimator.py``) makes four bitstreams of
25,750 bits each (103 words) from the ideal loop of the model
(``model.loop.simulate`` with seed 0): a tone of 0.5 of full scale with five
cycles in the record, and DC inputs of -0.5, 0 and +0.5 of full scale. It
writes them as the test input ``decimator_bits.txt`` in its run folder,
compiles ``benches/decimator_tb.sv`` with the RTL in Icarus
(``iverilog -g2012``) and runs it with ``vvp``. The testbench drives each bit
150 ns after the rising edge, as DOUT does, and writes every word that it
sees with ``data_valid`` high. The script then compares every word with the
model's, bit for bit.

Each stream starts from its own reset, asserted 0.7 of a period after a
rising edge and released 0.3 of a period after one. The reset test samples
every output bit (``data_out`` and ``data_valid``) 10 ns after each
assertion, before any clock edge, and then on every falling edge of ``clk``
to the end, and counts the bits that are X or Z. The first reset meets
registers that are still X from power-up, so an output that is not reset,
or reset only by a clock, is counted.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Meaning
   * - ``mismatches``
     - 0
     - words that differ from the model's in any bit
   * - ``unknown_outputs``
     - 0
     - output bits that are X or Z after a reset, over all samples
   * - ``words``
     - none
     - valid words compared (400)

The script exits non-zero, and so gives no figure, if Icarus fails, if a
stream gives no word, or if a stream gives a different number of words from
the model. To run the bench alone, use::

   signoff sim signoff/modulator.toml decimator --out build/decimator

or ``python3 benches/decimator.py FOLDER`` from the project's root. In
``signoff sim signoff/modulator.toml decimator --out /tmp/dec/sim1`` (the
RTL and bench of commit 8f28aec) the bench compared 400 words with
``mismatches`` = 0 and ``unknown_outputs`` = 0 over 103,025 samples, in 3.4 s
of wall time and 3.8 s of CPU time.

The model's own tests are in ``tests/test_decimator.py`` (``make test`` runs
them with pytest). They check the full-scale words of all ones and all zeros,
the exact words of periodic patterns whose period divides 250 (0, +0.6, -0.2
and -0.8 of full scale), a direct convolution with the sinc3 kernel, a
clock-by-clock copy of the RTL's registers, and a 100,000-bit stream whose
unbounded third integrator passes 2^24 while the wrapped words still match
the convolution.

Flow
----

``flow/run.sh`` takes the RTL through the stock OpenROAD-flow-scripts in
``$FLOW_HOME`` on ihp-sg13g2, from synthesis (Yosys with its built-in
``read_slang``) to the final report, on one thread (``NUM_CORES=1``). Its
work, results, logs, reports and objects folders all lie under ``orfs/`` in
``$SIGNOFF_DIR``, or in ``build/flow/orfs`` when you run it by hand. The
script reads the worst setup and hold slack from the final report's metrics
(``6_report.json``, worst over both corners), checks them against the
report's own worst slack line, checks that the final constraints still carry
the derate, and reads the router's violation and antenna counts
(``5_2_route.json``). It fails if ``make`` fails or any of these is missing.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - ``CORNERS``
     - slow fast
     - slow is 1.08 V and 125 C, fast is 1.32 V and -40 C
   * - ``set_timing_derate``
     - 0.95 early, 1.05 late
     - the 5 % derate, in ``flow/constraint.sdc``
   * - ``HOLD_SLACK_MARGIN``
     - 0.1 ns
     - the flow repairs hold to this margin at both corners
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100
     - the Liberty fanout limit of 8 binds the clock tree
   * - ``MAKE_TRACKS``
     - 0.48 um in x, 0.42 um in y, Metal1 to Metal5
     - the platform's tracks miss the cells' grid and slow pin access
   * - ``FASTROUTE_TCL``
     - layer adjustment 0.3
     - keeps routing room on Metal2 to Metal5 for the detailed router
   * - ``FILL_CELLS``
     - ``sg13g2_fill_1``, ``sg13g2_fill_2``
     - no decap cells
   * - ``CORE_UTILIZATION``
     - 40 %
     - a run at 25 % took as long and gained no slack
   * - ``rst_n``
     - false path
     - the synchroniser takes the asynchronous release

The clock is 2000 ns, with 0.1 ns of uncertainty, and the outputs carry an
output delay of 400 ns. In
``signoff sim signoff/modulator.toml decimator_flow --out /tmp/dec/flowsim1``
(the RTL and flow settings of commit 3577e64) the flow gave a setup slack of
1599.01 ns, a hold slack of 0.0934 ns, 0 routing violations and 0 antenna
violations. The block has 188 flip-flops and 1,805 placed instances, 176 of them buffers
added for timing and fanout. The script also prints the standard-cell area
(``cell_area_um2``) and the die area (``die_area_um2``) from the final
report. The CI run of commit ffdbcaf gave the same slack and violations,
26,165.5 um2 of cells on a die of 83,004.5 um2, and took 3.5 CPU-minutes.
That run took 265 s of wall time and 4 min 31 s of CPU time on one core,
about 2.5 min of it in detailed routing and 0.6 min in global routing, most
of which is pin access. The flow writes GDS and ODB files under its work
folder only.

To run the flow alone, use::

   signoff sim signoff/modulator.toml decimator_flow --out build/decimator_flow

Planted fault
-------------

``tests/faults/comb_delay_one_bit_short.patch`` declares the third comb's
delay register one bit short. That register holds a running sum of the
words, so it loses its top bit and the words leave the model, and
``decimator_match`` must fail. Note that a first integrator one bit short is not caught by these streams.
That integrator moves by one a clock, so it never leaves ±2^23 within 25,750
bits, and the bench gave ``mismatches`` = 0 on a copy with that slip. In
operation it would wrap after about 2^23 clocks of a DC input (17 s at full
scale).
