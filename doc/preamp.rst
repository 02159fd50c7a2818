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
source with a 16 uA PMOS load. Miller compensation is 4 pF of MIM (one
unit of 51.6 um) with an rppd nulling resistor; with 16 pF the phase margin
was 95 deg, with 4 pF it is 109 to 117 deg against the 55 of its row.
Cres, 2.5 pF on out, takes the charge that Cs1 of the modulator's first
integrator kicks onto out at each sampling edge. It is one MIM unit of
40.8 um square (1,665 um2). A thin-oxide NMOS would hold 10 pF in a sixth of
the area, but its gate tunnelling current at ff_hot grows from 12 to 250 nA
over out's swing and THD there read -60.7 dB, against -76.0 dB with the MIM
unit (doc/failures/cres_pin_order.rst).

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
the lag well wl. wl reaches ls through twelve PMOS elements of
0.2 um / 30 um in series with their gates on vpr, in an n-well of their own
on ls, and reaches x through 5 pF of MIM (one Cin unit). The chain stands
in for the earlier six elements of 0.3 um / 30 um on 30 pF (about 2.6 GOhm
at tt, pole at 2.0 Hz): three times the resistance on a third of the
capacitance kept the pole, and f_low moved from 13.46 to 13.48 Hz at tt.
The capacitor then went from two units to one, which puts the pole near
4 Hz at tt, so that the power-up at ss_cold stays inside the own row's
1000 ms on the extracted core (doc/failures/settling_extracted.rst). It
changes no DC level, and the gain peaks 0.034 dB over its 1 kHz value at
45 Hz at tt (0.023 dB at ff_hot), in ``signoff sim`` runs of preamp_ac on
the merged extracted netlist.
The lag elements' gate current to vpr flows through the chain and sets wl
a few mV under ls, which moves out by the same few mV
(doc/failures/lag_well_mim.rst).

At ff_hot the bodies of the lower eight elements pass about 4 pA into wl,
more than the lag elements' gates draw out, and wl sat 14.6 mV over ls
there; out followed with 0.92 of that, 15.4 mV under vcm, and the worst of
20 mismatch samples read 36.31 mV against the 35 of preamp_offset. A PMOS
of 2 um / 20 um with source, drain and body on wl and its gate on vpr
(xleak) draws gate tunnelling current out of wl, which grows less with
temperature than the bodies' current. It moves out to 12.4, 12.5 and
-6.5 mV from vcm at tt, ss_cold and ff_hot, and the worst of 20 samples
to 23.0, 23.9 and 27.2 mV. It costs 0.0006, 0.0002 and 0.0011 uVrms of
input noise, which follows wl's level and not the leaker's own noise
(doc/failures/offset_ff_hot.rst).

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

Figures of the cells with the wl leaker, from ``signoff sim
signoff/channel.toml BENCH --corner tt,ss_cold,ff_hot --samples 0`` on a
scratch clone of commit 25ebf29 with the leaker added (the cells of commit
0c88904), and ``--samples 20`` at each corner for the offset:

==============================  ==========  ==========  ==========
Figure                          tt          ss_cold     ff_hot
==============================  ==========  ==========  ==========
worst offset, 20 samples        23.01 mV    23.87 mV    27.23 mV
nominal out - vcm               12.37 mV    12.51 mV    -6.49 mV
gain_db                         46.011      45.906      45.848
f_high_khz                      44.16       35.95       55.16
f_low_hz                        13.43       3.94        29.06
vn_uvrms                        3.8049      3.1226      4.9748
pm_deg                          111.68      108.40      116.28
start_ms (trtol 1)              210.44      886.67      89.61
thd_db                          -67.21      -70.41      -75.04
==============================  ==========  ==========  ==========

The row preamp_offset runs at tt (its 35 mV is the mismatch share of the
channel's 80 mV budget at ff_hot, after 22 mV of rectification and 23 mV of
systematic shift); the 20-sample runs at ss_cold and ff_hot are outside CI
and are recorded here.

The same runs on the cells of commit 3fdc1a8, before the leaker (Cres
already one 2.5 pF MIM unit):

==============================  ==========  ==========  ==========
Figure                          tt          ss_cold     ff_hot
==============================  ==========  ==========  ==========
worst offset, 20 samples        17.84 mV    19.03 mV    36.31 mV
nominal out - vcm               6.61 mV     6.08 mV     -15.39 mV
gain_db                         46.01       45.905      45.848
f_high_khz                      44.16       35.95       55.16
f_low_hz                        13.48       4.02        29.16
vn_uvrms                        3.8043      3.1224      4.9737
pm_deg                          111.68      108.40      116.28
start_ms (trtol 1)              209.2       904.7       89.48
thd_db                          not run     -69.92      -75.97
==============================  ==========  ==========  ==========

The tt THD run of those cells was cut off by a restart of the machine and
not repeated once the leaker came in. At ff_hot their worst offset sample,
36.31 mV, was over 35 mV, with a spread of the samples (about 11 mV one
sigma against 5.5 mV at tt and ss_cold) twice that of the other corners.

Earlier, figures of a copy of the cells with the lag (runner of commit 97d1874,
``signoff sim signoff/channel.toml BENCH --corner tt,ss_cold,ff_hot``, 20
mismatch samples at each corner for the offset; the table in
``doc/failures/preamp_offset_routes.rst``):

