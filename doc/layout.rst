The drawn preamp core
=====================

``layout/preamp_core.tcl`` draws preamp_core with preamp_ota and bias from
the kit's Magic device generators, and ``make layout`` writes
``build/layout/preamp_core.gds`` and adds the resistor layers that Magic
leaves out (``layout/finish_gds.py``). The core is 1094.92 um by 507.15 um
(555,289 um2) and holds 172,769 um2 of MIM, dummies included, under the
174,800 um2 of rule MIM.gR.

.. image:: preamp_core_layout.png

Floorplan
---------
The two Cin arrays sit side by side along the bottom, with the lag
capacitor to their left. Each holds its 24 units of 5 pF in a 6 x 4 array
inside a ring of metal-only dummy plates (four quarters each, because a
whole plate over 30 um wide needs slits off MIM), so the outer units see
the same metal as the inner ones without adding MIM. The non-inverting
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
The GDS of ``make layout`` was run through ``signoff run --only drc,lvs
-j 1`` on a configuration of kind analog in a scratch folder, whose
schematic was the project's preamp_core, preamp_ota and bias with their
cparasitic wire loads deleted:

==========================================  =========================
Check                                       Result
==========================================  =========================
DRC, kit KLayout deck, recommended rules    0 errors
LVS, Magic extraction and netgen            164 devices and 9 ports
                                            match
MIM area (layer 36/0)                       172,769 um2
==========================================  =========================

Density and antenna rules were not run. The project has no configuration
of the drawn core yet, because its LVS needs the wire loads out of
``cells/preamp_core.spice`` and ``cells/preamp_ota.spice``, and those go
only together with the channel's runs on the extracted core (the item
drawn-core on ``signoff/pending``).

Wiring loads
------------
``signoff extract`` of the same scratch configuration gave these totals
against the estimates that the schematic carries:

==========  ===========  =================================  ==========
Net         Total (fF)   Largest parts (fF)                 Estimate
==========  ===========  =================================  ==========
nnon        649          inp 189, tail 150, vss 86, ninv 45 30
ninv        666          inn 189, tail 150, vss 89, nnon 45 30
out         238          vss 134, vdd 67                    20
x           254          vss 96, vpr 51, wl 46              10
out1        about 160    inside preamp_ota (1)              10
==========  ===========  =================================  ==========

(1) From ``signoff extract`` of preamp_ota drawn alone, in a scratch
configuration of that cell.

Most of the input load lies inside the parts (the Cin arrays' straps and
the pair's gate to tail), so it is no surprise; it adds about 0.5% to the
input node's capacitance. out1 carries 16 times its estimate, which moves
the OTA's second pole; preamp_loop on the extracted core still reads
108.34 deg at ss_cold (table below).

The core on the channel's benches
---------------------------------
A scratch clone of 4690515, with preamp_core's layout key in
``signoff/channel.toml`` and the cparasitic lines taken out of preamp_core
and preamp_ota, ran ``signoff sim signoff/channel.toml BENCH --corner
tt,ss_cold,ff_hot --samples 0`` on the extracted core (capacitance only):

==============================  ==========  ==========  ==========
Figure                          tt          ss_cold     ff_hot
==============================  ==========  ==========  ==========
gain_db                         45.816      45.725      45.641
f_high_khz                      44.63       36.30       55.71
f_low_hz                        11.90       3.41        24.61
nominal out - vcm               9.76 mV     10.54 mV    -4.23 mV
vn_uvrms                        3.6534      3.0861      4.6124
pm_deg                          111.73      108.34      116.39
start_ms                        339.69      1109.06     115.16
bias start_us (worst ramp)      1.00        1.22        1.01
thd_db                          -66.35      -66.87      -80.00
==============================  ==========  ==========  ==========

Every row holds but preamp_noise at ff_hot (4.61 uVrms against 4, lower
than the schematic's 4.97) and the own row preamp_settling at ss_cold
(1109 ms against 1000, ``doc/failures/settling_extracted.rst``). The gain
falls by about 0.2 dB against the schematic, because the Cf array's plate
coupling and wiring add about 17 fF to each side's 522 fF. Until the
power-up is mended the channel keeps the core's schematic with its wire
loads, and record, test, the mismatch samples of preamp_offset and the
planted fault were not run on the extracted core.

The extracted core is much dearer to simulate. Magic extracts every finger
as a device of its own, so the core's netlist holds 382 PMOS and 51 NMOS
instances of the PSP model (the schematic holds 89 lines of MOS with their
ng), 82 cap_cmim (the 18 shorted Cf dummies among them) and 2328
capacitors of wiring. The PSP model takes most of a channel run's time
(``doc/ci_time.rst``), and a preamp_thd run on the extracted core took
73 to 79 minutes a corner against about 20 on the schematic, with up to eight runs sharing the 8 cores. A CI run with record and test
on it would not fit the 90-minute bound, so the switch also needs the
fingers of each device merged in the netlist that the runs take (signoff's
``extracted`` key accepts the project's own netlist if it matches the
schematic and holds at least half of Magic's capacitance). The planted fault patches
only ``cells/preamp_core.spice``, so once the layout is in the runs it must
leave the same Cf units out of ``layout/preamp_core.tcl`` as well.

Traps
-----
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
core is larger than it needs to be, and the x and wl buses run about
700 um from the lag capacitor to the network. The script is long, because
it holds the four parts' procs as they passed on their own.
