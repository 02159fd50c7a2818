The preamp as built
===================

This is the project's description of preamp_core (``cells/preamp_core.spice``
with ``cells/preamp_ota.spice`` and ``cells/bias.spice``). Figures name the
run that made them.

What it does
------------
preamp_core takes the electrode (inp) and reference (inn) through AC
coupling and gives a single-ended output, out, about 46 dB above the
electrode signal, centred on vcm (0.6 V) for the modulator, which takes out
against vcm with a full scale of +-0.4 V. The signal is 10 uV to 1 mV over
100 Hz to 4 kHz; the high-pass corner must stay under 100 Hz and the upper
corner above 8 kHz. The supply is 1.08 to 1.32 V over -20 to 85 C.

Amplifier
---------
preamp_ota is a two-stage OTA. The first stage is a PMOS input pair of
500 um / 1 um in 100 fingers each (weak inversion, gm/Id near 29, Cgg
1.9 pF) on a 20 uA tail, with PMOS cascodes and a wide-swing NMOS cascode
mirror of long devices (40 um / 20 um). The second stage is an NMOS common
source with a 16 uA PMOS load. Miller compensation is 16 pF of MIM with an
rppd nulling resistor. Cres, 10 pF of MIM on out, takes the charge that Cs1
of the modulator's first integrator kicks onto out at each sampling edge.

The non-inverting input nnon couples to inp through Cin, 24 MIM units of
5 pF (120 pF), and has Cf (six units of 87 fF, 522 fF) to vcm. The inverting
input ninv couples to inn through an equal Cin, with Cf from fbk, which the
channel joins to out. Cin / Cf is 229. The bench drives inp through the
electrode model and returns inn through an equal model, whose 1 nF sits in
series with the inverting side's Cin. The gain from the electrode source to
out is 45.8 to 46.0 dB over the three corners (preamp_ac).

The thin-oxide pair sources gate tunnelling current into each input: 0.11 nA
at tt and 0.30 nA at ff_hot. Its full shot noise, divided by Cin, is the
reason Cin is large.

Input bias
----------
Each input reaches its DC level through a chain of 24 PMOS elements (1 um /
10 um) in series, whose gates sit on vpr. The bias cell makes vpr with a
diode-connected replica of 25 such elements in parallel, fed about 15 nA
from the beta multiplier, so each element's saturation current is set by the
bias: 0.54 nA at tt, 0.13 nA at ss_cold, 0.78 nA at ff_hot, 2.6 to 4.8 times
the gate current that it carries. The chains drop 42 to 72 mV.

The non-inverting chain runs from nnon to vbin, which an NMOS follower holds
at vcm less its Vgs (about 0.4 V). The inverting chain runs from ninv to x,
the tap of a rhigh divider (7 x 300 kOhm above 100 kOhm, about 22 : 1)
from ls to vbin. ls is out shifted down by a second NMOS follower matched to
the vbin follower. The divider multiplies the chain's small-signal
resistance by 22 for the high-pass corner.

Wells of the inverting chain
----------------------------
The upper 16 elements of the inverting chain (from ninv down) share an
n-well on x. The lower eight, which connect to x, sit in a separate n-well,
the lag well wl. wl reaches ls through six PMOS elements of 0.3 um / 30 um
in series with their gates on vpr (about 2.6 GOhm at tt, 11.6 GOhm at
ss_cold and 1.6 GOhm at ff_hot in all), in an n-well of their own on ls, and
reaches x through 30 pF of MIM (six Cin units). The lag's pole sits at 2.0 Hz
at tt, 0.46 Hz at ss_cold and 3.3 Hz at ff_hot, 7 to 9 times under the
high-pass corner.

Why: at DC the feedback reaches ninv only as a current through the chain,
while ninv sees its own chain as a conductance G_self of at least Ig / UT.
An input-referred error (the pair's offset, the chains' mismatch, the
difference of the two gate currents) therefore reaches out multiplied by
G_self / (2 pi Cf f_low), about 80 at tt. Over 20 mismatch samples at tt
that put out up to 65 mV from vcm, where the modulator's input range leaves
35 mV for it (the row preamp_offset in ``signoff/channel.toml``). With the
lag well, a DC move of out also moves the body of the lower eight elements
with ls, 22 times the move of x, and the chain's drop follows it; so the
loop gain at DC is several times the one at f_low. Above the lag pole wl
rides on x as the whole well did before, so the gain, the upper corner and
the noise keep their values. The lag pole sits close enough to f_low to pull
it down by about a fifth (16.8 to 13.5 Hz at tt), without peaking.

Only the lower eight elements are in the lag well, because each element
whose source and drain sit above the well forward-biases its junctions: at
ff_hot an element of the chain passes about 2 pA into its well. The lower
eight take half of the drop but sit closest to x, so they bring about an
eighth of the chain's junction current into wl, which the lag resistor
carries with a small drop. The resistor's own well sits on ls, so that
during power-up, when wl follows ls up while out is still at the supply,
the well comes back down through the resistor elements' junctions.

Operating point and start-up
----------------------------
From a supply ramp of 10 us from zero, the inputs come within 5 mV and out
within 10 mV of their final levels in the project's row preamp_settling
(at most 1000 ms).

Figures of a copy of the cells with the lag (runner of commit 97d1874,
``signoff sim signoff/channel.toml BENCH --corner tt,ss_cold,ff_hot``, 20
mismatch samples at each corner for the offset; the table in
``doc/failures/preamp_offset_routes.rst``):

==============================  ==========  ==========  ==========
Figure                          tt          ss_cold     ff_hot
==============================  ==========  ==========  ==========
worst |out - vcm|, 20 samples   22.6 mV     23.5 mV     21.1 mV
nominal out - vcm               4.2 mV      5.0 mV      -8.0 mV
f_low_hz                        13.5        3.9         28.2
vn_uvrms                        3.8046      3.1234      4.9748
pm_deg                          95.5        94.9        97.8
start_ms                        207         814         93
==============================  ==========  ==========  ==========

Without the lag the same runs gave 65.1, 74.6 and 57.5 mV of worst offset,
f_low 16.8, 4.9 and 33.6 Hz and start-up 196, 574 and 82 ms.

What it is loaded with
----------------------
out drives the modulator's testmux (four transmission gates) and, in
recording mode, the Cs1 sampling branch of the first integrator, clocked at
1.024 MHz. The preamp benches load out with testmux and that branch.

The cells of commit d3d62bc with the lag gave, in ``signoff sim`` runs, a
worst offset of 22.59 mV over 20 samples at tt, tone_corr 0.9998, 0.9983 and
0.9994 in record at tt, ss_cold and ff_hot, and THD of -65.51, -71.31 and
-78.54 dB in preamp_thd at its gear setting (scratch runs of the decks that
signoff wrote, read by ``scripts/thd.tcl``).

Layout budget
-------------
The preamp holds about 198,000 um2 of MIM (Cin 240 pF, lag 30 pF, Cc 16 pF,
Cres 10 pF and Cf), over the kit's recommended total of 174,800 um2 of MIM
for a chip (rule MIM.gR). Without the lag it was about 178,000 um2. Every MIM
device stays under the 5,625 um2 limit of one device (rule MIM.g), because
Cc and Cres are drawn in two units each.
