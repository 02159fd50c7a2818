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
  ``vpr``. The bias cell makes ``vpr`` with a 25-element replica fed from the
  beta multiplier, so every element conducts a current set by the bias
  rather than by its own leakage: 0.54 nA at tt, 0.13 nA at ss_cold and
  0.78 nA at ff_hot, 4.8, 4.0 and 2.6 times the gate current. The chains
  drop 48, 42 and 72 mV.
- The inverting chain returns to the tap ``x`` of a rhigh divider from ``ls``
  to ``vbin`` (7 x 300k over 100k, about 22 to 1). The divider multiplies the
  chain's resistance for the high-pass corner while the chain still carries
  the gate current. Matched chains on the two inputs keep out at vcm.
- Cin grew to 24 x 5 pF a side and Cf to 6 x 87 fF, which divides the gate
  shot noise and the chain noise on the input node.

Result (``signoff sim signoff/channel.toml preamp_ac --corner C``): gain
45.99, 45.87 and 45.84 dB, f_high 14.0, 11.0 and 18.1 kHz, f_low 16.7, 4.9
and 33.6 Hz at tt, ss_cold and ff_hot. The noise row is still missed at
ff_hot, see ``preamp_noise.rst``.

Costs
-----
The output offset is the divider ratio times the mismatch of the two chain
drops and gate currents, so it must be checked with mismatch samples. Cin
takes about 0.16 mm2 of MIM.
