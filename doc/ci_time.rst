CI run time
===========

A whole ``.ci/run`` is dominated by the three whole-channel transients:
test (19 runs of 290 us), record (3 runs of 563 us) and preamp_thd (3 runs
of 2.5 ms, 5 ms before the window change below). All the other benches together
take a few CPU minutes, and the 60 mismatch runs of preamp_ac for the
preamp_offset row about 20 more.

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

Since commit 9891806 a stopped run first runs again at ``xtrtol 5``, and only
a second stop sends it to the tight setting. In the whole CI run of e747fc1,
with clockgen's advance stages at 200 fF, 7 of the 22 channel runs stopped at
the fast setting and went straight to the tight one, about twice the CPU time
each (``doc/failures/channel_stops_advance.rst``).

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

Where a channel run spends its time
-----------------------------------
We took the test deck at tt and vtest = 0.2 V as the whole CI run of
f4f5e32 wrote it, changed only its option line, and ran its first 30 us.

=====================================  ===========  ============
Setting                                Time points  CPU seconds
=====================================  ===========  ============
gear, reltol 1e-4, xtrtol 7 (fast)     15270        129
the same with KLU                      15270        130
the same with tmax 100 ns              14554        126
the same with vntol 10 uV              15222        129
gear, reltol 1e-4, xtrtol 14           12314        113
gear, reltol 1e-4, xtrtol 20           11030        89
trap, reltol 1e-4, xtrtol 7            11370        105
trap, reltol 1e-4, xtrtol 14           8260         72
trap, reltol 2e-4, xtrtol 7            8305         69
gear, reltol 2e-4, xtrtol 7            stopped      at 3.0 us
=====================================  ===========  ============

At the fast setting each accepted point takes 5.35 Newton iterations, 28%
of the points tried are rejected, and an iteration costs about 1.5 ms.
``perf record`` over the first 8 us puts 78% of the run in the PSP model
(``eval_0`` of psp103.osdi and the libm calls that it makes), and ngspice's
own statistics put 7% in the matrix factorization. The points sit in
bursts of 20 to 47 a nanosecond at each digital edge (the clock inverters,
each delay-line squaring inverter, the phase buffers, the comparator's
latch), about 185 after the rising clock edge and 220 after the falling
one, out of 476 a clock.

The cheaper settings stop whole runs. Trap at reltol 1e-4 and ``xtrtol 14``
stopped all five whole test runs that we started (ss_cold at -0.2 V,
ff_hot at 0.2 V, and mismatch samples 1, 2 and 3 at tt) between 3.0 us and
114 us. Gear at ``xtrtol 20`` stopped two of the same five within 4 us, and
the other three were ended by hand. itl4 does not help either: the ngspice
source that we read raises the iteration limit of a time point to at least
100, and itl4 of 3, 4, 5 and 7 gave the same 14546 iterations up to the same
stop.

So the fast setting stays. The 19 test runs took 363 CPU minutes in the
whole run of 9b586e3 and 403 in that of 7a6f478 (below), which alone need
45 to 50 minutes of 8 cores, and each record run takes 38 to 41 minutes. A whole run within 45 minutes needs a channel
run about twice as cheap as now, which no setting that we tried gives
without stops.

Where a clock's time points go
------------------------------
We saved every node of the test deck at tt and vtest = 0.2 V (the deck of
the whole CI run of d3d62bc at the fast setting) over 10 to 12 us, and
took for each accepted point the node that moved most. The two clocks had
1025 points, about 512 a clock. They fall in bursts at sequential edges
after each clock edge. Each edge of clockgen's squaring inverters and phase
drivers (g1 with p1e and p1eb, g2 with p1 and p1b, g3 with p2 and p2b) costs
25 to 30 points. The comparator strobe, its latch and the DAC switching
cost about 70 after the falling edge, and the clock input inverters about
20 at each edge. The slow ramps of the delay lines cost a few points a
nanosecond. A clock needs at least seven of these sharp edges in sequence,
because p1e must fall ahead of p1 and p2 must follow p1 after a gap, so a tolerance
alone cannot bring a clock near 200 points.

