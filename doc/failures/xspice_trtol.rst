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
Once a step fails to converge at a clock edge, ngspice cuts it by 8 and
tries again. Without XSPICE the log names the node that did not converge,
and it is always the first node in the list (vdd, or clk when vdd is an
ideal source), so the failure is not at one device. With abstol at its
default of 1 pA every further cut fails as well, down to 2.5e-20 s. Our
reading is that at such steps the capacitor currents carry more rounding
noise than 1 pA, so a cut can never recover, and a looser step control only
makes the first failed step more likely.

Fix
---
``test.sp`` and ``record.sp`` set abstol to 100 pA and give trtol back its
usual 7. In the table that setting stopped none of the four runs, and a
clock now takes about 475 time points instead of 884. The chains of the
preamp carry 0.1 to 0.8 nA, but their nodes are held by the 120 pF input
capacitors, so 100 pA of current tolerance for a few nanoseconds moves them
by far less than a microvolt. ``doc/ci_time.rst`` compares the figures with
those of the tighter setting and gives the run times.
