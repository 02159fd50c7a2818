THD figure read the start-up period
===================================

Symptom
-------
``preamp_thd`` printed -61.48 dB at tt (``signoff sim signoff/channel.toml
preamp_thd --corner tt``), while the same ``thd.txt`` read from
1 ms on gave -69.05 dB, with HD3 to HD5 near -92 dB instead of -66 dB.

Cause
-----
``scripts/thd.tcl`` computed the start of the record as ``drop / tone`` with
both options holding integers (1 and 1000), and Tcl's integer division gave
0. No period was dropped, and the release of the preamp from its starting
levels leaked into the FFT. The synthetic records of the tests were clean
from t = 0, so no test saw it.

Fix
---
The division is done in floating point, and the test
``thd_settling_dropped`` feeds a record whose first period carries a
settling ramp that must not reach the figure (it read -37.5 dB before the
fix).