The preamp is idle in the test deck, behind the open switches of testmux.
Replacing preamp_core by its bias cell and a 100 kOhm, 2 pF load on out
(a scratch copy, not a bench) took the first 20 us from 105 s to 78 s of
CPU, with the same 14,300 time points and 3.8 Newton iterations a point.
That is 26%, the preamp's share of the PSP devices (76 of 277), and it
would leave the test deck short of the whole channel that the plan asks
for, so the deck keeps the preamp.

clockgen with fewer edges in series
-----------------------------------
Two redesigns of clockgen tried to cut the sharp edges that follow each clock
edge in series. Both keep the cell's ports and take each complement beside its
phase rather than one stage after it.

- Attempt 1 (commit 64c2b44) has one input inverter and NOR outputs loaded by
  MIM, so that the NORs are the first delay stages. Each phase driver sits on
  a delay node next to a squaring inverter, which drives the complement.
  There are 38 transistors where the old cell has 50.
- Attempt 2 (commit 6d236a6) makes the gap with NAND outputs (series NMOS at
  L = 2 um on 290 fF) and the p1e advance with a single stage at L = 1.5 um on
  250 fF. This is three slow stages where the old cell has six, and 32
  transistors.

``make clockgen-speed`` builds the test deck at tt and vtest = 0 V, stops it at
20 us, and runs it at the fast setting once with the clockgen of ae3aec1 and
once with a second cell. The two ngspice runs are started together, and each
prints its user CPU seconds and ``Accepted timepoints``. Both runs below were
made at commit 3bcc99b, one after the other, with no other run of ours on the
machine (load average under 2):

==========================================  ============  ============
Run (``CLOCKGEN_NEW_COMMIT``), cell          CPU seconds   Time points
==========================================  ============  ============
64c2b44, cell of ae3aec1                     97.5          10259
64c2b44, attempt 1                           86.8          9884
6d236a6, cell of ae3aec1                     103.4         10259
6d236a6, attempt 2                           85.5          9044
==========================================  ============  ============

Attempt 1 saves 11% of the CPU time and attempt 2 saves 17%, where we had aimed
for a fifth. Earlier runs of each attempt, with its cell in the working tree,
gave 12% and 16%. The old cell's own time moves by 6% between the two runs,
so only the ratio within a run counts. cells/clockgen.spice keeps the
structure of ae3aec1, with 200 fF in place of 75 fF on its two advance stages
for the p1e advance (``doc/failures/clockgen_edges.rst``).

THD record
----------
preamp_thd now simulates 2.51 ms and ``scripts/thd.tcl`` drops the first
0.5 ms and analyses the next two periods, where it dropped 1 ms and analysed
four of 5.01 ms. The drift fit takes the settling that remains. We compared
the two windows on the same three runs (``signoff sim signoff/channel.toml
preamp_thd`` at 185bf47, 5.01 ms each):

==============================  ==========  ==========  ==========
Window                          tt          ss_cold     ff_hot
==============================  ==========  ==========  ==========
drop 1 ms, 4 periods (before)   -67.87 dB   -71.69 dB   -74.36 dB
drop 0.5 ms, 2 periods (now)    -67.80 dB   -71.63 dB   -74.21 dB
drop 1 ms, 2 periods            -67.63 dB   -71.40 dB   -74.32 dB
drop 0.25 ms, 2 periods         -67.80 dB   -71.56 dB   -74.21 dB
drop 0.5 ms, 4 periods          -67.85 dB   -71.66 dB   -74.31 dB
==============================  ==========  ==========  ==========

The new window reads within 0.15 dB of the old one at every corner. One
period alone reads -55 dB at ss_cold, because the fit's fourth-degree drift
then takes part of the tone. In the whole CI run of 7a6f478 the deck also
started from its own settled levels (``doc/failures/preamp_settled_start.rst``)
and read -67.98, -72.59 and -75.18 dB, within 1 dB of the table.

THD solver setting
------------------
With the lag well in the preamp (``doc/preamp.rst``), preamp_thd at
trapezoidal, reltol 1e-3 and trtol 14 stopped with "timestep too small" at
every corner, at clockgen's squaring inverter after the delay-line ramp
(``doc/failures/preamp_offset_routes.rst``). The deck now runs at gear,
reltol 1e-3 and trtol 7. Runs of the decks that signoff wrote, with only the
option line changed (CPU seconds from ``time``):

