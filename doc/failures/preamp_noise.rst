Preamp input noise over the limit
=================================

Symptom
-------
``preamp_noise`` read 4.80 uVrms at tt against the specification's 4 uVrms
once the inputs were biased through the PMOS chains.

Cause
-----
The noise was summed by device group from ``noise v(out) vel dec 50 100 4k
1000`` (the integrated per-device totals add up exactly to inoise_total).
At tt, with Cin at 80 pF, each side carried about 6.1 uV2 in its input device
(1/f about 4.7, gate shot noise of 0.11 nA about 1.2, thermal 0.15) and
3.8 uV2 in its chain, whose elements next to vbin run at the lowest current
and set both the drop and the noise. The loads and the rest add 0.25 uV2.

Attempts
--------
Each attempt ran ``signoff sim signoff/channel.toml preamp_noise --corner tt``.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - vn_uvrms at tt
   * - 1
     - Cin 16 x 5 pF, 12-element chains
     - 4.80
   * - 2
     - 24-element chains
     - 4.51
   * - 3
     - input pair 250 um / 3 um, chain current halved. The gate current rose
       from 0.113 to 0.164 nA because Vsg rose by 60 mV, so it was reverted.
     - 4.64
   * - 4
     - Cin 24 x 5 pF and Cf 6 x 91 fF a side, which divides both white
       current noises on the input node by (82/122)^2
     - 3.80

Result
------
The row is met at tt (3.80 uVrms) and ss_cold (3.12 uVrms) and missed at
ff_hot (4.97 uVrms), where the gate current is 0.30 nA and each side carries
7.5 uV2 in its input device and 4.6 uV2 in its chain. A larger pair lowers
the 1/f noise but raises the gate current (attempt 3), and the white part
falls only with more Cin or a larger chain drop. The row also fails at the
four crossing corners with fast PMOS (``doc/crossings.rst``, Input noise).
The row stays on ``signoff/pending`` with its best figure.
