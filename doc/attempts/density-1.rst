Density, attempt 1
==================

Change
   ``cshunt=1e-15`` on every node of the long runs, Gear integration,
   ``trtol=10``, after the integrator changes for start-up.

Result
   Typical xin = -0.5 stopped at 15.0 us with 'timestep too small'. Ten
   shorter runs of ten cycles at typical, with inputs from -0.45 to 0.45,
   ran through.

Runs
   ``signoff sim`` of the modulator bench, one corner a run, schematic.
