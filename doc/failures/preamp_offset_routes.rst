Preamp offset routes tried against the high-pass corner
=======================================================

Symptom
-------
The row preamp_offset is still not met. ``signoff sim signoff/channel.toml
preamp_ac --corner tt --samples 20 -j 2`` at ee89bca puts out between
27.6 mV below and 65.8 mV above vcm (sigma 24.1 mV, sample 13 worst), as in
``preamp_offset.rst``. None of the routes listed there brings every sample
under 35 mV without raising f_low. A lag on part of the inverting chain's
well does on a copy of the cells, but stops the THD run (see the last two sections).

Cause
-----
At DC the feedback reaches ninv as a current G_T (out - vcm), while ninv
sees its own chain as a conductance G_self. An error referred to the input
therefore reaches out multiplied by G_self / G_T. Above DC the same G_T
charges Cf, so f_low = G_T / (2 pi Cf), and the multiplier is
G_self / (2 pi Cf f_low). The chain carries the gate current Ig through
elements that conduct exponentially, so G_self is at least Ig / UT. At tt
(Ig 0.11 nA, Cf 522 fF, f_low 16.75 Hz) that puts a floor of about 78 under
the multiplier, whatever the divider ratio or the reference of the chain's
gates. The 79.7 measured in ``preamp_offset.rst`` sits on that floor.

Referring the gates to x, returning the divider elsewhere or driving the
gates from out only change G_T, so each of them trades offset against f_low
one for one. Chain mismatch and the difference between the two gate currents
are current errors at the inputs and reach out as (error) / (2 pi Cf f_low),
so they follow the same rule. Only a larger Cf, a smaller Ig or a DC loop
gain that is higher than the one at f_low can lower the offset.

Runs
----
Each route was run on scratch copies of the tt decks of preamp_ac (nominal
and the fixed seeds 5, 10 and 13), with the added devices placed at the end
of preamp_core so that every existing device keeps its mismatch draw. The
scratch runs reproduce signoff's figures for all 20 seeds exactly. Routes
marked ideal use a controlled source or an ideal resistor and capacitor, and
only show what the route could give at best.

.. list-table::
   :header-rows: 1

   * - Change
     - f_low at tt (Hz)
     - seed 13 (mV)
     - seed 5 (mV)
     - seed 10 (mV)
   * - none
     - 16.75
     - 65.8
     - 40.8
     - -27.6
   * - inverting chain's gates on vpr + (x - vbin), ideal (f_low 104.3 Hz at
       ff_hot)
     - 51.9
     - 24.7
     - 15.0
     - -5.6
   * - the same with the divider at 68:1
     - 17.2
     - 63.9
     - 40.4
     - -25.9
   * - divider returned to an ideal copy of vbin
     - 16.8
     - 66.0
     - 41.3
     - -27.9
   * - inverting chain's well on ls through 8 GOhm and on x through 30 pF,
       ideal
     - 12.6
     - 11.6
     -
     -
   * - Cin 48 and Cf 11 units a side, divider 12:1
     - 16.76
     - 38.5
     - 23.5
     - -13.6
   * - Cin 72 and Cf 15 units a side, divider 9:1
     - 16.73
     - 29.8
     - 17.7
     - -8.3

The divider's return to vbin does not cost the factor 1.3 that
``preamp_offset.rst`` gives it: with the return isolated every seed moves by
0.6 mV or less. The rest of the factor is in the chain's nonlinearity.

Well lag
--------
The inverting chain's n-well steers its drop about a quarter as hard as its
gates do. Tied to ls at DC through a large resistance and to x through a
capacitor, it divided the offset of seed 13 by 5.7 with ideal parts while
f_low stayed put.
With the kit's devices (four PMOS of 0.15 um / 30 um on vpr, about 4 GOhm at
tt, and 30 pF of MIM) the tt deck gave out 3.7 mV from vcm, f_low 12.8 Hz and
0.1 dB of peaking. At ff_hot out stayed at 0.23 V. Each chain element
passes 2.1 pA into the well at the ff_hot operating point (an ``op`` of one
element at its node voltages), because its source and drain sit up to 73 mV
above the well and their junctions are forward biased. That is 50 pA for the
chain, more than the lag resistor can pass once it saturates near UT.
Diode clamps across the resistor freed it but left out 39 mV low at ff_hot with 1.5 dB of peaking, and a lower resistance (two
0.3 um / 30 um elements, 0.86 GOhm at tt) peaked by 1.9 dB at tt. A damped
lag needs its pole well below f_low, and with 50 pA into the well it then
sits tens of mV off ls at ff_hot unless the capacitor is several hundred pF.
The chain's gates leak 6 pA an element at ff_hot, so they cannot carry the
lag either.

