Output offset over 35 mV at ff_hot
==================================

Symptom
-------
On the cells of commit 3fdc1a8 (Cres one 2.5 pF MIM unit, lag of twelve
0.2 um / 30 um elements on 10 pF), ``signoff sim signoff/channel.toml
preamp_ac --corner tt,ss_cold,ff_hot --samples 20`` gave a worst
\|out - vcm\| of 17.84, 19.03 and 36.31 mV. The row preamp_offset runs at tt
and was met there, but the 36.31 mV at ff_hot is over its 35 mV. The
nominal circuit sat at 6.61, 6.08 and -15.39 mV.

Cause
-----
The lag well wl sat 14.6 mV over ls at ff_hot. An ``op`` of the preamp_ac
deck at ff_hot with node voltages printed (the deck that signoff wrote, run
in ngspice with only its control block changed) gave these figures for
variants of the cell, ls - wl and out - vcm:

==============================================  ===========  ===========
Variant at ff_hot                               ls - wl      out - vcm
==============================================  ===========  ===========
cells of 3fdc1a8                                -14.59 mV    -15.39 mV
lag chain shorted by 1 MOhm (diagnosis only)    0.00 mV      -1.92 mV
lower eight elements' bodies on x               +7.15 mV     -22.81 mV
lag chain as an ideal 3 GOhm (diagnosis only)   -13.24 mV    -14.05 mV
==============================================  ===========  ===========

So about 13.5 mV of the nominal offset at ff_hot is the lag's DC drop.
The bodies of the lower eight inverting elements pass about 4 pA into wl
at ff_hot, more than the lag chain's own gate current draws out, and that
current through the lag resistance lifts wl over ls. Through the bodies of
the lower eight the lifted well shortens the inverting chain's drop, and
out follows with about 0.92 of the well's error, since the loop through
the lag is what holds out at DC. At tt the same runs put wl 3.9 mV under
ls (the lag chain's gate current wins) and out 3.3 mV further from vcm than
with the lag shorted. Setting the lower eight's junction areas to zero did
move the ff_hot offset by only 0.3 mV (the kit's model then takes its own default
areas), so the source of the body current was not split further.

Fix
---
A PMOS of 2 um / 20 um with source, drain and body on wl and its gate on
vpr (xleak) draws tunnelling current out of wl. Gate current grows less
with temperature than the bodies' current, so it pulls wl down at ff_hot
more than it does at tt and ss_cold. Screened by ``op`` at the three
corners (out - vcm):

==========================  ==========  ==========  ==========
Leaker                      tt          ss_cold     ff_hot
==========================  ==========  ==========  ==========
none (3fdc1a8)              6.61 mV     6.08 mV     -15.39 mV
1 um / 20 um                9.60 mV     9.82 mV     -10.61 mV
2 um / 20 um                12.25 mV    12.50 mV    -6.69 mV
==========================  ==========  ==========  ==========

2 um / 20 um balances the worst sample over the corners. With it, and
with its junction areas written out, the nominal circuit reads 12.37, 12.51
and -6.49 mV, and the 20-sample runs give a worst of 23.01, 23.87 and 27.23 mV at tt, ss_cold
and ff_hot (``signoff sim signoff/channel.toml preamp_ac --corner
tt,ss_cold,ff_hot --samples 20`` on a scratch clone of 25ebf29 with the
leaker), all under 35.

Cost
----
Input noise rises by 0.0006, 0.0002 and 0.0011 uVrms at tt, ss_cold and
ff_hot (3.8049, 3.1226 and 4.9748 against 3.8043, 3.1224 and 4.9737). The
rise follows wl's level, not the leaker's own noise: with the leaker
replaced by a noiseless ideal current of 2 pA (diagnosis only) the ff_hot
figure read 4.97476 uVrms, the same as with the leaker. Any fix that brings
wl back to ls at ff_hot therefore costs this much noise there. preamp_noise
stays missed at ff_hot with 4.97 uVrms against 4, and the rise is written
on its row in ``signoff/pending``.
