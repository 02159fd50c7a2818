The output reservoir was a drain junction
=========================================

Symptom
-------
With the core under MIM.gR (commit 95f3079) preamp_thd read -62.86 dB at
ff_hot, against -78.54 dB for the cells before, and -67.27 and -69.74 dB at
tt and ss_cold. The row (at most -60 dB) was still met, with 2.9 dB to
spare. Each change of that commit was undone alone at ff_hot on a scratch
clone of d497782 (``signoff sim signoff/channel.toml preamp_thd --corner
ff_hot --samples 0``, about 21 CPU minutes each):

============================================  ==========
Cells                                         THD ff_hot
============================================  ==========
as committed (95f3079)                        -62.86 dB
Cres back to 2 x 5 pF MIM                     -81.94 dB
Cc back to 16 pF                              -61.69 dB
lag back to 6 x 0.3 um / 30 um on 30 pF       -62.69 dB
============================================  ==========

Cause
-----
The reservoir was written ``xcres out vss vss vss sg13_lv_nmos``. The
kit's MOS terminals are drain, gate, source, body, so out sat on the
drain and the gate on vss: a reverse-biased junction of about 55 fF in
place of 10 pF (an ac run of the device alone gave 50 to 57 fF over
0.3 to 0.9 V at tt, ss_cold and ff_hot). Each sampling edge of Cs1 then
kicked out with almost nothing to hold it, which is what design-review R1
guards against.

With the gate on out the device gives 8.4 to 12.7 pF over the same range,
as intended, but its gate tunnelling current at ff_hot grows from 12 nA at
0.4 V to 250 nA at 0.8 V (62 nA at 0.6 V; 10 nA at tt, 1.7 nA at ss_cold).
That current is an exponential load on out over its swing, and THD at
ff_hot read -60.73 dB, worse than the junction.

Fix
---
Cres is one MIM unit again, sized to what MIM.gR leaves. Runs on scratch
clones of 0980c40 with only xcres changed, at ff_hot:

============================================  ==========  ==============
Cres                                          THD ff_hot  core MIM (um2)
============================================  ==========  ==============
thin-oxide NMOS, gate on out                  -60.73 dB   171,107
one MIM unit of 57.74 um (5 pF)               -84.67 dB   174,441
one MIM unit of 40.8 um (2.5 pF)              -75.97 dB   172,772
============================================  ==========  ==============

The 2.5 pF unit is kept: it leaves 2,028 um2 under the 174,800 of MIM.gR
for the drawn core, where 5 pF leaves 359. The preamp figures at each
corner with it are in ``doc/preamp.rst``. The channel's total MIM rises by the
same 1,665 um2 (mim-channel on ``signoff/pending``).
