Chain gate bias out of range at ss_cold
=======================================

Symptom
-------
vpr sits at 16 mV at ss_cold (0.137 V at tt, 0.308 V at ff_hot, ``op`` of
``preamp_ac`` at each corner), and the
25-element replica carries 3.2 nA instead of about 13 nA.

Cause
-----
vbin is 0.31 V at ss_cold, less than the Vsg that the replica needs at the
current of xm12, so xm12 drops into triode.

Status
------
Not fixed. Each chain element still runs at 0.13 nA against 0.032 nA of
gate current at ss_cold, a margin of 4, and f_low is 4.9 Hz. Any change
that raises the element current at ss_cold also raises it at tt and ff_hot,
where it sets f_low and the chain noise. The item stands on the pending
list.
