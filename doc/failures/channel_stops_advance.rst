Channel runs stopped after the advance stages grew
==================================================

Symptom
-------
In the whole CI run of e747fc1, the first with clockgen's advance stages at
200 fF (``doc/failures/clockgen_edges.rst``), 7 of the 22 channel runs
stopped at the fast setting (gear, reltol 1e-4, ``xtrtol 7``) with
"Timestep too small ... cause unrecorded" and ran again at the tight
setting, which takes about twice as long. In the runs before it, one run in
22 did so (test at ss_cold, vtest 0). The stops were:

====================================  ================
Run                                   Stopped at
====================================  ================
test, ff_hot, vtest -0.2, 0 and 0.2   2.00481 us, all three
test, ss_cold, vtest -0.2             255.9 us
test, ss_cold, vtest 0                68.4 us
test, tt, mismatch sample 2           0.386 us
record, ss_cold                       262.7 us
====================================  ================

The run was stopped by hand 55 minutes in, with 8 of the 10 mismatch samples
of test not yet started, because it would have ended well past 80 minutes.

Cause
-----
The stops are the NaN of the PSP model at a Newton iterate of a long step
(``doc/failures/xspice_trtol.rst``). The ff_hot stop is set by the circuit:
the first 3 us of that test deck, run alone in ngspice from the files that
signoff wrote, stopped at 2.00481 us again with the 200 fF advance stages, and
reached 3 us with 75, 150, 165, 215 and 255 fF (7 um and 10 to 13 um squares). So the
new advance timing put one Newton step of that corner on the NaN. The next whole
CI run (d28b71f) stopped the same seven runs at the same times, so a stop is
fixed by the circuit, the corner and the setting.

Fix
---
We kept 200 fF, because picking the capacitor by the stops that one run
showed would only move them. ``scripts/channel_tran.tcl`` now runs a
stopped deck once more at ``xtrtol 5`` before it falls back to the tight
setting. The ff_hot deck above ran its first 3 us through at ``xtrtol 5`` and
at ``xtrtol 6``. The retry changes the step sequence while it keeps most of
the fast setting's saving, and the first run that reaches its end makes the
figures. ``tests/run.tcl`` holds stub cases for one stop, two stops and three.

In the whole CI run of d28b71f all seven stopped runs ended at ``xtrtol 5``
with no second stop. A stopped test run took 19.1 to 34.5 minutes in all
(ss_cold at vtest -0.2 is the longest, with 256 us lost before its retry),
and record at ss_cold 51 minutes, against 17 to 19.5 and 34 for the runs
that did not stop (``doc/ci_time.rst``).
