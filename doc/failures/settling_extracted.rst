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
preamp_settling (at most 1000 ms) misses at ss_cold, so the channel keeps
the schematic of the core until this is mended.

Cause
-----
Found in part. Both power-up decks at ss_cold were rerun in ngspice with
out, nnon, ninv, wl and ls written out. In both, out sits at the supply
while the inputs climb through the chains, and leaves it once they come
near their level. On the schematic the inputs reach 0.344 V at 0.54 s and
settle at 0.3517 V. On the extracted core they reach 0.329 V at 0.58 s and
settle 7 mV lower, at 0.3448 V, so out leaves the supply about 50 ms later,
and the lag then takes about as long as before. The extracted core differs
in the 0.65 pF of wiring on each input (small against Cin's 120 pF) and in
the chain elements as drawn: generator cells of 16 and 8 fingers with their
inner contacts left floating, whose junction areas are not the schematic's
ad and as. Which of the two slows the climb and lowers the inputs' level
was not split.

Fix
---
Not yet. The next step is an ``op`` of one chain on both netlists at
ss_cold, element by element, to find where the drop and the leakage
differ.
