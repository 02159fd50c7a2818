Preamp output 50 mV low at ff_hot
=================================

Symptom
-------
At ff_hot out sat at 0.550 V, on the 50 mV bound of the benches' check.

Cause
-----
Both chains had their n-well on vbin. The inverting chain ends on x, which
sat a few mV below vbin, so its elements ran further into body bias,
conducted less and dropped more than the non-inverting chain. The divider
returned that difference to out multiplied by its ratio.

Fix
---
The inverting chain has its own n-well on x. out is now 0.577 V at ff_hot,
0.602 V at tt and 0.606 V at ss_cold (``op`` of ``preamp_ac``). The 23 mV
left at ff_hot comes from the 0.5% difference in gate current between the
two input devices and the OTA's offset, both multiplied by the divider.
Mismatch samples of out are not run yet and stand on the pending list.
