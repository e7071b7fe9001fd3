Density, attempt 2
==================

Change
   ``cshunt=1e-14``, otherwise as attempt 1.

Result
   Typical xin = 0 and 0.5 ran through with errors of 0, and fast_hot
   xin = 0.5 gave 0.01875 against 0.02. Typical xin = -0.5 stopped at
   27.0 us and slow_hot xin = -0.5 at 87.0 us.

Runs
   ``signoff sim`` of the modulator bench at typical, fast_hot (xin = 0.5)
   and slow_hot (xin = -0.5), schematic.
