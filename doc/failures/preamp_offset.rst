Preamp output offset under mismatch
===================================

Symptom
-------
Over 20 fixed-seed mismatch samples at tt, out sits between 27.6 mV below
and 65.8 mV above vcm (sigma 24.1 mV), from
``signoff sim signoff/channel.toml preamp_ac --corner tt --samples 20 -j 2``
at commit bd120ff. Sample 13 (65.8 mV) fails the bench's 50 mV check and
prints no AC figures. The row preamp_offset (at most 35 mV) is not met.

Where it comes from
-------------------
Each run of the 20 samples was repeated with the mismatch of one group of
devices only, every other device at its nominal values. Setting ``mm_ok=0``
on an instance shifts the kit's random sequence to the next device, so the
scratch copies used clones of the kit's mismatch subcircuits in which every
draw is still made but multiplied by zero. The sum of the single-group shifts
matches the full-mismatch shift of each sample to within a few mV.

=======================================  ===================
Group (mismatch on alone)                sigma at out (mV)
=======================================  ===================
input pair (xm2, xm3 of preamp_ota)      15.3
rest of preamp_ota                       6.8
inverting chain                          6.7
non-inverting chain                      6.6
followers (xmls1, xmls2, xm7, xm8, xrc)  1.5
bias cell, other devices                 0.6
divider                                  0.4
none (operating-point tolerance)         0.3
all                                      23.5
=======================================  ===================

The input pair dominates, not the chains.

Cause
-----
The gain from an input-referred error to out is about 80 at tt, not the
divider's 22. We put a 0 V source in series with the OTA's non-inverting
input of the tt deck and ran ``.ac`` at 1 uHz: out moved -79.7 V/V, x
-3.49 V/V and ninv -1.29 V/V. Two effects multiply the divider's ratio:

- The gates of the inverting chain sit on vpr, which the replica sets from
  vbin, while the chain itself rides on x. When x rises, every element gets
  more gate drive and the chain's drop falls, so ninv follows x by only 0.37
  and x must move 2.7 times as far as the error to cancel it.
- The divider returns its current to vbin, whose follower has about 17 kOhm
  of output resistance. out's movement shifts vbin, and with it nnon, in the
  same direction (a further 1.3 times).

The first effect belongs to any pseudo-resistor with a fixed gate that
carries the gate current: its drop D falls by about D/(n UT) per volt of
common-mode shift, and D times the divider ratio is fixed by the high-pass
corner. Trading the ratio against the chain's resistance therefore leaves
the gain near its minimum of about 56 (at a ratio near 28) and cannot bring
the offset into the row. Larger chain elements at the same W/L would only
shrink the two chain terms.

Fix
---
The routes above, and a lower-impedance vbin, only trade the gain against
f_low: the gain from an input error to out is G_self / (2 pi Cf f_low),
where G_self, the input's own conductance to its chain, is at least Ig / UT.
The fix raises the loop gain at DC above the one at f_low. The lower eight
elements of the inverting chain sit in a lag well that follows ls at DC and
x above a pole near 2 Hz (``doc/preamp.rst``), and the worst of 20 samples
at tt fell to 22.6 mV. ``preamp_offset_routes.rst`` gives the routes that
were measured on the way.
