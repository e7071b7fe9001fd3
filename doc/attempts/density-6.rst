Density, attempt 6
==================

Change
   Breakpoints across every clock event: 1 ns apart from 1 to 4 ns after
   both clock edges and from 11 to 26 ns after the rising edge, 2 ns apart
   elsewhere up to 28 ns, with ``trtol=30`` and a 100 ns maximum step.

Result
   Ten of the twelve runs went through and meet 0.02, at worst 0.00625.
   slow_cold xin = -0.5 stopped at 40.031 us, 30.5 ns after a falling clock
   edge, past the last breakpoint, and fast_hot xin = 0 at 397.014 us, at
   the latch edge. fast_hot xin = -0.5 and 0.5 gave 2 and 1 wrong
   decisions. A rerun of slow_cold xin = -0.5 with a 5 ns maximum step
   (``make stopped-cases``) did not finish within the bench's 20-minute
   time-out.

Runs
   ``signoff sim signoff/modulator.toml modulator -j 4 --out /tmp/a/final``
   at every corner, and ``make stopped-cases``, schematic.
