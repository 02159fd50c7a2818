Preamp drift read as distortion
===============================

Symptom
-------
``scripts/thd.tcl`` took the FFT of the 4096 samples through a rectangular
window with only the mean removed. A synthetic record with no distortion at
all, a 200 mV tone on a 20 mV offset that decays with 5 ms, reads -52.3 dB
that way (test ``thd_rectangular_drift``), well above the -60 dB limit.

Cause
-----
The preamp's input bias chains conduct a current that is exponential in
their tap voltage, and the 1 mV tone shifts the DC level of ``out``. That
shift settles with the high-pass time constant, which is 5 to 32 ms for a
corner between 34 and 5 Hz. A tone started at zero phase adds a high-pass
transient of the same sign. The decay is not periodic in the 4 ms record,
and its spectrum falls off only as 1/f, so it reaches the bins of
harmonics 2 to 5.

Fix
---
``measure::remove_drift`` fits a Legendre polynomial of degree 4 in time
(offset and drift) by least squares, jointly with the tone and harmonics 2
to 5 on their exact bins, and subtracts only the polynomial. The FFT in
``measure::thd_db`` is unchanged. Real harmonics are taken up by their own
terms of the fit and stay in the record. An exactly periodic record fits
with zero drift, and its figure does not change. The degree is the
``-degree`` option of ``thd.tcl``.

Tests
-----
The cases below are in ``tests/run.tcl``. The drift is 20 mV at t = 0 and
the ramp is 2 mV/ms, on a 200 mV tone at 1 kHz.

=============================  ==========================================  =================
Test                           Record                                      Expected (dB)
=============================  ==========================================  =================
``thd_drift_slow``             decay with 30 ms, pure tone                 below -100
``thd_drift_fast``             decay with 5 ms, pure tone                  below -100
``thd_drift_linear``           ramp, pure tone                             below -100
``thd_drift_fast_third``       decay with 5 ms, HD3 at -60 dB              -60.2 to -59.8
``thd_drift_falling_third``    falling decay and ramp, HD3 at -60 dB       -60.2 to -59.8
``thd_drift_slow_second``      decay with 30 ms and ramp, HD2 at -60 dB    -60.2 to -59.8
``thd_drift_double``           decay with 5 ms, HD2 at -54 dB              -54.2 to -53.8
``thd_rectangular_drift``      decay with 5 ms, without the fit            -54 to -50
``thd_removed_drift``          the same samples with the fit               below -100
``thd_periodic_unchanged``     HD3, HD6 and HD7 at -60 dB, no drift        within 0.1 of
                                                                           the plain figure
=============================  ==========================================  =================

A degree that is not a whole number from 0 is an error, as are a missing
``SIGNOFF_VDD``, a missing or garbled ``thd.txt`` and a short record. Each of
the drift cases fails with the fit left out (``-degree 0``).

Figures
-------
``signoff sim signoff/channel.toml preamp_thd --corner tt`` on commit
c902a65 read -67.87 dB with the fit. The script of commit 7dc786c read
-68.51 dB on the same ``thd.txt``. The fitted drift spans only 0.38 mV over
that record, and the difference is mostly HD2 (-68.6 dB before, -68.0 dB
after), which the drift's leakage had partly cancelled. Degrees 2 to 6 all
read -67.86 to -67.87 dB on it. The ss_cold and ff_hot corners have not been
run with the fit.
