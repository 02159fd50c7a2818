Power-up over 1000 ms at ss_cold on the extracted core
======================================================

Symptom
-------
With the drawn core in the channel's runs (a scratch clone of 4690515 with
preamp_core's layout key in ``signoff/channel.toml`` and the cparasitic
wire loads taken out of preamp_core and preamp_ota),
``signoff sim signoff/channel.toml preamp_powerup --corner
tt,ss_cold,ff_hot`` gave start times of 339.69, 1109.06 and 115.16 ms,
against 210.44, 886.67 and 89.61 ms on the schematic. The own row
preamp_settling (at most 1000 ms) missed at ss_cold.

Cause
-----
Both power-up decks at ss_cold were rerun in ngspice with out, the inputs,
vbin, vpr, x, ls, wl and three nodes of each chain written out. vbin, vpr,
vbp and vbn agree to 0.1 mV. The inputs settle 35.5 mV above vbin on the
extracted core and 42.4 mV above it on the schematic, so the chains carry
less current there, and that current is the input pair's gate current.
From 0.2 s on, the inputs climb more slowly (0.272 against 0.291 V at
0.3 s), and out leaves the supply about 50 ms later.

The pair is the same 100 fingers of 5 um by 1 um in both netlists. Magic
writes every transistor with ``pre_layout=0``, which in the kit's PSP
parameters shortens the gate overlap ``lov`` of an sg13_lv_pmos from 25.3 to
16.4 nm. The overlap share of the gate tunnelling current falls with it, and
no extracted element gives it back. The schematic with ``pre_layout=0`` on
xm2 and xm3 of preamp_ota alone settles its inputs at 0.3453 V (extracted
0.3448, schematic 0.3517) and starts in 1056.6 ms (extracted 1109.1), so
the drawn wiring, 0.65 pF on each input, accounts for the small rest.

The last 35 mV of the inputs' climb, above vbin, is driven by the gate
current alone, against the chain. out then follows the lag well wl, which
settles with a time constant of about 0.19 s at ss_cold.

Fix
---
The lag capacitor goes from two 5 pF units to one, so the lag pole moves
from near 2 Hz to near 4 Hz at tt. It changes no DC level, so the offset
stays as it was, and the noise band starts at 100 Hz, far above the pole.
In the same scratch decks the start at ss_cold fell from 1109.06 to
860.83 ms on the extracted core, and from 886.42 to 711.07 ms on the
schematic. On the drawn core with one unit, its Cin dummies tied to vss
and the merged netlist of ``make extract``, ``signoff sim
signoff/channel.toml preamp_powerup --corner tt,ss_cold,ff_hot`` reads
245.46, 861.64 and 106.99 ms. The core also loses 3,334 um2 of MIM and
59.5 um of width.
