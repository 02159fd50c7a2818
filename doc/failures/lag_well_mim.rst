Lag well with a third of its MIM
================================

Symptom
-------
Rule MIM.gR needs the core under 174,800 um2 of MIM, and the lag's 30 pF
(six Cin units, 20,000 um2) had to shrink to 10 pF, with three times the
lag resistance for the same pole. The first chains tried missed other rows
(``signoff sim signoff/channel.toml BENCH --corner tt,ss_cold,ff_hot`` on
scratch copies of the working tree on be7c054):

- 36 elements of 0.3 um / 30 um with 5 pF: wl sat 30 mV under ls at tt and
  out 30 mV above vcm before mismatch, against the 35 mV of preamp_offset.
- 9 elements of 0.15 um / 30 um with 10 pF: out 5.2 mV from vcm at tt and a
  worst 18.85 mV over 20 samples, noise no higher, but with the reservoir
  still on MIM the ss_cold power-up took 1119.6 ms against 1000, because
  the narrow elements are more resistive at ss_cold than the width scaling
  gives, and the ss_cold run on the MOS reservoir stopped
  (doc/failures/powerup_stop.rst).
- 18 elements of 0.3 um / 30 um with 10 pF: power-up 799 ms at ss_cold,
  but input noise at tt 3.8049 uVrms against 3.8046 before, and out
  11.4 mV from vcm at tt.

Cause
-----
The lag elements' gates draw tunnelling current to vpr. It flows through
the rest of the lag chain, so wl settles under ls by the chain's
resistance times the gate current of all its elements, which grows as the
square of the element count at a fixed width. The out offset follows that
drop through the lower eight chain elements' body. Narrow elements cut the
gate area but lose more current at ss_cold than their width, and the
power-up at ss_cold waits on the lag's time constant.

Fix
---
Twelve elements of 0.2 um / 30 um (72 um2 of gate) with 10 pF: out 6.7,
7.2 and -15.6 mV from vcm at tt, ss_cold and ff_hot, worst 20.25 mV over 20
samples at tt, input noise 3.8043, 3.1225 and 4.9738 uVrms (no corner
higher than before), f_low 13.5, 4.0 and 29.1 Hz, power-up 210, 903 and
90 ms with trtol 1. The runs are named in doc/preamp.rst.