=======================================  ==========  ==========  ==========
Setting and cells                        tt          ss_cold     ff_hot
=======================================  ==========  ==========  ==========
trap, trtol 14, no lag (CI, 7a6f478)     -67.98 dB   -72.59 dB   -75.18 dB
gear, trtol 7, no lag (d3d62bc)          -67.11 dB
                                         2960 s
gear, trtol 7, lag                       -65.51 dB   -71.31 dB   -78.54 dB
                                         2752 s      2496 s      2824 s
gear, trtol 14, lag                      -65.60 dB   stopped     -78.17 dB
                                         2158 s      at 122 us   2281 s
=======================================  ==========  ==========  ==========

Gear at trtol 7 reads within 0.9 dB of the trapezoidal setting at tt on the
same cells, more than the 0.5 dB that we aim for, and every figure stays
at least 5.5 dB inside the row. It costs about 45 CPU minutes a run against
about 20, so the three runs add about 75 CPU minutes to a whole CI run.

THD on bench phases
-------------------
preamp_thd now drives integ1's input branch from six bench phases (0.5 ns
edges through 200 Ohm), timed from ``signoff sim sweeps/clockgen_timing.toml
clockgen_timing --corner tt``, in place of the transistor clockgen
(design-review R21). Both decks were run once at each corner outside CI, on
the cells of be7c054 (the cells of 61e64d2 and the lock), with ``signoff sim
signoff/channel.toml preamp_thd --corner CORNER --samples 0 -j 1`` on the
deck of be7c054 (clockgen) and of b9b04e7 (bench phases), at the deck's
gear setting (reltol 1e-3, trtol 7). CPU minutes are user time from
``/usr/bin/time``; the six runs ran at once, on 8 cores with one to three
short runs beside them, so each took longer than it would alone:

==================================  ==========  ==========  ==========
Deck                                tt          ss_cold     ff_hot
==================================  ==========  ==========  ==========
clockgen in the deck (be7c054)      -65.51 dB   -71.31 dB   -78.54 dB
                                    50.2 min    44.6 min    51.8 min
bench phases (b9b04e7)              -65.76 dB   -71.60 dB   -81.14 dB
                                    21.2 min    20.2 min    21.9 min
==================================  ==========  ==========  ==========

The bench phases cut a run to about 42% of its CPU time. tt and ss_cold
read within 0.3 dB of the deck with clockgen. ff_hot reads 2.6 dB lower.
Its bench phases keep the tt timing where clockgen's move with the corner;
no run with ff_hot timing was made to show that this is the cause. Every
figure stays over 5 dB inside the row. clockgen stays in record and test,
whose rows judge the channel with it; its timing at each corner has no row
yet (design-review R24).

Solver setting on bench phases
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With clockgen out of the deck, trapezoidal steps at trtol 14 no longer
stop. Both settings were run once at each corner on the cells of 95f3079
with the bench-phase deck, ``signoff sim signoff/channel.toml preamp_thd
--corner CORNER`` under ``/usr/bin/time``, three runs at a time:

==================================  ==========  ==========  ==========
Setting                             tt          ss_cold     ff_hot
==================================  ==========  ==========  ==========
gear, reltol 1e-3, trtol 7          -67.27 dB   -69.74 dB   -62.86 dB
                                    23.4 min    21.2 min    24.1 min
trapezoidal, reltol 1e-3, trtol 14  -68.27 dB   -69.98 dB   -63.31 dB
                                    20.6 min    20.0 min    20.6 min
==================================  ==========  ==========  ==========

The trapezoidal run reads tt 1.0 dB lower than gear, more than the 0.5 dB
that a cheaper setting may move a figure, and saves about a tenth of the
time, so the deck stays at gear.

Latest whole run
----------------

