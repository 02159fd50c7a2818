Preamp inputs pulled off their bias by gate current
===================================================

Symptom
-------
With the plan's twelve-element pseudo-resistor stacks, ``preamp_ac`` printed no
figure at tt. The operating point failed, the transient fallback left both
inputs near 0.07 V and out at 0.27 V, and the input pair was in triode.

Cause
-----
The sg13_lv PMOS pair (500 um / 1 um in 100 fingers) has a thin gate oxide. At
its working bias it sources about 0.1 nA of tunnelling current into each input
at tt and 0.25 nA at ff_hot (PSP ``igs``/``igd``, mostly the overlap
component). A twelve-element diode-connected stack carries about 0.1 pA with
less than 0.1 V across it at tt (``dc`` sweep of one stack), so no operating
point exists near vbin. The same current also has full shot noise, which the
model includes; through 20 pF of Cin it alone would add about 4 uVrms to each
input over 100 Hz to 4 kHz.

Any element that carries a current I with a drop D has a small-signal
resistance of at most about D/I, so a passive element in place of the stack
cannot give f_low under 100 Hz with Cf = 100 fF, I = 0.1 nA and D = 0.1 V.

Fix
---
- Each input is biased through a chain of 24 PMOS elements whose gates sit on
  ``vpr``. The bias cell makes ``vpr`` with a 25-element replica fed by about
  15 nA, so every element conducts about 1 nA at each corner, well above the
  gate current, and the chain drops about 35 to 70 mV.
- The inverting chain returns to the tap ``x`` of a rhigh divider from ``ls``
  to ``vbin`` (about 16 to 1). The divider multiplies the chain's resistance
  for the high-pass corner while the chain still carries the gate current.
  Matched chains on the two inputs keep out at vcm.
- Cin grew to 16 x 5 pF a side and Cf to 4 x 91 fF, which divides the gate
  shot noise by four.

Result (``signoff sim signoff/channel.toml preamp_ac --corner tt``): gain
46.02 dB, f_high 14.2 kHz, f_low 19.5 Hz. The noise row is still missed, see
``preamp_noise.rst``.

Costs
-----
The output offset is the divider ratio times the mismatch of the two chain
drops and gate currents, so it must be checked with mismatch samples. Cin now
takes about 0.11 mm2 of MIM.
