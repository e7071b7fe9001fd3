Settling, attempt 2
===================

Change
   The tracks of each channel half are ordered p side, quiet nets and
   clocks, then n side, with an empty track beside every net of the
   integrating loop (design notes, first integrator layout).

Result
   0.0086 % at slow_hot, met.

Runs
   ``signoff sim signoff/modulator.toml integrator_step --corner slow_hot``,
   extracted layout.
