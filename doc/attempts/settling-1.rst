Settling, attempt 1
===================

Change
   The first integrator is drawn, and ``integrator_step`` simulates its
   extracted layout. The routing channel's tracks were in alphabetical
   order, so each p net lay beside its n twin.

Result
   0.129 % at slow_hot, against 0.1 %. Typical gave 0.0045 %, slow_cold
   0.0064 % and fast_hot 0.016 %. The step settled with a time constant of
   about 30 ns, against about 20 ns on the schematic.

Runs
   ``signoff sim signoff/modulator.toml integrator_loop integrator_step
   --samples 0 -j 2``, every corner, extracted layout.
