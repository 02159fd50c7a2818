Channel runs stopped by "timestep too small"
============================================

Symptom
-------
In the first whole CI run, 3 of the 30 channel runs stopped with "Timestep
too small ... cause unrecorded": test at ss_cold and vtest = 0.2 V at
10.8 us, the second mismatch sample of test at vtest = -0.2 V at 0.39 us
(during the supply ramp), and record at ss_cold at 377 us. The decks then
set ``xtrtol=7`` to undo the trtol of 1 that XSPICE imposes on the whole
circuit once A devices are present. Without ``xtrtol`` the runs passed, but
a test run took about 24 minutes and the whole CI run 97 minutes.

Every looser setting we tried stops the same way sooner or later. We took the
test deck as ``signoff sim`` writes it at commit 7dc786c, changed only the
solver setting, and ran its first 80 us in ngspice from four starts (tt at vtest = 0.2 V,
ss_cold at 0.2 V, ff_hot at -0.2 V, and mismatch sample 2 at tt, -0.2 V):

=============================================  ==================  ==============
Solver setting of the deck                     Runs stopped        Points a clock
=============================================  ==================  ==============
gear, reltol 1e-4 (trtol 1)                    0 of 1 (40 us)      884
gear, reltol 1e-4, xtrtol 7                    2 of 2 that ended   about 480
gear, reltol 1e-3 (trtol 1)                    1 of 4              about 430
gear, reltol 1e-3, chgtol 1e-13                4 of 4 (60 us)      about 250
the same with 1 uF on vdd                      3 of 4 (60 us)      about 250
trap, reltol 1e-3                              2 of 4              about 310
gear, reltol 5e-4                              0 of 4              520
gear, reltol 1e-3, abstol 1e-10                0 of 4              425
gear, reltol 1e-3, abstol 1e-10, xtrtol 2      3 of 4              about 330
gear, reltol 1e-3, abstol 1e-9, chgtol 3e-14   0 of 4              340
gear, reltol 1e-4, xtrtol 7, abstol 1e-10      0 of 4              475
=============================================  ==================  ==============

The setting of the first row is the one every run of the last whole CI run
passed with. Two runs of the second row were ended before 80 us.

The runs with ``xtrtol 7`` at reltol 1e-4 stopped at 0.39 us and 10.8 us, the
same points as in that CI run, so the failures are deterministic for a given
circuit and setting. A small deck of clockgen and comparator alone, driven by
sines at four frequencies, stops in the same way within 30 us at reltol 1e-3
and chgtol 1e-13, at the edge that follows the clock's fall (g2 and cmp
switching). No other option that we tried (gmin, itl4 up to 200, rshunt,
cshunt, pivtol, vntol, 0.001 ohm or no supply resistor, 2 fF wire loads
inside the comparator) stopped it.

Cause
-----
The stop is a NaN. We reran the test deck of commit c11ec76 at ss_cold and
vtest = 0.2 V with ``xtrtol 7``, which stops at 10.79 us within a minute. With ``set ngdebug``
ngspice reports "non-convergence, node clk is nan" on every retry after the
first failed step, so the whole solution is NaN from then on. Under gdb, with
floating-point traps enabled for invalid operations, the first NaN comes from
the PSP model itself (``eval_0`` of psp103.osdi calling ``log(-1.2249)``),
evaluated for the PMOS xsp2 of testmux in the Newton iteration of the step
that fails. In the ngspice source that we read, a failed step is retried
from the last Newton iterate rather than from the last accepted point, and
the OSDI devices evaluate at that iterate, so once it holds a NaN every
further cut fails down to 2.5e-20 s.
That is why the failures are deterministic, why the log names the first node
in the list, and why no tolerance fixes them. In the runs that we read, the
step before each stop was 0.5 to 1 ns long and led into a fast edge: the
comparator's regeneration after a slow evaluation (the 10.79 us stop), and
the clock generator's squaring inverter g2 after the slow delay-line ramp
(record at ss_cold, 23.5 us). The tight setting keeps the steps near those
edges short enough.

Every loose setting that we ran on the whole decks of commit c11ec76 stopped
most runs. Gear at
reltol 2e-3 with ``xtrtol 7`` and chgtol 1e-16 stopped all 6 test and record
runs that ended (one more was ended by hand), and gear at reltol 1e-3 with
abstol 1 nA and chgtol 3e-14 stopped all 4, each between 23 us and 250 us.
An earlier attempt, abstol 100 pA with trtol 7 at reltol 1e-4, passed four
80 us starts but stopped record at ss_cold at 247 us in the whole run of
commit d0efbbe.

Fix
---
``test`` and ``record`` run through ``scripts/channel_tran.tcl`` as command
benches. The deck runs at gear, reltol 1e-4 with ``xtrtol 7``, which takes
about half the time points and two thirds of the time of the tight setting
(the side-by-side run in ``doc/ci_time.rst``).
If ngspice stops that run, the same deck runs again at the header's setting,
gear at reltol 1e-4 with XSPICE's trtol of 1, with which every run of the
last two whole CI runs passed, and that run makes the figures. The output of
each run names the setting that made its figures, and both logs stay in the
run's folder. ``doc/ci_time.rst`` compares the figures of the two settings.
In the whole CI run of commit 9b586e3 two of the 19 test runs stopped at the
fast setting (ss_cold at vtest = -0.2 V at 9.0 us, and mismatch sample 2 at
-0.2 V at 0.39 us, the stop met before) and repeated at the tight one; no
record run stopped.

The first cut of the script resolved ``$ROOT`` only in the deck's own lines,
so d_cosim was handed ``$ROOT/build/rtl/prodtest`` from
``benches/prodtest_cosim.inc``. It only warns about that ("Unable to open
input file", "mismatched XSPICE/co-simulator input counts") and runs on with
the logic idle, and the test run then failed in ``scripts/density.tcl``
because the frame never rose. The script now reads the files that a deck
includes from ``$ROOT`` in place, and fails on either warning.
