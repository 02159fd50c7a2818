An integrator loop bench reached an operating point only by the fallback
=========================================================================

Symptom
-------
In the whole CI run of 7a6f478, and again in that of 9d43966, one ``.op`` of
``int1_loop`` at ss_cold converged only after dynamic gmin, true gmin and
source stepping had failed, through ngspice's transient operating point
(``Note: Transient op started`` in the log). The figures were printed as
usual, so nothing failed.

Cause
-----
The failing ``.op`` was the second step of the 24-step bisection of the cmfb
holder, 25 mV from the trimmed level. The output common mode moves by
hundreds of mV for 10 mV at cmfb, so that probe rails the outputs, and Newton
does not find the railed state from its default start. Nodesets from the
settled transient alone did not help: the same ``.op`` still fell back, since
the railed state lies far from them.

Fix
---
Every ``.op`` of the loop decks now starts from nodesets at the settled
transient's levels (``scripts/loop_start.tcl``), and the cmfb holders move
by secant steps of at most 2 mV, which converge within 20 uV of output common
mode in a few steps and never rail the output. The script fails when any
analysis falls back. At tt, ss_cold and ff_hot no log holds the fallback, and
the figures agree with the bisection's within 0.03 mV and about 0.001 deg
(``doc/model_blocks.rst`` gives the command).
