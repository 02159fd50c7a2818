The drawn preamp core
=====================

``layout/preamp_core.tcl`` draws preamp_core with preamp_ota and bias from
the kit's Magic device generators, and ``make layout`` writes
``build/layout/preamp_core.gds`` and adds the resistor layers that Magic
leaves out (``layout/finish_gds.py``). The core is 1035.38 um by 507.15 um
(525,093 um2) and holds 169,435 um2 of MIM, dummies included, under the
174,800 um2 of rule MIM.gR.

.. image:: preamp_core_layout.png

Floorplan
---------
The two Cin arrays sit side by side along the bottom, with the lag
capacitor (one 5 pF unit) to their left. Each holds its 24 units of 5 pF in a 6 x 4 array
inside a ring of metal-only dummy plates (four quarters each, because a
whole plate over 30 um wide needs slits off MIM), so the outer units see
the same metal as the inner ones without adding MIM. The quarters of each
dummy are joined by TopVia1 cuts and bridges over the slits, the dummies
by Metal5 bridges, and each ring reaches the vss bus through one port at
its top edge. The non-inverting
array is mirrored, so that the nnon and ninv exits face each other.

Above them runs a channel of horizontal Metal3 buses, one per net, and
above the channel the other five cells stand in one row: bias, the Cf
array, preamp_ota, the input network (level shifter, divider, both chains,
lag chain and leaker) and Cres. Every port drops to its bus on Metal4.
vss runs between the nnon and ninv buses, which lowered their coupling from
60 to 45 fF against a first cut of the same script with the two buses side
by side (``signoff extract`` of both), and out takes the top bus.

The Cf units of both sides form one 3 x 4 common-centroid array (ABBA,
BAAB, ABBA) inside a ring of 18 MIM dummies of their size on vss. The input
pair is drawn as two rows of 25-finger units, ABBA over BAAB, with dummy
fingers at both ends tied to tail, in one n-well on tail. The two chains
run one above the other with their elements at the same x positions, and
the vpr replica in the bias cell is drawn with the chain elements' finger
pitch.

The wells of the network are x (xmpinv1 to 16), wl (xmpinv17 to 24 and the
leaker), vbin (xmpnon1 to 24) and ls (the lag chain), each with its own
n-tap and a tie strip along its bottom, because the long PMOS rows would
otherwise leave p+ more than 20 um from a tie (LU.a).

Checks
------
``signoff/preamp_core.toml`` judges the drawn core alone, against the
project's preamp_core, preamp_ota and bias, and CI runs it whole:

==========================================  =========================
Check                                       Result
==========================================  =========================
DRC, kit KLayout deck, recommended rules    0 errors
LVS, Magic extraction and netgen            match
Extraction                                  capacitance only
core_gain (own row, 45 to 47 dB)            45.815, 45.724 and
                                            45.642 dB at tt, ss_cold
                                            and ff_hot
Planted fault floating_feedback_unit        caught by LVS
MIM area (layer 36/0)                       169,435 um2
==========================================  =========================

The figures are from the whole CI run of 204ee0a, where ``signoff run
signoff/preamp_core.toml`` ended SIGNOFF PASS in 24 s; the channel's rows
on the extracted core from that run are in the README. ``benches/core_gain.sp``
loads out with one 1 pF MIM in place of the modulator's sampler, and gives
no figure when out sits more than 50 mV from vcm or an input chain's drop
lies outside 10 to 150 mV. The same bench on the schematic read 46.011,
45.906 and 45.851 dB. The planted fault leaves one fbk-side Cf unit
without its TopMetal1 tab, so its top plate floats. Density and antenna
rules were not run.

Wiring loads
------------
``signoff extract`` of the core as drawn at 4690515 (two lag units, Cin
dummies floating), on a scratch configuration against the cells less their
wire loads, gave these totals against the estimates that the schematic
carried until the channel took the extracted core:

==========  ===========  ===================================  ==========
Net         Total (fF)   Largest parts (fF)                   Estimate
==========  ===========  ===================================  ==========
nnon        649          inp 189, tail 150, vss 86, ninv 45   30
ninv        666          inn 189, tail 150, vss 89, nnon 45   30
out         238          vss 134, vdd 67                      20
x           254          vss 96, vpr 51, wl 46                10
out1        about 160    inside preamp_ota (1)                10
==========  ===========  ===================================  ==========

