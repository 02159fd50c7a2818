CI run time
===========

A whole ``.ci/run`` is dominated by the three whole-channel transients:
test (19 runs of 290 us), record (3 runs of 563 us) and preamp_thd (3 runs
of 5 ms). All the other benches together take a few CPU minutes.

Solver setting of the channel transients
----------------------------------------

test and record run as command benches through ``scripts/channel_tran.tcl``.
The deck first runs at gear and reltol 1e-4 with ``xtrtol 7``, which gives
back the trtol of 7 that XSPICE otherwise cuts to 1 once the prodtest
A devices are in the circuit. When ngspice stops that run with "timestep
too small", the same deck runs again at the tight setting (gear, reltol
1e-4, trtol 1), and that run makes the figures. The stops are a NaN from
the PSP model at a Newton iterate of a long step, from which ngspice does
not recover (``doc/failures/xspice_trtol.rst``). Every setting looser than
the fast one stopped most whole runs, so we use none of them.

The fast setting was checked against the tight one on the same circuit
(commit c11ec76, before the OTA's common-mode fix):

=====================================  ===============  ===============
Run at tt                              tight            fast
=====================================  ===============  ===============
test, vtest = -0.2, 0 and 0.2 V        64, 128, 192     64, 128, 192
(ones counted)
test, time points a clock              857              469 to 483
record, tone_corr                      0.9998           0.9998
record, power_uw                       157.5            157.49
record, time points a clock            about 860        481
=====================================  ===============  ===============

The tight figures are those of the whole CI run of commit e883b97 and,
for the time points, the run in ``doc/failures/xspice_trtol.rst``. The
fast ones are ngspice runs of the decks that ``signoff sim`` wrote, with
only the option line changed. preamp_thd keeps its own setting (trapezoidal,
reltol 1e-3, trtol 14), so it needs no comparison.

On the cells of commit 9b586e3 we ran the test deck at tt and vtest =
0.2 V at both settings side by side, on the CI machine with little else
running. Both counted 192 ones. The fast run took 16.1 minutes for 138464
time points (467 a clock), the tight one 25.1 minutes for 245650 (827 a
clock), so the fast setting saves about a third of each run. That is less
than its share of time points, so each of its points costs more; we did not
count the Newton iterations.

Latest whole run
----------------

``.ci/run`` on a clean clone of commit 9b586e3 with ``../shared`` beside it,
on 8 cores, took 90 minutes of wall clock (5384 s) and ended
``SIGNOFF OPEN``. For its first 18 minutes one other ngspice run (the
fast record run at tt of the comparison above) shared the machine, and two
more (the side-by-side runs above) for its last 5 minutes.

.. list-table:: Runs of that ``signoff run signoff/channel.toml``
   :header-rows: 1

   * - Bench
     - Runs
     - Wall clock a run
     - Sum (min)
   * - test
     - 9 corner runs and 10 mismatch samples
     - 17 to 22 min at the fast setting; 27 and 26 min for the two runs that
       stopped and repeated at the tight setting (ss_cold at vtest = -0.2 V
       at 9.0 us, mismatch sample 2 at -0.2 V at 0.39 us)
     - 363
   * - preamp_thd
     - 3
     - 39 to 45 min
     - 127
   * - record
     - 3
     - 38 to 41 min, none stopped
     - 118
   * - bias_startup, int1_loop, int2_loop, preamp_powerup
     - 9, 3, 3 and 3
     - under 1.5 min
     - 10
   * - preamp_ac, preamp_noise, preamp_loop, and the planted fault
     - 3 each
     - seconds
     - under 1

The runs add up to about 620 minutes, so 8 cores cannot finish in less
than 78. The critical path is the first round of record and preamp_thd
(up to 45 minutes, beside two test runs) followed by two rounds of test
runs; the last test run started 71 minutes in. The run before, of commit
e883b97 at the tight setting throughout, took 113 minutes.

A second whole run, on a clean clone of commit f4f5e32 (the same circuits,
benches and configuration, with only documents changed), took 85 minutes
(5089 s) on an otherwise idle machine and ended ``SIGNOFF OPEN`` with the
same 16 of 24 rows met and the planted fault caught.

The 45-minute bound is not met and stands on ``signoff/pending``
(ci-time). The channel transients set it: each takes 450 to 480 time points
a clock at the fast setting, and evaluation of the channel's 285 PSP devices
is most of the time. A looser setting would cut the points by another third, but
stops most runs (``doc/failures/xspice_trtol.rst``).