Well lag, measured on a copy of the cells
-----------------------------------------
The lag works once only the lower eight elements of the inverting chain sit
in the lag well. They take half of the chain's drop but have the smallest
forward bias into the well, so they bring about an eighth of the junction
current. The resistor is six PMOS of 0.3 um / 30 um on vpr (0.43, 1.94 and
0.26 GOhm each at tt, ss_cold and ff_hot, which follows the chains more
closely than the 0.15 um ones at 1.10, 7.98 and 0.42 GOhm), with their own
n-well on ls. The lag well follows ls up to 0.72 V while out sits at the
supply early in the ss_cold power-up. With four 0.15 um elements it came
back down at a few pA, and out was still settling at 2.5 s (resistor well on
wl) and 1.7 s (on ls). The well on ls lets it come back down through the
forward-biased junctions. With eight 0.3 um elements, on either well, the
ss_cold power-up stopped with "timestep too small" at 124 us.

Runs of the copy (``signoff sim signoff/channel.toml BENCH --corner
tt,ss_cold,ff_hot --samples 0``) against the cells at ee89bca:

==============  ================  ================  ================
Figure          tt                ss_cold           ff_hot
==============  ================  ================  ================
out - vcm (mV)  4.1 (1.5)         4.2 (6.5)         -8.1 (-23.5)
f_low_hz        13.9 (16.8)       4.1 (4.9)         29.3 (33.6)
vn_uvrms        3.8045 (3.8043)   3.1234 (3.1234)   4.9744 (4.9717)
start_ms        219 (196)         945 (574)         106 (82)
==============  ================  ================  ================

Gain, f_high and pm_deg are unchanged to the printed digits. The noise rises
by 0.003 uVrms at ff_hot, and the start-up at ss_cold is 55 ms inside the
project's row.

Over 20 samples at tt (``signoff sim signoff/channel.toml preamp_ac --corner
tt --samples 20 -j 2``) the copy put out between 3.3 mV below and 22.6 mV
above vcm (sigma 6.5 mV), inside the row's 35 mV, and every sample printed
its AC figures. On the same copy ``preamp_thd`` at tt stopped with "timestep
too small" at 110 us (trouble with node vdd), with the new initial
conditions, with the old ones and with the lag nodes left out of them, while
the cells of ee89bca ran through the same scratch deck. record and test were
not run with the lag.

Status
------
The well lag is not in the cells. It stops the THD run, it leaves the
ss_cold power-up only 55 ms inside the project's row, its junction leakage
into the lag well is a risk that the schematic does not model, and it
changes the preamp's architecture, which needs its own review first. The
row preamp_offset stays missed with its best figure. Scaling Cin and Cf with
the divider also lowers
the offset, and the noise with it. Over all 20 seeds, Cin 48 units a side
gives at most 38.5 mV (sigma 13.4 mV) and 72 units at most 29.8 mV (sigma
9.9 mV), and 48 units give 3.80 uVrms of noise at ff_hot against 4.97, but
the start-up at ss_cold reads 1025 ms (48 units) and 1399 ms (72 units), and
72 units a side take another 0.32 mm2 of MIM.

Chain current, divider and pair size
------------------------------------
With the settled start of ``preamp_settled_start.rst`` every sample now
reaches its operating point, so we measured three more routes on copies of
the cells of 6d6cdae, each with ``signoff sim signoff/channel.toml preamp_ac
preamp_noise --corner tt,ss_cold,ff_hot`` (20 samples at each corner for the
offset). Half the chain current means every chain element at l = 20 um
instead of 10 um, with vpr unchanged. The divider ratio is set by the bottom
resistor alone.

.. list-table:: Worst offset of 20 samples, f_low and noise at tt, ss_cold and ff_hot
   :header-rows: 1

   * - Change
     - Offset (mV)
     - f_low (Hz)
     - Noise (uVrms)
   * - none (whole CI run of 7a6f478; ss_cold and ff_hot from the runs of
       ``preamp_settled_start.rst``)
     - 65.1, 74.6, 57.5
     - 16.8, 4.9, 33.6
     - 3.80, 3.12, 4.97
   * - pair at half width (250 um in 50 fingers)
     - 60.8, 70.1, 55.9
     - 14.1, 4.0, 27.5
     - 4.60, 4.10, 5.45
   * - the same, half the chain current, divider 11:1
     - 40.5, 45.7, 34.5
     - 17.1, 5.2, 38.6
     - 4.55, 4.09, 5.35
   * - half the chain current, divider 11:1
     - 40.7, 46.4, 35.8
     - 21.5, 6.7, 48.2
     - 3.74, 3.12, 4.85
   * - half the chain current, divider 15:1
     - 52.0, 60.7, 50.2
     - 15.8, 4.9, 35.7
     - 3.74, 3.12, 4.85

