Preamp operating point not found by ngspice
===========================================

Symptom
-------
With the bias-tracked chains in place, ``op`` failed in every preamp bench:
gmin and source stepping failed, and the transient fallback (10 us) left the
inputs about 0.2 V low because Cin charges through the chains in tens of
milliseconds. A 0.5 s settling transient of the same deck reached
out = 0.602 V, so the circuit itself was right. Once tt converged, ss_cold
and ff_hot still fell back (out at 0.37 V and 0.33 V), and ``preamp_thd``
failed from the nodeset altogether with the clocked load in place.

Cause
-----
Newton's method finds the chain operating point only from a start within a
few mV of every one of the 46 chain nodes, where each element's conductance
is exponential in its terminal voltages. At ss_cold it also needs more than
a thousand iterations. Separately, the rhigh resistors of the divider carry
almost no current, so their internal nodes gave pivots under ngspice's
default threshold ("singular matrix: check node ...xrtop4.nr1#i1"). With
ideal resistors in their place and an exact nodeset the operating point
converged.

Fix
---
``scripts/nodeset.tcl`` holds the levels of every preamp node from an
``op`` of ``preamp_ac`` at tt, ss_cold and ff_hot, and writes them as a
nodeset (``benches/preamp_nodeset.inc``)
or as initial conditions (``benches/preamp_ic.inc``,
``benches/channel_ic.inc``). Each level is an expression that picks the
corner's column by the supply, so a run at another supply starts from the
nearest column. The nodeset comes with
``.option pivtol=1e-20 pivrel=1e-8 itl1=20000 gminsteps=100``. The .ac and
.noise benches use the nodeset, and ``preamp_thd`` and ``record``, which
carry clocked loads, start from the initial conditions. Each preamp bench
still checks that out is within 50 mV of 0.6 V after ``op`` and prints no
figure otherwise, so a fallback operating point cannot pass. The levels must
be taken again whenever the chains, the pair or the bias change.

Since then
----------
The levels kept per corner are gone. Every preamp deck and record now start
from a settling transient of their own (``preamp_settled_start.rst``).