==============================  ==========  ==========  ==========
Figure                          tt          ss_cold     ff_hot
==============================  ==========  ==========  ==========
worst offset, 20 samples        22.6 mV     23.5 mV     21.1 mV
nominal out - vcm               4.2 mV      5.0 mV      -8.0 mV
f_low_hz                        13.5        3.9         28.2
vn_uvrms                        3.8046      3.1234      4.9748
pm_deg                          95.5        94.9        97.8
start_ms                        207         814         93
==============================  ==========  ==========  ==========

Without the lag the same runs gave 65.1, 74.6 and 57.5 mV of worst offset,
f_low 16.8, 4.9 and 33.6 Hz and start-up 196, 574 and 82 ms.

Overload recovery
-----------------
``make recovery`` drives a 10 mV step of 1 ms through the electrode model,
1 s after the deck starts from the settled operating point
(``benches/preamp_recovery.sp``, ``sweeps/recovery.toml``), and
``scripts/recovery.tcl`` gives the time from the step's end until out stays
within 10 mV and within 1 mV of its level before the step. That level is the
mean of out over the 10 ms before the step. The specification has no row
for it, so nothing is judged. At 46 dB the step asks for about 2 V, so out
runs to the supply during the step (1.200, 1.083 and 1.298 V at tt, ss_cold
and ff_hot); after the step's end it falls to 0.261, 0.368 and 0.146 V and
comes back on the high-pass corner and the lag.

``make recovery`` on the extracted core with the 5 pF lag capacitor
(merged netlist of ``make extract``, in a scratch clone of the working tree
that became the commit which put the drawn core in the channel's runs; no
mismatch; 210 CPU seconds for the three corners):

==============================  ==========  ==========  ==========
Figure                          tt          ss_cold     ff_hot
==============================  ==========  ==========  ==========
out before the step             0.61027 V   0.61040 V   0.59584 V
back within 10 mV               44.14 ms    219.60 ms   26.27 ms
back within 1 mV                93.19 ms    454.52 ms   36.31 ms
==============================  ==========  ==========  ==========

The deck's ``.op`` at reltol 1e-5 needed more than ngspice's 20,000 Newton
iterations from the settled start at ss_cold on the extracted core, and the
transient fallback stopped at a false point with vcm at 0.38 V, so the deck
now allows 100,000. The schematic with the wl leaker and the 10 pF lag
(scratch clone of 25ebf29 with the deck of 0c88904, 184 CPU seconds) read:

==============================  ==========  ==========  ==========
Figure                          tt          ss_cold     ff_hot
==============================  ==========  ==========  ==========
out before the step             0.61215 V   0.61240 V   0.59353 V
back within 10 mV               62.35 ms    365.06 ms   28.64 ms
back within 1 mV                104.44 ms   559.13 ms   45.16 ms
==============================  ==========  ==========  ==========

ss_cold is slowest because its high-pass corner (3.3 Hz on the extracted
core) and lag pole (about 1 Hz with 5 pF, 0.5 Hz with the earlier 10 pF)
are lowest. The deck stopped at the step's edge at ss_cold
until it set trtol 1, and with the leaker a step at 100 ms came before the
slow nodes had settled at ss_cold, so the step now waits 1 s
(doc/failures/recovery_stop.rst). With a 20 us step limit in place of
100 us the ss_cold run read 372.98 / 594.33 ms, so the 1 mV figure is
uncertain by some tens of ms; runs of the cells of fc45d2b that differed
only in solver settings gave 82.5, 83.4 and 106.4 ms at tt.

Earlier figures of the same target, with the step at 100 ms and a 1.5 s
record: 63.15 / 83.01 ms at tt, 383.41 / 958.54 ms at ss_cold and
30.78 / 48.66 ms at ff_hot on the cells of 3fdc1a8 (123 CPU seconds); and
on the cells of fc45d2b, at the deck's default trtol with a 0.9 s record,
62.9 / 107.9 ms, 386.8 / 663.4 ms and 30.8 / 46.2 ms. The ss_cold figures
with the early step measured part of the slow drift.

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
Rule MIM.gR of the kit's recommended rules fails a cell with more than
174,800 um2 of MIM, dummies included. The MIM of preamp_core with
preamp_ota, from the device sizes of the cells and the dummies that
``layout/preamp_core.tcl`` draws:

=========================================  ============  ===========
Group                                      Units         MIM (um2)
=========================================  ============  ===========
Cin, both sides                            48 x 57.74    160,029
Cf, both sides                             12 x 7.63     699
Cf dummies (3 x 4 array in a 5 x 6 ring)   18 x 7.63     1,048
Cin edge dummies (metal only)              none on MIM   0
lag well capacitor                         1 x 57.74     3,334
Cc (Miller)                                1 x 51.6      2,663
Cres                                       1 x 40.8      1,665
core total                                                169,438
=========================================  ============  ===========

The core total is 5,362 um2 under the rule, and the drawn core measures
169,435 um2 on layer 36/0 and passes DRC (``doc/layout.rst``).
Before, the core held about 198,000 um2 (lag 30 pF, Cc 16 pF, Cres 10 pF on
MIM). The modulator's cells hold 12,156 um2 more (integ1: Cs1 1,991,
Ci1 3,982, OTA Cc 2,381 and CMFB 269; integ2: Cs2 331, Ci2 662, OTA Cc
1,331 and CMFB 269; clockgen 941), so the whole channel holds 181,591 um2,
over the rule for a chip (the pending item mim-channel). Cin cannot shrink
(its size sets the noise of the pair's gate current), and Cc, the lag, Cres
and Cf hold their figures only as MIM (a MOS Cres leaks into out, see
doc/failures/cres_pin_order.rst). Every MIM device stays under the
5,625 um2 limit of one device (rule MIM.g).