``.ci/run`` on a clean clone of eed3a6b with ``../shared`` beside it, on 8
cores and an otherwise idle machine, took 108.5 minutes (6511 s, 06:19 to
08:08), exit 0. make test passed 191 of 191 and was done 59 s in.
``signoff run signoff/channel.toml`` took 6504 s (spec 6375 s, then both
faults in 128 s) and ended SIGNOFF OPEN with 21 of 27 rows met and both
faults caught, with the figures of the run of d28b71f; ``signoff run
signoff/preamp_core.toml`` took 35 s and ended SIGNOFF PASS. The same seven
channel runs stopped at the fast setting as in the two runs below and
reached their end at ``xtrtol 5``. The minutes are wall clock of one
ngspice thread each, from the first and last file written in each run's
folder, and add up to 793 minutes.

.. list-table:: Runs of that ``signoff run signoff/channel.toml``
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes a run
     - Sum (min)
     - From, to (min into the CI run)
   * - test
     - 9 corner runs and 10 mismatch samples
     - at the fast setting 27.6 to 31.0 for the corner runs, model stage
       included, and 20.5 to 23.8 for the samples; the three ff_hot runs,
       ss_cold at vtest -0.2 and 0 and mismatch sample 2 at vtest -0.2 ran
       again at ``xtrtol 5``, 23.4 to 53.2 in all
     - 517.0
     - 4.8, 106.4
   * - record
     - 3
     - 54.3 at tt, 52.0 at ff_hot; ss_cold ran again at ``xtrtol 5``,
       76.1 in all
     - 182.4
     - 0.6, 76.7
   * - preamp_thd
     - 3
     - 22.3 to 24.1
     - 68.9
     - 0.2, 24.5
   * - model
     - 3
     - 1.8 to 2.0
     - 5.6
     - 86.9, 90.6
   * - preamp_ac
     - 3 corner runs and 20 mismatch samples at tt
     - 0.2 to 0.6
     - 6.1
     - 0.2, 94.0
   * - bias_startup, int1_loop
     - 9 and 3
     - 0.1 to 1.4
     - 4.1 and 4.0
     - 0.8, 5.8
   * - preamp_powerup, preamp_noise, preamp_loop, int2_loop
     - 3 each
     - 0.1 to 1.1
     - 2.0, 1.1, 0.9, 0.8
     - under 3.2, powerup 90.3 to 92.0

The test corner runs, which ran first, took longer than the samples after
them: those that did not stop took 27.6 to 31.0 minutes and the samples
20.5 to 23.8, against 17.0 to 19.5 for both in the run of d28b71f. The
cause of the slower threads was not measured. The run is 28.5 minutes over
the 80 that we keep a run within and inside the 120-minute limit.

Run of 152d0ae
--------------

``.ci/run`` on a clean clone of 152d0ae with ``../shared`` beside it, on 8
cores and an otherwise idle machine, took 102.7 minutes (6161 s, 04:25 to
06:07), exit 0. It is the first run with make test beside the sign-off
runs; make test passed 191 of 191 and was done 67 s in. ``signoff run
signoff/channel.toml`` took 6154 s (spec 6025 s, then both faults in
127 s) and ended SIGNOFF OPEN with 21 of 27 rows met and both faults
caught, with the figures of the run of d28b71f below; ``signoff run
signoff/preamp_core.toml`` took 45 s and ended SIGNOFF PASS. The same seven
channel runs stopped at the fast setting at the same times as in the run
of d28b71f and reached their end at ``xtrtol 5``. Each run is one ngspice
thread. The minutes below are wall clock, from the first and last file
written in each run's folder, and add up to 743 minutes.

.. list-table:: Runs of that ``signoff run signoff/channel.toml``
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes a run
     - Sum (min)
     - From, to (min into the CI run)
   * - test
     - 9 corner runs and 10 mismatch samples
     - 22.3 to 24.6 at the fast setting, model stage included; the three
       ff_hot runs, ss_cold at vtest -0.2 and 0 and mismatch sample 2 at
       vtest -0.2 ran again at ``xtrtol 5``, 26.3 to 46.0 in all
     - 495.2
     - 4.9, 100.6
   * - record
     - 3
     - 43.4 at tt, 44.8 at ff_hot; ss_cold stopped at 263 us and ran again
       at ``xtrtol 5``, 68.4 in all
     - 156.6
     - 0.8, 69.2
   * - preamp_thd
     - 3
     - 20.4 to 22.8
     - 65.1
     - 0.2, 23.2
   * - model
     - 3
     - 2.0 to 2.2
     - 6.4
     - 79.2, 83.7
   * - preamp_ac
     - 3 corner runs and 20 mismatch samples at tt
     - 0.2 to 0.6
     - 6.6
     - 0.2, 87.3
   * - bias_startup, int1_loop
     - 9 and 3
     - 0.1 to 1.4
     - 4.1 each
     - 0.8, 6.0
   * - preamp_powerup, preamp_noise, preamp_loop, int2_loop
     - 3 each
     - 0.2 to 0.9
     - 2.0, 1.3, 1.0, 0.8
     - under 3.5, powerup 83.4 to 85.0

