Preamp operating point from levels kept per corner
==================================================

Symptom
-------
The .ac and .noise preamp decks reached their operating point only from
nodesets that ``scripts/nodeset.tcl`` held for tt, ss_cold and ff_hot. A
mismatch sample moves the chain nodes, and the same circuit started from
another point (a 0 V source added in series with an OTA input) converged
to out levels 25 to 45 mV away at ss_cold and ff_hot, or fell back to
ngspice's 10 us transient operating point.

Cause
-----
The chains carry about 0.1 nA, so ngspice's current tolerance of 1 pA is
1% of it, and the gain of about 80 from the chains to out
(doc/failures/preamp_offset.rst) turns a small error at the chain nodes into
tens of mV at out. Gmin and source stepping both fail, and nodesets on the
preamp_core nets alone, without those inside xbias and xota, do not converge
either. A transient op by ngspice's ``optran`` failed with "timestep too
small" for steps of 0.1 and 1 ms and took 4.5 minutes a run at 10 us.
An ``op`` after a transient starts from scratch, not from the transient's
last point.

Fix
---
``benches/preamp_nodeset.inc`` (``tclsh scripts/nodeset.tcl xdut out``) now
holds no levels. Its own ``.control`` block runs before the deck's: the
sources ramp from zero in 100 us, a 1 s transient settles the chains, each
node's last level is passed to a ``.nodeset`` parameter with
``alterparam``, and ``reset`` brings the circuit back for the deck's ``op``,
which then converges directly. signoff keeps a sample's mismatch across
``reset``. The decks keep a dc value beside each ramp for the ``op``, and
vcm has 100 nF to ground, because the ramp stopped with "timestep too
small" at vcm on ss_cold and on one tt sample without it.

From ``signoff sim signoff/channel.toml preamp_ac preamp_noise preamp_loop
--corner tt,ss_cold,ff_hot --samples 0 -j 2`` at bd120ff, against the same
run with the per-corner nodesets at 7dc786c:

==============  ===============  ===============  ===============
Figure          tt               ss_cold          ff_hot
==============  ===============  ===============  ===============
gain_db         45.993 (45.993)  45.874 (45.874)  45.837 (45.837)
f_high_khz      13.987 (13.987)  11.029 (11.029)  18.053 (18.053)
f_low_hz        16.751 (16.746)  4.854 (4.855)    33.610 (33.614)
vn_uvrms        3.804 (3.804)    3.123 (3.124)    4.972 (4.972)
pm_deg          95.49 (95.49)    94.87 (94.87)    97.77 (97.77)
out - vcm (mV)  1.5 (1.1)        6.5 (6.4)        -23.5 (-22.9)
==============  ===============  ===============  ===============

The bracketed figures are the old start. out moves by up to 0.6 mV between
starts, the tolerance of the ``op`` itself. All 20 mismatch samples of
preamp_ac at tt reach their operating point this way.

The settled start still names the nets, inside xbias and xota too, so the
extracted core needs those nets labelled or a new list. The clocked decks
(preamp_thd, record, test) still start from ``benches/preamp_ic.inc`` and
``benches/channel_ic.inc``, whose levels are kept per corner.

Taken out again
---------------
In the whole CI run of e883b97 the planted fault (three feedback capacitor
units left out) ran preamp_ac at ss_cold with this start, and its settling
transient stopped with "timestep too small" at vcm at 41 us, so the fault
was not caught and the run failed. The preamp decks and
``scripts/nodeset.tcl`` are back at the levels kept per corner, and the row
preamp_offset, which needs every sample to reach its operating point, was
taken out with them. Both stand on ``signoff/pending``.

Start by a runner of its own
----------------------------
The preamp decks (``preamp_ac``, ``preamp_noise``, ``preamp_loop`` and
``preamp_thd``) and ``record`` now run as command benches.
``scripts/preamp_start.tcl`` and ``scripts/channel_tran.tcl`` first run a
settling transient of their own, in a separate ngspice run: the circuit of
``preamp_ac`` (or of the deck itself) with its sources ramped from zero in
100 us, for 1 s. Every node voltage of its last point, except the devices'
internal nodes, becomes a ``.nodeset`` of the deck's ``.op``, or an ``.ic``
of the clocked decks, for the nets under ``xdut.`` renamed to the deck's
instance. The names come from the netlist that the run was given, so the
start follows any mismatch sample and any extracted core, and no level is
kept per corner. ``benches/preamp_nodeset.inc``, ``preamp_ic.inc``,
``channel_ic.inc`` and ``scripts/nodeset.tcl`` are gone.

The first cut of the runner stopped on 13 of 20 mismatch samples of
``preamp_ac`` at ss_cold and on the planted fault at ss_cold, always with
"timestep too small" and "trouble with node vcm" (or vdd). A stop came
after the step had grown to 30 us while the chains waited, when a
middle chain node (invc16, nonc16) moved from 0.14 V to 0.26 V within one step.
Other first steps and smaller largest steps moved the stop by less than a
microsecond. The settling deck now carries a source that feeds nothing and
has a corner every twentieth of the time so far (at least 1 us apart).
ngspice cuts the step at each corner, so no step grows past about a
twentieth of the time elapsed. A stopped settling run is still repeated
with other first and largest steps, up to four times.

With the step grid, from ``signoff sim signoff/channel.toml preamp_ac
--samples 20`` with the runner of 97d1874:

=============================  ==========  ==========  ==========
Runs                           tt          ss_cold     ff_hot
=============================  ==========  ==========  ==========
nominal and 20 samples         21          21          21
settled at the first attempt   21          21          21
.op reached                    21          21          21
figures printed                20          20          18
=============================  ==========  ==========  ==========

The runs without figures reached their operating point, with out 65.1 mV
(tt sample 13), 74.6 mV (ss_cold sample 13) and 54.5 to 57.5 mV (ff_hot
samples 7, 10 and 19) from vcm, beyond the deck's own 50 mV check. That
is the offset of ``preamp_offset.rst``, not a failed start. The planted
fault gave figures at all three corners (gain 51.86, 51.67 and 51.50 dB).
Gain, f_high, noise and phase margin at the nominal corners match the
per-corner start to the last printed digit. f_low moves by at most 0.2%
(4.857 Hz against 4.849 Hz at ss_cold), because the chains' operating point
is only defined to the ``.op``'s tolerance. The four
crossing corners at which ``preamp_ac`` and ``preamp_loop`` printed no
figure before (``doc/crossings.rst``) now give figures that meet every row.

In the whole CI run of 7a6f478 all 38 settling transients (the preamp decks,
the 20 samples of preamp_offset, record and the planted fault's preamp_ac)
ran through at the first attempt.
