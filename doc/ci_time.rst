CI run time
===========

A whole ``.ci/run`` is dominated by the three whole-channel transients:
test (19 runs of 290 us), record (3 runs of 563 us) and preamp_thd (3 runs
of 5 ms). All the other benches together take a few CPU minutes.

Latest whole run
----------------

``.ci/run`` on a clean clone of commit e883b97 with ``../shared`` beside it,
on 8 cores, took 113 minutes of wall clock (6759 s). It ended ``SIGNOFF FAIL`` only
because the planted fault's preamp_ac stopped at ss_cold under the preamp
decks' settled start, since taken out.
During its first hour two other ngspice jobs shared the machine, so the
wall times below are a little long.

.. list-table:: Runs of that ``signoff run signoff/channel.toml``
   :header-rows: 1

   * - Bench
     - Runs
     - Wall clock a run
   * - test
     - 9 corner runs and 10 mismatch samples
     - 14 to 27 min (mismatch samples the longest)
   * - record
     - 3
     - 47 to 51 min
   * - preamp_thd
     - 3
     - 33 to 38 min
   * - preamp_ac, preamp_noise, preamp_loop, preamp_powerup
     - 3 each, and 20 mismatch samples of preamp_ac
     - under 2 min
   * - int1_loop, int2_loop, bias_startup
     - 3, 3 and 9
     - about 1 min

The critical path is a record run (about 50 minutes) plus the queue of test
runs behind the first long runs. The earlier whole run of 7dc786c took 97
minutes.

Why the channel transients are slow
-----------------------------------

At gear and reltol 1e-4 a clock takes about 860 time points (the test run at
tt and vtest = 0.2 V of commit 7dc786c, alone with ngspice: 248684 points
in 290 us). The clock generator alone, in a small deck of its own, sets
about 440 points a clock at reltol 1e-3: its squaring inverters and drivers
switch in eight bursts a clock, each of about 20 to 60 points, and every
other block switches at the same instants. With the clock generator
replaced by ideal phase sources in a scratch deck the channel still takes
about 315 points a clock, so the rest of the modulator sets a floor close
to that. XSPICE cuts trtol from 7 to 1 once the A devices of prodtest are
present, which by itself doubles the points (8561 against 17875 in the
first 40 us of the test deck at reltol 1e-3, with and without one
adc_bridge).

Every looser solver setting that would halve the run time stopped some
channel run with "timestep too small" (``doc/failures/xspice_trtol.rst``
gives the table). The best candidate, abstol of 100 pA with trtol 7, passed
four 80 us starts but stopped record at ss_cold at 247 us in a whole run of
commit d0efbbe, so the decks stay at gear and reltol 1e-4 and the figures
need no comparison with a slower setting. The 45-minute bound is not met and
stands on ``signoff/pending`` (ci-time).
