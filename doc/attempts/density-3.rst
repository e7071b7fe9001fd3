Density, attempt 3
==================

Change
   Trapezoidal integration with ``cshunt=1e-14``, after typical
   xin = -0.5 with trtol 7, with breakpoints, with 3 fF, with 20 fF and with
   ten Newton iterations had been tried (design notes).

Result
   All three typical runs and all three slow_hot runs ran through. In the
   ``signoff run`` of CI, slow_cold xin = 0 stopped at 381 us, slow_cold
   xin = 0.5 at 333 us and fast_hot xin = -0.5 at 229 us. The six runs off
   the typical corner that ran through met 0.02, at worst 0.01875 at fast_hot
   xin = 0.5.

Runs
   The ``.ci/run`` run of ``signoff run signoff/modulator.toml`` on a clean
   clone, schematic.
