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

The ``decimator`` bench (``benches/decimator.py``) compiles
``benches/decimator_tb.sv`` with the RTL in Icarus (``iverilog -g2012``),
runs it with ``vvp`` on a set of fixed bitstreams, and compares every word
with the model's, bit for bit. The streams are made in the order below and
never change, because the loop's streams come from the ideal loop of the
model (``model.loop.simulate``) with seed 0.

.. list-table::
   :header-rows: 1

   * - Stream
     - Bits
     - Valid words
     - Content
   * - ``tone``
     - 25,750
     - 100
     - loop, a tone of 0.5 of full scale with five cycles in the record
   * - ``dc-0.5``, ``dc+0.0``, ``dc+0.5``
     - 25,750 each
     - 100 each
     - loop, DC inputs
   * - ``dc-0.99``, ``dc+0.99``
     - 6,750 each
     - 24 each
     - loop, DC inputs near full scale, words within 1.3 % of ±15,625,000
   * - ``runs``
     - 6,750
     - 24
     - 1,500 ones and 1,500 zeros in turn, so that every run gives two or
       three words of exactly +15,625,000 or -15,625,000
   * - ``ones``
     - 8,390,500
     - 33,559
     - all ones, until the first integrator has passed 2^23 and for a few
       words more

The full-scale streams are there because a word near full scale needs all
25 bits. At ±0.5 of full scale the word stays below 2^23, so a third comb
or an output register one bit short gives the right words. The first
integrator moves by one a clock, so it passes 2^23 only after 8,388,608
clocks of full scale (about 17 s of the modulator's clock), and the
``ones`` stream is the only one long enough to show a first integrator one
bit short. That stream takes about 45 s of the bench's 47 s of CPU time.

The script writes the streams as the test input ``decimator_bits.txt`` in
its run folder, as runs of equal bits (one ``bit length`` pair a line). The
testbench drives each run 150 ns after the rising edge, as DOUT does, and
writes every word that it sees with ``data_valid`` high.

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
     - valid words compared (34,031)

The script exits non-zero, and so gives no figure, if Icarus fails, if a
stream gives no word, or if a stream gives a different number of words from
the model. To run the bench alone, use::

   signoff sim signoff/modulator.toml decimator --out build/decimator

or ``python3 benches/decimator.py FOLDER`` from the project's root. In
``signoff sim signoff/modulator.toml decimator --out build/decimator_new1``
(the RTL and bench of commit 4f6eae2) the bench compared
34,031 words with ``mismatches`` = 0 and ``unknown_outputs`` = 0, in 46 s
of wall time and 46 s of CPU time on one core.

Registers one bit short
~~~~~~~~~~~~~~~~~~~~~~~

Each register and comb of the RTL was declared one bit short in turn
(``logic signed [WIDTH-2:0]``, the rest of the design unchanged), in a copy
of ``rtl``, ``benches`` and ``model``, and the bench was run there with
``python3 benches/decimator.py FOLDER``, once with the bench of commit
fe14f60 and once with the bench of commit 4f6eae2. The table gives the
words that differ from the model's (logic, Icarus).

.. list-table::
   :header-rows: 1

   * - Short register
     - Words that differ, bench of fe14f60
     - Words that differ, bench of 4f6eae2
     - Of these, in ``ones``
   * - ``integrator1``
     - 0
     - 2
     - 2
   * - ``integrator2``
     - 18
     - 16,432
     - 16,410
   * - ``integrator3``
     - 139
     - 17,407
     - 17,236
   * - ``comb1``
     - 138
     - 16,888
     - 16,716
   * - ``comb2``
     - 122
     - 31,440
     - 31,254
   * - ``comb3``
     - 0
     - 33,631
     - 33,559
   * - ``delay1``
     - 163
     - 17,085
     - 16,885
   * - ``delay2``
     - 159
     - 17,093
     - 16,887
   * - ``delay3``
     - 156
     - 16,973
     - 16,781

Without the ``ones`` stream, a third comb one bit short already fails on
the ±0.99 and ``runs`` streams (every one of their 72 words differs), but a
first integrator one bit short gives no differing word. With it, the first
integrator one bit short gave words 33,552 and 33,553 of ``ones`` as
``1111011100110101100101000`` against the model's
``0111011100110101100101000``, in 55 s of CPU time for the whole bench.
The copy differed from the RTL in these lines:

.. code-block:: diff

   -  logic signed [WIDTH-1:0] integrator1, integrator2, integrator3;
   +  logic signed [WIDTH-1:0] integrator2, integrator3;
   +  logic signed [WIDTH-2:0] integrator1;

``tests/test_decimator.py`` holds a copy of the RTL's registers in numpy
whose widths can be set one by one, and checks that the bench's streams
give differing words for every register one bit short. It also checks the
streams themselves: that they are the same on every call, that ``runs``
reaches both full-scale words, that the ±0.99 words pass 2^23, and that
``ones`` takes the first integrator past 2^23.

The model's own tests in the same file check the full-scale words of all
ones and all zeros, the exact words of periodic patterns whose period
divides 250 (0, +0.6, -0.2 and -0.8 of full scale), a direct convolution
with the sinc3 kernel, a clock-by-clock copy of the RTL's registers, and a
100,000-bit stream whose unbounded third integrator passes 2^24 while the
wrapped words still match the convolution.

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
``decimator_match`` must fail. On a copy of commit 4f6eae2 with the patch
applied, ``signoff sim signoff/modulator.toml decimator --out
build/fault_comb`` missed the row with 16,973 differing words (logic), of
which 16,781 come from the ``ones`` stream. The bench before the
full-scale streams gave 156 in the CI run of commit ffdbcaf, and the CI run
of commit f2829b7 gave 16,973.
