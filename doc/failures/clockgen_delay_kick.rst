Clock delay nodes kicked past the rails
=======================================

Symptom
-------
The test bench stopped at ss_cold with "Timestep too small" at 281.266 us
(35.172 us with tstep 10 ns), both times 16 ns after a falling clock edge
while p2 was still high. At tt every run completed.

Cause
-----
The non-overlap and early-phase delays were inverters of 0.3/0.6 um at
L = 2 to 5 um, and each delay node was loaded by nothing but the next gate.
Such a node cannot absorb the charge that the next stage's gate-drain
capacitance couples in while its input ramps slowly, so it overshoots until
the weak long device pulls it back. In a by-hand deck of the clock generator
loaded by the whole modulator (not kept in the repository), at ss_cold d5 went 0.41 V above vdd and 0.38 V below
ground, and in the whole channel Newton gave up on one of these turns.

Fix
---
Every delay stage is now an L = 0.5 um inverter (0.3/0.6 um) driving a MIM
load that sets its delay: 250 fF on d1, e1, d5 and e3, and 75 fF on d3 and
e2. In the same by-hand deck the delay nodes stay within 6 mV of the rails
at tt, ss_cold and ff_hot, and the non-overlap is 10.2 ns at tt, 15.2 ns at ss_cold, 7.9 ns at
ff_hot and 6.3 ns at ff, 1.32 V, -20 C, its smallest. In the CI run of
cc8e9d8 the test bench counted exactly the ideal number of ones in every run
at ff_hot and in two of three at ss_cold; the third stopped for another
reason (``xspice_trtol.rst``).
