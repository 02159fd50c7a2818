First integrator's output common mode at cold, 1.32 V corners
=============================================================

Symptom
-------
``int1_loop`` gave no margins at ss_cold_high (ss, 1.32 V, -20 C) and
sf_cold_high in the crossings sweep at commit 1161c52, because the output
common mode sat 22.9 and 23.8 mV above vcm, over the bench's 20 mV bound.
The error grew with slow NMOS, cold, a high supply and summing nodes at
0.7 V. At the locked corners the worst was 12.3 mV (tt), 14.8 mV (ss_cold)
and -9.0 mV (ff_hot).

Cause
-----
In the settled state the SC common-mode feedback returns exactly the charge
that each refresh capacitor (Cr) brings, so at the end of p2 the output
common mode sits at vcm + (cmfb - ib) + q/Cr, where q is the net switch
charge put on the cmfb node each clock. Three parts made up the bench's
figure:

- Switch charge. The top-plate switches (xs3, xs4, xs7, xs8) were 1 um by
  0.5 um against a 50 fF Cr, which gave q/Cr of about 3 mV at tt, 6 mV at
  ss_cold and 10 mV at ss_cold_high. It grows with the gate drive, so with
  the supply.
- Slow refresh. Each clock moved under a third of the remaining error
  through Cr, and the bench reads the output common mode after 11 clocks
  from a start with cmfb held at 0.27 V. At ss_cold_high, where cmfb settles
  near 0.34 V, about 10 mV of the 22.9 mV was start that had not yet
  settled.
- Static offset. cmfb - ib is the gate voltage that xm6 and xm8 need to sink
  the output current, less the ib diode's. It moves with the tail current,
  which rises with the summing-node level (the tail drain follows it), by
  about 3.3 mV per 100 mV, and it moves over the corners because the output
  NMOS ran at 1.25 times the diode's current density with twice its Vds.

We found the split with copies of the generated ``int1_loop`` decks that
run the same transient for 24 clocks and print the output common mode and
cmfb - ib at the end of every p2. At commit ee89bca they read:

================  =====================  ==================  ==============
Corner            out cm - vcm, settled  cmfb - ib           after 11 clocks
                  (mV, 0.5/0.6/0.7 V)    (mV)                (mV, 0.7 V)
================  =====================  ==================  ==============
tt                2.3 / 6.4 / 9.2        -0.4 / 3.1 / 6.3    12.3
ss_cold           0.3 / 4.3 / 7.6        -5.7 / -2.3 / 1.0   14.8
ss_cold_high      5.5 / 9.8 / 12.7       -4.0 / -0.6 / 2.7   22.9
================  =====================  ==================  ==============

The settled error less cmfb - ib is the switch charge term. With the
top-plate switches at minimum size it went to zero at tt but stayed near
6 mV at ss_cold_high, and doubling Cr halved that rest, so part of it comes
from the bottom-plate transmission gates, which we left at their size for
their on-resistance at ss_cold.

Fix
---
The change below was first made in a copy of ``cells/ota.spice`` and
measured there. It waited for a whole channel run, because a change of any
cell could move the "timestep too small" stops of the channel runs. Since
those runs repeat at the tight setting after a stop
(``doc/failures/xspice_trtol.rst``), it is in the cell.

- Cr is 100 fF, the sense capacitor's unit. This halves q/Cr and moves
  about half of the remaining error per clock, so at ss_cold_high the
  common mode is within 1 mV of its settled level by the bench's 11th
  clock.
- xs3, xs4, xs7 and xs8 are 0.3 um by 0.13 um. They only pass 0.2 to
  0.35 V, so they keep a full gate drive at the short length.
- xm6 and xm8 are 17 um (16 um before). With the larger Cr and smaller
  switches, the output common mode was left 4.6 to 10.6 mV high at ff_hot and
  -1.3 to 5.6 mV at ss_cold_high, mostly the static offset, and the wider
  output NMOS centres it about zero. The output current is set by xm5 and xm7 and is unchanged.

From ``signoff sim signoff/channel.toml int1_loop int2_loop --corner
tt,ss_cold,ff_hot --samples 0 -j 2`` on that copy, against the same run
at ee89bca in brackets:

==================  ================  ================  ================
Figure              tt                ss_cold           ff_hot
==================  ================  ================  ================
int1 cm_err_mv      -4.2 (12.3)       -6.0 (14.8)       6.4 (-9.0)
int1 pm_deg         84.6 (85.0)       87.6 (87.7)       82.1 (82.9)
int1 cm_pm_deg      114.5 (112.7)     100.6 (99.2)      114.3 (112.4)
int2 cm_err_mv      -1.8 (-1.8)       -3.1 (9.1)        0.8 (-11.1)
int2 pm_deg         83.0 (83.8)       86.2 (86.7)       81.1 (82.1)
int2 cm_pm_deg      114.6 (112.6)     101.8 (100.3)     114.9 (112.5)
==================  ================  ================  ================

int1's three summing-node cases read -4.2, -0.5 and 2.5 mV at tt, -6.0,
-2.6 and 0.9 mV at ss_cold, and 0.5, 3.6 and 6.4 mV at ff_hot. ``make
crossings`` on the copy gave int1_loop margins at all ten crossing corners,
with the output common mode within 6.5 mV of vcm (int2 within 2.7 mV).

The same ``signoff sim`` on the cells of commit 9b586e3 reads the same
figures to the last digit shown. The whole CI run of that commit ran test
and record on the changed OTA (density_err at most 0.0039, tone_corr 0.9983
to 0.9998, README). ``benches/record.sp``
still starts cmfb at 0.27 V (int1) and 0.25 V (int2), which stays a start
near the new levels.