Every run took about a quarter to a third longer than the same run in the
run of d28b71f (the test runs that did not stop took 22.3 to 24.6 minutes
against 17.0 to 19.5, and every test run started after make test had
ended), with the same runs, the same stops and eight ngspice threads on
eight cores in both. The cause of the slower threads was not measured. The
run is 22.7 minutes over the 80 that we keep a run within and inside the
120-minute limit.

Run of d28b71f
--------------

``.ci/run`` on a clean clone of d28b71f with ``../shared`` beside it, on 8
cores and an otherwise idle machine, took 80.6 minutes (4837 s, 15:00 to
16:21), exit 0. That is 37 s over the 80 minutes that we keep a run
within, and the lost time is in the stopped runs below. make test passed
191 of 191; ``signoff run signoff/channel.toml`` took 4777 s (spec 4660 s,
then both faults in 117 s) and ended SIGNOFF OPEN with 21 of 27 rows met
and both faults caught; ``signoff run signoff/preamp_core.toml`` took 23 s
and ended SIGNOFF PASS. The runs add up to 569 CPU minutes. The times are
from the first and last file written in each run's folder.

.. list-table:: Runs of that ``signoff run signoff/channel.toml``
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes a run
     - Sum (min)
     - From, to (min into the CI run)
   * - test
     - 9 corner runs and 10 mismatch samples
     - 17.0 to 19.5 at the fast setting, with 68 to 78 s of model stage in
       the corner runs; the three ff_hot runs (stopped at 2.0 us), ss_cold at
       vtest -0.2 (256 us) and 0 (68 us) and mismatch sample 2 at vtest -0.2
       (0.4 us) ran again at ``xtrtol 5``, 19.1 to 34.5 in all
     - 376.6
     - 4.2, 78.3
   * - record
     - 3
     - 34 at tt and ff_hot; ss_cold stopped at 263 us and ran again at
       ``xtrtol 5``, 51 in all
     - 119.3
     - 1.0, 52.0
   * - preamp_thd
     - 3
     - 16.9 to 18.6
     - 53.4
     - 0.7, 19.3
   * - model
     - 3
     - 1.7 to 1.9
     - 5.3
     - 61.3, 64.9
   * - preamp_ac
     - 3 corner runs and 20 mismatch samples at tt
     - 0.1 to 0.3
     - 4.9
     - 0.7, 67.8
   * - bias_startup
     - 9
     - 0.1 to 1.0
     - 3.3
     - 2.8, 5.0
   * - int1_loop
     - 3
     - 1.0 to 1.1, with the held start's transient
     - 3.1
     - 1.0, 3.1
   * - preamp_powerup
     - 3
     - 0.3 to 0.8
     - 1.7
     - 64.6, 65.9
   * - int2_loop, preamp_loop, preamp_noise
     - 3 each
     - 0.1 to 0.3
     - 0.6 each
     - under 3.1

The critical path is the last wave of test mismatch samples, which started
51 to 60 minutes in, and the two faults after them. The seven stopped runs
cost about 50 CPU minutes more than they would have at the fast setting,
and the model adds 11 minutes in the test runs, 5 in its own bench and
about 5 in its fault.

Run of 9d43966
--------------

``.ci/run`` on a clean clone of 9d43966 (the cells, layout and benches of
204ee0a, docs after it) took 73.8 minutes (4425 s), exit 0, with make test
at 112 of 112, 17 of 25 rows met and the planted fault caught. Its runs
added up to 536 CPU minutes: test 356.9 (one run repeated at the tight
setting, 29.2 in all), record 109.6, preamp_thd 55.3.

