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

Attempted fix
-------------
We set abstol to 100 pA and gave trtol back its usual 7 in ``test.sp`` and
``record.sp``, the last row of the table. In a whole ``signoff run
signoff/channel.toml`` on that commit (d0efbbe) record at ss_cold stopped
with "timestep too small ... cause unrecorded" at 247 us, so that setting is
not safe either. A raised abstol makes the stops rarer but does not remove
them.

Status
------
``test.sp`` and ``record.sp`` are back at gear and reltol 1e-4 with XSPICE's
trtol of 1, the setting with which every run of the last whole CI run
passed. A test run takes about 24 minutes on an idle core (the test run at tt
and vtest = 0.2 V of this setting took 857 time points a clock and read
192 ones, density_err 0). Each run is deterministic for a given circuit and
setting, but any change of a cell can move a stop to where a run now
passes, so every circuit change needs a whole run. The cause inside ngspice
and the PSP model has not been found. CI time stays listed on
``signoff/pending``.
