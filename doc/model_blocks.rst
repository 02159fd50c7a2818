Block runs for the model
========================

The real-number model of the channel takes its parameters from five short
transistor runs at the corner that it models. Each run is a plain ngspice deck
under ``benches/`` that prints its figures as ``name = value``. A figure that
the deck could not measure is not printed at all, so the model's bench stops on
the missing name rather than taking a default.

Every deck starts from a defined state. The switched-capacitor nodes of the
integrators (the CMFB control node and the OTA summing nodes) have no DC path,
so an operating point alone leaves them to gate leakage, and ngspice may then
fall back to a transient operating point. We avoid that in one of two ways:

- Held decks run a clocked transient first, freeze the clocks in the
  integrating phase (p2), and hold those nodes at their transient levels
  through bench-only 100 Mohm resistors. They run through
  ``spice::held_start`` in ``scripts/spice_lib.tcl`` (the same procedure that
  ``scripts/loop_start.tcl`` calls for ``int1_loop`` and ``int2_loop``). It runs
  the deck's transient alone up to the time at which the deck reads its held
  levels, writes every node's level there as ``.nodeset`` and then runs the
  whole deck, so that each ``.op`` starts next to the settled state. It fails
  when any analysis of either run fell back to a transient operating point
  (ngspice notes ``Transient op started`` in the log).
- Transient decks start from zero supply with ``uic``: supplies, references
  and bias currents ramp up over 1 us, so no operating point is needed.

The preamp deck uses the settled start of ``scripts/preamp_start.tcl``, as the
other preamp benches do.

The runs
--------

``benches/model_ota1.sp`` holds integ1 in p2 with its summing nodes at 0.6 V,
loaded by integ2's input branches, exactly as the 0.6 V case of ``int1_loop``.
The common-mode holder is trimmed until the held output common mode equals
the transient's, and ``cm_err_mv`` is that common mode against vcm. The
open-loop gain is the ratio of the differential output to the differential
summing-node voltage in an ``.ac`` driven through the summing-node holders,
so it is the OTA's gain under the integrator's own load. ``ota1_a0_db`` is
that gain at 10 Hz. Above about 10 MHz the ratio flattens near 0 dB through
the feedthrough of Ci, so ``ota1_gbw_mhz`` is the gain-bandwidth product at
1 MHz, where the gain falls at 20 dB a decade (the deck checks that the phase
there is within 10 degrees of -90). For the noise, the summing-node holders
are switched to noiseless 1 ohm resistors at the held levels, so the output
noise is the OTA's own times its gain, and ``.noise`` refers it to the p-side
holder, which gives the differential input density. The density is modelled
as white^2 + K/f with both terms solved from the densities at 1 kHz and
1 MHz. The deck also prints how far that model misses the density at 100 Hz
and 3.98 kHz (``ota1_fit_100_pct``, ``ota1_fit_4k_pct``); both are under
0.02% at every corner.

``benches/model_ota2.sp`` is the same for integ2, loaded by 4 um x 4 um MIM
capacitors as in ``int2_loop``, without the noise run.

``benches/model_step.sp`` clocks integ1 (loaded as above) and integ2 from
zero supply, with integrator reset for the first three clocks. From then on
the input swaps between vcm + vref/2 and vcm - vref/2 on each clock with the
DAC against it, so each integrating phase moves the differential output by
0.4 V, down in one clock and up in the next. The fifth clock's p2 (a fall) and
the sixth's (a rise) are measured. When p2 closes, the bottom plates' jump
first kicks the output about 0.3 V against the step through Ci, so the slew
rate is the largest rate of the differential output in the step's direction
within p2, and the figure is the smaller of the two steps. The settling time
constant comes from the exponential tail: the error as a fraction of the step
falls through 10% and then 1%, and tau is the time between those two last
crossings over ln 10, the larger of the two steps. The record is resampled to
0.2 ns before the rate is taken.

