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
where it sets f_low and the chain noise. It moves no row of the
specification, so it stands as the open finding D2 in
``doc/design_review.rst`` rather than on ``signoff/pending``.

Attempts
--------
Three changes of the bias were run (``signoff sim signoff/channel.toml
preamp_ac preamp_noise preamp_loop --corner tt,ss_cold,ff_hot --samples 0``
on scratch copies of the working tree on be7c054, vpr from the settled
start's nodesets). Each put a chain with a replica of its own in the
vpr branch, of the sizes below, so that the sink could stay in saturation;
before, noise was 3.8046, 3.1234 and 4.9748 uVrms and f_low 13.46, 3.88 and
28.19 Hz:

=====================================  =======================  ==========================  =========================
Attempt                                vpr tt / ss / ff (V)     noise tt / ss / ff (uV)     f_low tt / ss / ff (Hz)
=====================================  =======================  ==========================  =========================
E: replica 8u/1u, lag 0.4u/1u          0.259 / 0.090 / 0.428    3.8211 / 3.2041 / 5.3389    14.8 / 8.34 / 69.9
Ma: replica 1u/2.5u, lag 0.15u/7.5u    0.033 at ss only         3.8307 / 3.1585 / 5.0798    14.7 / 6.31 / 32.9
Mb: replica 4u/10u, lag 0.6u/30u       0.175 / 0.033 / 0.351    3.8288 / 3.1667 / 5.0028    13.99 / 5.72 / 43.1
=====================================  =======================  ==========================  =========================

Each raised the input noise at every corner, and none lifted vpr at
ss_cold above 0.09 V (vpr of Ma was read at ss_cold only). In E the replica's Vsd at
ff_hot fell to 19 mV and the chains no longer tracked it.

A fourth attempt, W, widened every device whose gate is on vpr to keep the
element current and lift vpr: elements and replica at W/L 10 (10u/1u, the
same gate area as 1u/10u), with a limiter in series under xm12 (an NMOS
mirror, 16 to 1, of one 1u/10u PMOS at Vsg = vbin) that would keep the
ss_cold current near its present value. It was run as an ``.op`` of the
bias cell alone beside the present one, on the corner headers that
``signoff sim`` writes, with one element of each kind at 1 mV as a probe:

==========  ===================  ==================================  ===========================
Corner      vpr now / W (V)      element at 1 mV, now / W (pA)       replica Vsd in W (mV)
==========  ===================  ==================================  ===========================
tt          0.137 / 0.265        20.0 / 20.6                         110
ss_cold     0.016 / 0.101        5.7 / 13.1 (limiter at 7.5 nA)      208
ff_hot      0.308 / 0.429        24.3 / 61.5                         16
==========  ===================  ==================================  ===========================

vpr rose to 0.10 V at ss_cold, but at ff_hot the wide replica needs only
16 mV of Vsg for its current, so it leaves saturation (its Vsd is its Vsg)
and the elements, biased from it, carry 2.5 times the intended current.
Lifting vpr at ss_cold by 0.1 V needs the element W/L about 30 times
larger, and keeping the replica in saturation at ff_hot allows at most
about 3 times. W was not taken further.

Why it is out of reach with this vbin
-------------------------------------
A chain element's gate can go no lower than vss, so its Vsg is at most
vbin, 0.31 V at ss_cold. The replica current that sets 0.5 nA an element
needs more Vsg than that at ss_cold, so vpr would have to sit below vss;
and a sink in saturation (vpr above about 0.1 V) leaves the element under
its gate current there. A mend needs vbin raised at ss_cold, which takes
headroom from the pair's tail at 1.08 V, or an element current that tracks
the gate current rather than the beta multiplier. Neither has been built,
so the finding stays open.

