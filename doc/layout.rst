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
60 to 45 fF, and out takes the top bus.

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
out1        about 160    inside preamp_ota                  10
==========  ===========  =================================  ==========

Most of the input load lies inside the parts (the Cin arrays' straps and
the pair's gate to tail), so it is no surprise; it adds about 0.5% to the
input node's capacitance. out1 carries 16 times its estimate, which moves
the OTA's second pole and must be judged by preamp_loop on the extracted
core.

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
