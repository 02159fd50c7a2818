Power-up stopped at ss_cold with the smaller lag capacitor
==========================================================

Symptom
-------
With the lag well's capacitor cut from 30 pF to 10 pF (so that the core's
MIM fits rule MIM.gR), ``signoff sim signoff/channel.toml preamp_powerup
--corner ss_cold`` stopped at 51 us, 41 us after the supply ramp, with
"Timestep too small ... trouble with node vdd". It stopped so for each lag
chain tried with 10 pF: 9 x 0.15 um / 30 um, 18 x 0.3 um / 30 um and
12 x 0.2 um / 30 um (scratch trees of the working copy on be7c054). The
same cells with the 30 pF lag, and tt and ff_hot with 10 pF, ran to the end.

Cause
-----
A numerical stop, not a circuit event. The deck that signoff wrote for
18 x 0.3 um, rerun in ngspice with a 0.1 us step limit over its first 60 us,
ran through 51 us with every node smooth (vpr falling at about 5 mV/us
towards its ss_cold level, wl and ls rising, vdd at 1.0796 V). On the
deck's own stepping the step control lands on a point where Newton does not
converge. Stopping the same deck at 200 us with one option changed:

====================================  ==========================
Option added to the deck              Result
====================================  ==========================
none (gear, reltol 1e-4, trtol 7)     stop at 50.9 us
chgtol 1e-16                          stop at 50.1 us
method trap                           stop at 53.4 us
rshunt 1e14                           stop at 50.8 us
abstol 1e-14, vntol 1e-7              stop at 62.6 us
trtol 1                               reached 200 us
====================================  ==========================

Fix
---
``benches/preamp_powerup.sp`` sets ``trtol=1``, a tighter truncation-error
margin, which only adds time points. With it the runs at tt, ss_cold and
ff_hot ran to the end for the 12 x 0.2 um chain chosen: start_ms 210, 903
and 90 (``signoff sim signoff/channel.toml preamp_powerup --corner
tt,ss_cold,ff_hot`` on a scratch copy of the working tree that became the
cells of the commit that adds this note).
