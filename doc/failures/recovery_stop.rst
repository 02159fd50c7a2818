The recovery deck stopped at the step's edge at ss_cold
========================================================

Symptom
-------
On the cells of commit 3fdc1a8, ``make recovery`` gave figures at tt and
ff_hot but none at ss_cold: the deck stopped with "Timestep too small; time =
0.100004, timestep = 1.25e-16: trouble with node vcm", 4 us into the 10 mV
step, and the target failed as it should ("recovery: no figures at
ss_cold").

Cause
-----
Not found in full. vcm is the bench's reference, fed through 100 Ohm and
held by 100 nF; the step drives out to the supply within microseconds and
the pseudo-resistors and the lag see their largest swing there. At reltol
1e-5 with gear and the default trtol of 7, the step control let the
truncation error grow until the corrector at vcm no longer converged. The
same deck ran through at tt and ff_hot.

Trials
------
The deck that ``signoff sim sweeps/recovery.toml preamp_recovery --corner
ss_cold --samples 0`` wrote on a scratch clone of af9db92, run in ngspice
with only its options changed:

=========================================  ======================================
Options (gear unless named)                Result
=========================================  ======================================
reltol 1e-5 (as committed)                 stops at 0.100004 s, node vcm
reltol 1e-5, trtol 1                       runs through; out drifts 0.055 mV over
                                           the quiet time
reltol 1e-4                                runs through; out drifts 0.284 mV over
                                           the quiet time, the start is judged
                                           unsettled
reltol 1e-5, trap                          runs through; drifts 0.300 mV, judged
                                           unsettled
reltol 1e-5, vntol 1e-7                    stops at 50.5 us, node vcm
reltol 1e-5, chgtol 1e-16, abstol 1e-13    out starts at 0.704 V, operating point
                                           off
reltol 1e-5, rshunt 1e12                   out starts at 0.657 V, operating point
                                           off
=========================================  ======================================

With trtol 1 and the record ending at 0.9 s, out was not back within 1 mV
at ss_cold when the record ended (0.6072 V at 0.90 s against 0.60612 V
before the step); with the record at 1.5 s it came back at 958.5 ms.

Fix
---
``benches/preamp_recovery.sp`` sets ``trtol=1`` and runs to 1.501 s.
``make recovery`` on a scratch clone of af9db92 with that deck: 63.15 /
83.01 ms at tt, 383.41 / 958.54 ms at ss_cold, 30.78 / 48.66 ms at ff_hot
(within 10 mV / within 1 mV), 123 CPU seconds for the three corners.

The start at 100 ms was too early at ss_cold
--------------------------------------------
With the wl leaker in the preamp (``doc/failures/offset_ff_hot.rst``),
``make recovery`` on a scratch clone of 25ebf29 with the leaker gave no
figures at ss_cold: "out moves by 0.259 mV over the 10e-3 s before the
step, the start is not settled". From the operating point out fell from
0.6129 V to 0.6111 V over the first 55 ms and then rose again by 0.25 mV
over the last 7 ms before the step. With a 20 us step limit the quiet time
held within 0.011 mV, but out came back after the step to 0.6115 V against
0.6093 V before it and never within 1 mV of that level by 1.5 s: the slow
nodes (the lag well at ss_cold) were still moving when the step came, and
the 10 ms quiet time does not see a drift on their time constant.

Fix: the step now comes at 1 s and the record runs to 2.5 s. The deck run
by hand at ss_cold then read 365.06 / 559.13 ms (100 us step limit, 37 CPU
seconds) and 372.98 / 594.33 ms (20 us, 120 CPU seconds), so the 100 us
limit stays. The old figures of 383.41 / 958.54 ms at ss_cold measured
part of that slow drift.

Addendum: the extracted core
----------------------------
With the drawn core's merged netlist in the runs, ``make recovery`` gave no
figures at ss_cold again: "out starts at 0.683805 V, the operating point is
off". The deck's ``.op`` from the settled start failed its Newton run,
gmin stepping and source stepping at the deck's reltol of 1e-5, and
ngspice's transient fallback ended at a false point with vcm pulled to
0.38 V. An ``.op`` of the same deck converged from the same start at reltol
1e-4, and also at 1e-5 once itl1 went from 20,000 to 100,000, so the deck
now sets ``itl1=100000``. ``make recovery`` then read 44.14 / 93.19 ms at
tt, 219.60 / 454.52 ms at ss_cold and 26.27 / 36.31 ms at ff_hot.
