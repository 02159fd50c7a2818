Test logic idle after a second analysis
=======================================

Symptom
-------
With an ``op`` ahead of the ``tran`` in the test deck, ngspice printed
"mismatched XSPICE/co-simulator input counts: 4/0", and mrst and frame
stayed low for the whole run.

Cause
-----
d_cosim starts Icarus once per ngspice process. The second analysis of the
same run finds no ports on the model, and the logic stays idle without an
error.

Fix
---
The channel decks run a single ``tran`` and take every figure from it.
``benches/prodtest_cosim.inc`` carries the warning.
