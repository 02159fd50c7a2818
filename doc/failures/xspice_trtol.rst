Channel runs stopped by a loosened XSPICE time-step control
===========================================================

Symptom
-------
In the first whole CI run, 3 of the 30 channel runs stopped with "Timestep
too small ... cause unrecorded": test at ss_cold and vtest = 0.2 V at
10.8 us, the second mismatch sample of test at vtest = -0.2 V at 0.39 us
(during the supply ramp), and record at ss_cold at 377 us. The same test
case had completed an hour earlier on a slightly different preamp.

Cause
-----
The channel decks set ``xtrtol=7`` to undo the trtol of 1 that XSPICE
imposes on the whole circuit once A devices are present, which had cut the
run time by about 40%. With the looser truncation-error control the step
sequence at the clock edges becomes fragile, and small changes anywhere in
the circuit move where it fails. Both test failures, rerun by hand from the
CI run's own decks without ``xtrtol``, passed the point where they had
stopped (``tran 20n 3u`` and ``tran 20n 15u``).

Fix
---
``test.sp`` and ``record.sp`` no longer set ``xtrtol``. A test run takes
about 24 minutes instead of 15, and the benches' limits were raised to 60
(test) and 90 (record) minutes. The whole CI run has not been repeated
since, so the rows that these runs hold stay on the pending list until it
is.
