Whole channel has no operating point at full supply
===================================================

Symptom
-------
The first test deck stopped at t = 0 with "Transient op failed, timestep too
small" and NaN on every node.

Cause
-----
The preamp alone needs its nodeset to find its operating point (see
``preamp_operating_point.rst``). With the clocked modulator in the same
circuit Newton fails even from that start, and ngspice's transient fallback
then fails on the switched-capacitor nodes, which touch only capacitors and
gates. The modulator alone converges, and so does the whole channel from a
zero supply.

Fix
---
The two channel benches start in different ways.

- ``test`` ramps the supply and every bench level from 0 V over 1 us, so the
  operating point is the zero state. The 16-clock reset from prodtest then
  defines both integrators before the count. The preamp is not settled in
  this run, which test mode does not need.
- ``record`` starts at full supply from the settled state. Every preamp node
  starts at its level in the tt operating point (``benches/channel_ic.inc``,
  written by ``scripts/nodeset.tcl``), and the summing and common-mode
  feedback nodes of both integrators start at their settled levels, all by
  ``.ic``. The initial transient solution then converges by gmin stepping.

Since then
----------
The levels kept per corner are gone. Every preamp deck and record now start
from a settling transient of their own (``preamp_settled_start.rst``).
