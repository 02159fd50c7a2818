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
tstep 20 ns, and the tester sequence moved 2.5 us earlier with tstop at
290 us. ``set xtrtol=7`` (the bridges place breakpoints on their own edges)
brought a run to about 15.5 minutes at tt, 88% of it in device evaluation
(261 PSP transistors, about 500 time points a clock), but it made the step
control fragile and was taken out again (see ``xspice_trtol.rst``), so a run
takes about 24 minutes. With reltol at 1e-3 the run stopped at 2 us with
"timestep too small", so the configured 1e-4 stays.