The narrower pair makes the noise worse everywhere, because its 1/f noise
grows faster than the gate current's shot noise falls. Half the chain current
lowers the noise at ff_hot by 0.12 uVrms, as the chains' own shot noise
falls, but the offset still follows f_low. At the same f_low at ff_hot
(15:1) it is about a fifth lower than now, and even at 11:1, with f_low at
48 Hz at ff_hot (above the 35 Hz that R2 asks for the pseudo-resistors'
third harmonic), the worst sample sits at 46.4 mV. The gain stayed within
0.1 dB of the cells of 6d6cdae and f_high within 1.2 kHz; the phase margin,
run for the 15:1 copy only, within 0.1 degree. None of these changes is in
the cells.

Well lag with the settled start
-------------------------------
We rebuilt the well lag of the section above on a copy of the cells of
6d6cdae (the lower eight inverting elements in the well wl, six PMOS of
0.3 um / 30 um on vpr from ls to wl in a well on ls, and six 5 pF MIM units
from wl to x) and ran it with the runner of 97d1874 (``signoff sim
signoff/channel.toml preamp_ac preamp_noise preamp_loop preamp_powerup
preamp_thd --corner tt,ss_cold,ff_hot``, 20 samples at each corner for the
offset).

==============================  ==========  ==========  ==========
Figure                          tt          ss_cold     ff_hot
==============================  ==========  ==========  ==========
worst offset, 20 samples        22.6 mV     23.5 mV     21.1 mV
nominal out - vcm               4.2 mV      5.0 mV      -8.0 mV
f_low_hz                        13.5        3.9         28.2
vn_uvrms                        3.8046      3.1234      4.9748
pm_deg                          95.5        94.9        97.8
start_ms                        207         814         93
preamp_thd                      stopped     stopped     stopped
==============================  ==========  ==========  ==========

Every sample meets the row's 35 mV at all three corners, the gain and
f_high are unchanged to 0.02 dB and 40 Hz, and the largest gain below
1 kHz stays within 0.005 dB of the cells' own, so the lag adds no peaking.
The THD deck still stops with "timestep too small" (trouble with node vdd)
at 105 us (tt), 303 us (ss_cold) and 2.36 ms (ff_hot), from the settled
start as from the old one, while the cells without the lag run through the
same deck. So the stop belongs to the lag circuit in the trapezoidal THD
deck, not to the start.

We then ran the same THD decks with trtol 7 instead of 14 (scratch copies of
the decks that signoff wrote, read by ``scripts/thd.tcl``), and the cells
without the lag as well, to see what the setting itself moves:

==============================  ==========  ==========  ==========
THD (dB)                        tt          ss_cold     ff_hot
==============================  ==========  ==========  ==========
cells, trtol 14 (CI, 7a6f478)   -67.98      -72.59      -75.18
cells, trtol 7                  -67.46      -72.78      -74.63
with the lag, trtol 7           -65.81      stopped     -79.39
==============================  ==========  ==========  ==========

At trtol 7 the lag ran through at tt and ff_hot and met the row, but stopped
at ss_cold at 161 us, again at vdd. trtol 7 moves the cells' own THD by at
most 0.55 dB and costs about a third more time. The lag stays out of the
cells until the THD run goes through at every corner and the architecture
change has had its own review.

Status
------
The well lag is in the cells since the commit that adds ``doc/preamp.rst``,
which describes it. The THD stops above were not the lag's own. A run of the
tt deck at trapezoidal trtol 14 with every node saved shows the stop at
clockgen's squaring inverter g1 after the slow ramp of the delay line (d1,
e1), with the step grown to 3.3 ns and the NOR output a1 ringing by 5 mV
from step to step, the mechanism of ``xspice_trtol.rst``. The lag only
changes the step sequence that ends there. preamp_thd now runs at gear,
reltol 1e-3 and trtol 7, where the copy with the lag ran through at all three
corners (-65.51, -71.31 and -78.54 dB), and gear at trtol 14 stopped at
ss_cold at 122 us. On the cells of d3d62bc without the lag, gear at trtol 7
read -67.11 dB at tt against -67.98 dB at trapezoidal trtol 14 in the whole CI
run of 7a6f478, within 0.9 dB.