Run of 204ee0a
--------------

``.ci/run`` on a clean clone of commit 204ee0a (the first with the drawn
core in every channel run, on its merged extracted netlist) with
``../shared`` beside it, on 8 cores and an otherwise idle machine, took
73 minutes of wall clock (4365 s, 09:00 to 10:13), exit 0. ``make test``
passed 112 of 112, ``make layout extract`` took about 15 s, ``signoff run
signoff/channel.toml`` took 4326 s and ended ``SIGNOFF OPEN`` with 17 of
25 rows met and the planted fault caught, and ``signoff run
signoff/preamp_core.toml`` took 24 s and ended ``SIGNOFF PASS`` with its
layout fault caught. Each run is one ngspice thread, so its wall clock is
its CPU time; the times below are from the first and last file written in
each run's folder.

.. list-table:: Runs of that ``signoff run signoff/channel.toml``
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes a run
     - Sum (min)
     - From, to (min into the CI run)
   * - test
     - 9 corner runs and 10 mismatch samples
     - 16.4 to 18.1 at the fast setting; ss_cold at vtest 0 stopped at
       5.9 us ("timestep too small") and ran again at the header's
       setting, 27.7 in all
     - 342.8
     - 4.3, 71.7
   * - record
     - 3
     - 35.2 to 36.3, all at the fast setting
     - 107.5
     - 0.7, 37.0
   * - preamp_thd
     - 3
     - 18.0 to 19.9 (bench phases, gear, 2.51 ms each)
     - 56.9
     - 0.3, 20.3
   * - preamp_ac
     - 3 corner runs and 20 mismatch samples at tt
     - 0.1 to 0.4, with the settling transient
     - 4.9
     - 0.3, 58.5
   * - bias_startup
     - 9
     - 0.1 to 1.3
     - 4.1
     - 2.7, 5.3
   * - int1_loop
     - 3
     - 0.8 to 1.3
     - 3.3
     - 0.7, 2.7
   * - preamp_powerup
     - 3
     - 0.3 to 0.7
     - 1.5
     - 54.5, 56.1
   * - int2_loop, preamp_loop, preamp_noise
     - 3 each
     - under 0.4
     - 1.9
     - 0.3, 2.8
   * - planted fault (preamp_ac at three corners)
     - 3
     - under 0.5
     - 1.0
     - 71.9, 72.4

The runs add up to 523 CPU minutes, so 8 cores cannot finish in less than
66. The critical path is the test bench again. Its 19 runs go out in waves
beside record and preamp_thd, the last of them started about 54 minutes in
and ended at 71 to 72, and the one repeat at ss_cold added 10 minutes to
its slot. The schematic run of 5a0012f (476 CPU minutes, 66 minutes) had
test runs of 14.6 to 17.6 minutes, record runs of 33.0 to 35.4 and
preamp_thd runs of 17.1 to 19.1, against 16.4 to 18.1, 35.2 to 36.3 and
18.0 to 19.9 here. Before the Cin dummies were tied to vss, the merged
netlist carried 384 floating nets, and a test run on it took 23 minutes
on a lightly loaded machine against 19 for the schematic's deck run beside
it; a whole run on that netlist was estimated at about 85 minutes and was
not made.

The runs before: 5a0012f took 66 minutes (476 CPU minutes, schematic
cells), 1b9d161 79 minutes (558 CPU minutes, the same cells), 4f43c3d 95
minutes (694 CPU minutes, preamp_thd with clockgen at gear), 7a6f478 83
minutes (593 CPU minutes, preamp_thd at trapezoidal), 9b586e3 90 minutes,
f4f5e32 85 minutes, and e883b97 at the tight setting throughout 113
minutes. The landing of d3d62bc passed CI in 4251 s.

A whole run is inside the 90-minute bound but over the 30 minutes that CI
aims at, and ci-time stays on ``signoff/pending``. The test runs set most of
it: at 16 to 18 minutes each, the 19 of them alone need 43 minutes of 8
cores, and no setting that we tried makes a channel run cheaper without
stopping it (see above).
