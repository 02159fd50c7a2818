CI run time
===========

One test run was timed at ss_cold on the channel as it stands, alone on the
machine apart from two other ngspice jobs: ``signoff sim
signoff/channel.toml test --corner ss_cold --samples 0 --at vtest=0.2``
took 14 min 55 s of wall clock for 290 us of simulated time (136658 time
points, one thread). At tt the same run took 15 to 16 min. Device evaluation
takes 88% of a run (261 PSP transistors, about 500 time points a clock),
which is why the bench needs about four times the plan's estimate.

.. list-table:: Runs of one whole ``signoff run signoff/channel.toml``
   :header-rows: 1

   * - Bench
     - Runs
     - Wall clock a run
   * - test
     - 9 corner runs and 10 mismatch samples
     - 15 to 18 min
   * - record
     - 3
     - about 33 min
   * - preamp_thd
     - 3
     - about 22 min at tt
   * - preamp_ac, preamp_noise, preamp_loop, preamp_powerup
     - 3 each
     - under 1 min
   * - int1_loop, int2_loop, bias_startup
     - 3, 3 and 9
     - about 1 min

The whole CI run of commit cc8e9d8 (``.ci/run`` on a clean clone, 8 cores)
took 71 min 14 s of wall clock, of which ``signoff run`` took 4271 s and
445 CPU minutes, against the 30 minutes that CI aims at. The test rows alone
need 19 runs. Since then the channel decks no longer set ``xtrtol``
(``doc/failures/xspice_trtol.rst``), which makes a test run about 24 minutes,
so the next whole run is expected to take about 100 minutes. The faults
check (one planted fault on ``preamp_ac``) took 1 s of its own because it
reuses the clean results of the same run.
