Test bench run time
===================

Symptom
-------
The first test deck took about 31 minutes a run at tt, over the 20 minutes
that the bench allows.

Cause
-----
XSPICE cuts trtol to 1 for the whole circuit as soon as A devices are
present, which cost about 40% of the run. A 2 ns tstep also capped the step
between clock edges.

Fix
---
``set xtrtol=7`` (the bridges place breakpoints on their own edges), tstep
20 ns, and the tester sequence moved 2.5 us earlier with tstop at 290 us. A
40 us comparison against the old settings agreed within 0.6 mV at every
sampling instant. A run now takes about 15.5 minutes at tt, 88% of it in
device evaluation (261 PSP transistors, about 500 time points a clock). With
reltol at 1e-3 the run stopped at 2 us with "timestep too small", so the
configured 1e-4 stays.