``benches/model_comparator.sp`` runs two comparators from zero supply, strobed
at the p1 timing of clockgen with 0.5 ns edges behind 200 ohm, each input fed
through 1 kohm with 0.5 pF (integ2's output), and each bit loaded by the DAC
switches of all four input branches. One sees a differential ramp from -1 mV
to +1 mV over 20 clocks, the other the same ramp falling, so each decision
moves 0.1 mV. The trip point of each ramp lies halfway between its level at
the strobe that flipped the bit and at the one before, and ``cmp_offset_mv`` is
the mean of the rising and falling trip points (the differential input at
which the bit flips). As a check, the tt deck was run once more by hand with a
0.3 mV source in series with the p input of both comparators, and it read
0.300 mV. An offset beyond 1 mV gives no figure.

``benches/model_preamp.sp`` is the circuit of ``preamp_noise`` (the electrode
resistors noiseless) with the analyses of ``preamp_ac``. ``pre_gain_db`` is the
gain from the electrode at 1 kHz, and the corners are 3 dB under the peak.
``pre_noise_uvrms`` is the input noise integrated from 100 Hz to 4 kHz and
equals ``preamp_noise.vn_uvrms`` at every corner (3.65613, 3.08723 and
4.61489 uV in the whole CI run of 9d43966). The white level
``pre_white_nv`` is solved with a 1/f term from the densities at 1 kHz and
100 kHz. Below about 300 Hz the bias chains add noise that falls faster than
1/f, so ``pre_flicker_v2`` is the K that gives the measured power over 100 Hz
to 4 kHz with that white level, and ``pre_flicker_1k_v2`` is printed beside it
as the slope at 1 kHz alone.

Figures
-------

Commit de6c21c (cells as in 9d43966), schematic of the modulator cells and
the extracted preamp core, no mismatch. The runs used a scratch configuration
that includes ``signoff/channel.toml`` and adds one bench a deck::

    [[bench]]
    name = "model_ota1"
    command = "tclsh scripts/loop_start.tcl -deck benches/model_ota1.sp"
    cell = ["ota", "sampler"]

(``model_ota2`` likewise; ``model_preamp`` through ``scripts/preamp_start.tcl``
with ``cell = ["preamp_core", "sampler", "testmux"]``; ``model_step`` and
``model_comparator`` as plain ``deck =`` benches), each run as
``signoff sim build/blocks.toml BENCH --corner tt,ss_cold,ff_hot --samples 0``.

================================  ==========  ==========  ==========
Figure                            tt          ss_cold     ff_hot
================================  ==========  ==========  ==========
ota1_a0_db                        52.79       54.34       51.76
ota1_gbw_mhz                      9.94        9.51        10.28
ota1_white_nv (nV/sqrt(Hz))       20.95       18.59       24.07
ota1_flicker_v2 (V^2)             1.395e-10   1.192e-10   1.676e-10
cm_err_mv (OTA1)                  -0.32       -2.54       4.09
ota2_a0_db                        52.46       54.79       51.14
ota2_gbw_mhz                      12.45       11.67       13.02
ota1_slew_vus                     34.3        28.0        42.1
ota2_slew_vus                     18.8        13.5        22.0
ota1_tau_ns                       22.7        29.3        20.0
ota2_tau_ns                       19.0        22.5        17.2
cmp_offset_mv                     0.00        -0.05       0.00
pre_gain_db                       45.82       45.72       45.64
pre_flow_hz                       12.43       3.33        26.94
pre_fhigh_khz                     44.31       36.33       55.47
pre_white_nv (nV/sqrt(Hz))        12.43       12.53       12.29
pre_flicker_v2 (V^2)              3.460e-12   2.418e-12   5.614e-12
pre_noise_uvrms                   3.656       3.087       4.615
================================  ==========  ==========  ==========

CPU time of each run, in seconds (one thread, measured by ``time`` around the
command or around ``signoff sim`` of one corner):

================  ====  =======  ======
Run               tt    ss_cold  ff_hot
================  ====  =======  ======
model_ota1        23    22       19
model_ota2        11    12       12
model_step        14    14       14
model_comparator  23    25       24
model_preamp      12    6        17
================  ====  =======  ======

What the figures say
--------------------

The loop crossover of ``int1_loop`` over ``ota1_gbw_mhz`` gives a feedback
factor near 0.64, and 1/(2 pi x crossover) is 25 ns at tt against 22.7 ns for
``ota1_tau_ns``, so the small-signal figures agree with each other. The DC
gain of both OTAs is 51 to 55 dB, which leaves a static integrator error of
about 0.4% at beta 0.64. Both OTAs slew well above the 3 V/us that a
0.1% step in the 450 ns integrating phase needs.
OTA1's 1/f coefficient integrates to K ln 40 = 6.2e-10 V^2 over 100 Hz to
4 kHz at ff_hot (25 uVrms, 23 uVrms at tt), over the 15 uVrms that the
modulator's noise budget gives OTA1's input 1/f noise. Input devices of
16 um^2 alone would give about 1.75e-10 V^2, and the measured density also
carries the PMOS loads' flicker noise. The model bench still reads 73.69 dB
of SNDR at ff_hot with it (``doc/model.rst``). The comparator's offset is under 0.1 mV without mismatch, as a
symmetric StrongARM should be.
