Preamp THD bench too slow
=========================

Symptom
-------
At the configuration's tolerances (gear, reltol 1e-4) the 5 ms transient of
``preamp_thd`` needed about 630 time points a clock, about 2.4 hours a run.
With the trapezoidal method at reltol 1e-3 it still took about 40 minutes,
and then stopped at 1.29 ms with "timestep too small, trouble with node
vdd".

Cause
-----
Every clock edge of clockgen and of the sampler switches costs about 60
time points at 20 to 60 ps. vdd was fed through 0.5 ohm with no capacitor,
so every edge put a current step on a node with almost no capacitance,
where trapezoidal integration rings.

Fix
---
The deck sets method=trap, reltol=1e-3 and trtol=14 for itself, with tmax
50 ns, about 75 points a clock. Against gear at 1e-4 the sampled output
moved by under 0.04 mV over the first 20 us, small next to the 0.2 mV that
-60 dB means at 200 mV. The bench supply has 100 nF of decoupling, as the
other bench sources have. A run takes about 22 minutes at tt.
