Density, attempt 4
==================

Change
   No ``cshunt``. Breakpoints 1 ns apart from 11 to 30 ns after every
   rising clock edge, across the latch edge and the comparator's
   regeneration, ``trtol=30`` and a 100 ns maximum step. The latch clock is
   held low in reset, so the comparator no longer decides a zero input.

Result
   Typical xin = 0.5 stopped at 152.001 us and slow_cold xin = -0.5 at
   110.001 us, each about 1 ns after a falling clock edge. Both had no wrong
   decision up to the stop. The other runs of the same command were ended
   by hand before they finished. With breakpoints 1 ns apart over the first
   8 ns after the falling edge as well, slow_cold xin = -0.5 ran through
   (density error 0, 924 iterations a period) and typical xin = 0.5 stopped
   at 92.027 us, 26.6 ns after a falling edge.

Runs
   ``signoff sim signoff/modulator.toml modulator -j 4`` at every corner,
   and ngspice on the decks that it wrote for the two stopped cases,
   schematic.
