Integrator loop benches lost their common mode at ff_hot
========================================================

Symptom
-------
``int1_loop`` and ``int2_loop`` gave no figure at ff_hot. The held operating
point had an output common-mode error of -136 mV (integ1) and -195 mV
(integ2), over the bench's 20 mV bound, while the clocked transient ended
with the output common mode only 11 mV low.

Cause
-----
The benches held cmfb at the level sampled at the end of p2. In the
transient cmfb ripples by about 55 mV in each clock, and the output common
mode moves by hundreds of mV for 10 mV at cmfb, so the sampled cmfb level
did not reproduce the transient's output common mode in the static state.
At tt the error happened to be small.

Fix
---
After the summing nodes are trimmed, each cmfb holder is set by a 24-step
bisection over +-50 mV so that the held output common mode equals the
transient's at the end of p2. The common-mode error then reads -11 mV
(integ2) and -9 mV (integ1) at ff_hot, and the margins are 82 to 83 deg
(differential) and 112 deg (common mode).