(1) From ``signoff extract`` of preamp_ota drawn alone, in a scratch
configuration of that cell.

Most of the input load lies inside the parts (the Cin arrays' straps and
the pair's gate to tail), so it is no surprise; it adds about 0.5% to the
input node's capacitance. out1 carries 16 times its estimate, which moves
the OTA's second pole. The cells carry no wire loads any more.

The netlist that the channel takes
----------------------------------
Magic extracts every finger as a device of its own, so its netlist of the
core holds 382 PMOS and 51 NMOS instances of the PSP model against the
schematic's 89 lines of MOS with their ng, besides 81 cap_cmim and 608
capacitors of wiring. In a first cut the Cin rings' dummy quarters were
left floating, and they added 384 nets and 1,776 capacitors. A preamp_thd
run on that netlist took 73 to 79 minutes a corner against about 20 on the
schematic, with up to eight runs sharing the 8 cores, and record and test
on it would not fit a CI run in 90 minutes. Tying the rings to vss took
35% off a power-up run at tt (33.0 against 50.7 CPU seconds, both on the
merged netlist below, run side by side at tt from the power-up deck that
``signoff sim`` wrote in a scratch clone of the working tree of a38683d).

``make extract`` therefore runs ``signoff extract -D merged= --to
build/magic signoff/preamp_core.toml preamp_core``, which writes Magic's
own netlist because the empty variable takes the configuration's
``extracted`` key away, and then ``scripts/merge_fingers.tcl``. The script
merges the fingers that share their nets, l and finger width into one
instance with their w and ng and the sums of ad, as, pd and ps, and leaves
out the eight edge dummies of the input pair, whose terminals all sit on
tail. Every other line is copied as it stands, so every capacitor stays.
The result holds 74 PMOS and 15 NMOS instances, exactly the sizes of the
schematic's 89 MOS lines. Both configurations name it with the
``extracted`` key, and the pex check of ``signoff/preamp_core.toml``
accepts it only if it matches the schematic and holds at least half of
Magic's capacitance.

preamp_ac on the two netlists, in ``signoff sim`` runs of the same working
tree (Magic's netlist, then the merged one):

==============================  =================  =================  =================
Figure                          tt                 ss_cold            ff_hot
==============================  =================  =================  =================
gain_db                         45.815 / 45.815    45.724 / 45.724    45.641 / 45.642
f_high_khz                      44.342 / 44.309    36.290 / 36.333    55.377 / 55.470
f_low_hz                        12.353 / 12.428    3.296 / 3.329      26.909 / 26.941
out - vcm (mV)                  9.96 / 10.28       11.22 / 10.33      -3.93 / -4.48
==============================  =================  =================  =================

The merged netlist moves out by up to 0.9 mV and f_low by up to 1%, which
we put down to the model's treatment of ng (a device of ng fingers is not
evaluated as ng devices of one). Both are small against the rows' limits.
On the first cut with floating dummies, preamp_powerup read 336.44 ms at tt
on Magic's netlist and 246.78 ms on the merged one. The difference is not
in the circuit. Between 0.31 and 0.36 s the run on Magic's netlist showed a
sawtooth of up to 10 mV on out at the deck's 2 ms step limit, which set
its last crossing of the 10 mV window, and the run on the merged netlist
did not; inputs, out and their final levels agreed to 0.5 mV at every
printed time.

Traps
-----
- Magic writes every transistor with ``pre_layout=0``, which shortens the
  gate overlap in the kit's PSP parameters and with it the pair's gate
  tunnelling current. The inputs then settle closer to vbin and climb more
  slowly at power-up (``doc/failures/settling_extracted.rst``).
- The kit's cap_cmim generator clamps w and l to 30 um and only warns on
  stderr. The script passes ``lmax 75 wmax 75`` (MIM.g's 5,625 um2).
- Magic refuses to place a generator cell on an identical copy, so a
  second 110 um rhigh at the same spot went missing until each device was
  made apart and then moved into its row. LVS caught it.
- Magic's generators label every device's terminals (G0, D0 and so on);
  ``doports 0`` keeps those labels out of the flattened core.

Known limits
------------
The upper row is mostly empty above the bias and network cells, so the
core is larger than it needs to be, and the x and wl buses run
more than 600 um from the lag capacitor to the network. The script is long, because
it holds the four parts' procs as they passed on their own.
