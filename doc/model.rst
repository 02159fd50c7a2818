The channel model
=================

The channel model is a real-number SystemVerilog description of the preamp
and the modulator, run in Icarus (``iverilog -g2012``). It steps once per
clock at 1.024 MHz, the way the switched-capacitor loop itself works, and
takes every number from the block runs of the same corner: gains, corners,
noise densities, OTA DC gain, GBW, slew rate and settling time constant, and
the capacitors. It gives three things: the bitstream of the modulator for a
tone at its input (SNDR at -6 dBFS), the bitstream of the whole channel for a
tone at the electrode, and the count of the production test through the
real ``rtl/prodtest.sv``.

.. list-table:: Files
   :header-rows: 1

   * - File
     - Content
   * - ``model/model_params.sv``
     - clock rate, Boltzmann constant, plusarg readers
   * - ``model/noise_source.sv``
     - seeded white Gaussian generator (class ``gaussian_source``)
   * - ``model/flicker_noise.sv``
     - 1/f source built from first-order sections
   * - ``model/preamp_model.sv``
     - preamp, electrode to out - vcm
   * - ``model/integrator_model.sv``
     - SC integrator with DAC, both integrators
   * - ``model/comparator_model.sv``
     - comparator
   * - ``model/modulator_model.sv``
     - the loop: two integrators and the comparator
   * - ``model/model_tb.sv``
     - testbench for the modes sndr, channel and test
   * - ``scripts/sndr.tcl``
     - SNDR of a one-bit stream

Timing
------
The model follows the phases of clockgen. p1 (sampling) is the low half of
clk and p2 (integrating) the high half. Every voltage is differential and
relative to vcm.

.. list-table:: Events in one clock
   :header-rows: 1

   * - Edge
     - Phase boundary
     - What the model does
   * - rising
     - end of p1
     - Cs1 holds the input, Cs2 holds integrator 1's output, prodtest reads bit
   * - falling
     - end of p2
     - both integrators reach their new outputs with the bit of the last clock
   * - falling + 1 ns
     - start of p1
     - the comparator decides on integrator 2's new output

The preamp and the tone source compute their value for the next rising edge
during the clock before it, so the sampled value never races with the edge.

Preamp
------
The preamp is a gain with one first-order high-pass corner (pre_flow_hz) and
one first-order low-pass corner (pre_fhigh_khz), from the electrode to
out - vcm. Both corners are bilinear sections at the clock rate, prewarped to
their own frequency, so a corner sits exactly where the block run put it.
With c = 1/tan(pi f_corner / fs) for each corner, one sample is

.. code-block:: text

   e[n]  = electrode[n] + white noise + 1/f noise
   lp[n] = (e[n] + e[n-1] - (1 - c_high) lp[n-1]) / (1 + c_high)
   hp[n] = (c_low (lp[n] - lp[n-1]) - (1 - c_low) hp[n-1]) / (1 + c_low)
   out[n] = G hp[n]

G is chosen so that the discrete response at 1 kHz equals pre_gain_db. The
input noise density is pre_white_nv^2 + pre_flicker_v2 / f at the electrode.
The white part is drawn with variance pre_white_nv^2 fs/2 a sample and the
low-pass corner limits it as the amplifier does. At the start the sections
are set to the steady state of the electrode tone, and of the present level
of the 1/f source held as DC, so the high-pass corner (13 ms at 12.4 Hz)
leaves no transient in the record.

Integrators
-----------
Both integrators are one module, ``integrator_model``, with its parameters
read under its own index (cs1_pf or cs2_pf, and so on). At the end of p1 Cs
holds the input with the kT/C noise of that phase. At the end of p2 the
output moves toward

.. code-block:: text

   target = leak * vout + gain * (sampled - d + n_p2 + n_ota)
   d      = +vref when bit is 1, -vref when bit is 0
   beta   = Ci / (Ci + Cs)
   leak   = (A + 1) / (A + 1 + Cs/Ci)
   gain   = (Cs/Ci) A / (A + 1/beta)

where A is the OTA's DC gain. These follow from charge conservation at a
summing node at -vout/A. With A = 1000 (60 dB) and Cs/Ci = 0.5 the leak is
0.9995 and the gain 0.49925.

The step s = target - vout is then taken over the half clock T/2 = 488.3 ns
with slewing and linear settling. With tau the settling time constant and SR
the slew rate of the differential output:

* if \|s\| <= SR tau, the output settles linearly and moves by s (1 - exp(-T/(2 tau)));
* otherwise it slews for t0 = \|s\|/SR - tau and settles linearly for the rest,
  ending \|s\| - SR tau exp(-(T/2 - t0)/tau) from where it started, with the sign of s;
* if t0 exceeds T/2 it slews the whole half clock and moves by SR T/2.

At the typical numbers (tau 25 ns, 5 V/us) integrator 1's largest step of
about 0.3 V slews for 35 ns and leaves no error that the record can see.

kT/C noise is drawn for each phase with variance 2kT/Cs, which is kT/Cs on
each side of the differential pair. Over both phases that is 4kT/Cs a clock,
or 4kT/(Cs OSR) in the band: 8.6e-11 V2 for Cs1 at 27 C, 83.7 dB under a
0.2 V tone. Integrator 1 also takes the input noise of its OTA. The white
part (ota1_white_nv) is sampled at the end of p2 through the closed loop,
whose bandwidth is beta GBW, so it enters as one white sample a clock with
variance ota1_white_nv^2 (pi/2) beta GBW and folds evenly into the band from
0 to fs/2. At the typical numbers this is 2.4e-9 V2 a sample, 90 dB under
the tone. The 1/f part (ota1_flicker_v2) lies in the band and enters as it
is; integ1 has no correlated double sampling.

mrst shorts Ci1 and Ci2, so while it is high both outputs are held at zero.

Comparator
----------
bit is 1 when integrator 2's output lies above cmp_offset_mv. The model has
no hysteresis and no metastability.

Noise generators
----------------
Each noise source draws from its own stream of MRG32k3a, a combined
recursive generator that runs exactly in double arithmetic, with
Box-Muller for the Gaussian. The stream's start is mixed from the run's seed
and a fixed stream number, so a run repeats exactly for a given seed and no
two sources share a sequence. A 1/f density K/f is built from seven
first-order low-pass sections on white noise, with corners at 0.1 Hz, 1 Hz
and so on to 100 kHz. Each section carries K ln 10, the power of one decade
of 1/f noise, and the sum follows K/f within 0.3 dB from 1 Hz to 20 kHz.
Every section starts from a draw of its stationary distribution.

Modes and outputs
-----------------
In modes sndr and channel the testbench runs a warm-up of 4096 clocks (4 ms),
then writes ``clocks`` bits to the file given by ``+out``, one 0 or 1 a line,
each read at the rising edge as the logic sees it. It then prints the peak
differential outputs of both integrators over the record
(``integrator1_peak_v``, ``integrator2_peak_v``). In sndr the tone
(``amplitude`` in V peak, differential) drives the modulator directly; in
channel it drives the electrode.

In mode test the testbench wraps ``rtl/prodtest.sv`` around the modulator and
drives it as ``benches/test.sp`` does: the logic is in reset until 1.5 us and
test rises at 2.5 us, with the first rising clock edge at 488.28 ns. The
modulator's input is vtest once test is high, and prodtest's mrst resets both
integrators. The count is decoded from sdo while frame is high, both read on
the falling edge, and ``model_count = N`` goes to the console and to the
``+out`` file. A frame that is not exactly 9 clocks long, an unknown level on
sdo or frame, or no complete frame within 512 clocks ends the run with a
non-zero exit.

Parameters
----------
Every parameter is a plusarg and must be given; there is no default. A
missing, empty or unreadable value ends the run at time 0 with a message that
names it and a non-zero exit. Note that ``$value$plusargs`` takes the first
match, so a value that replaces one from a list must come before the list.

.. list-table:: Parameters
   :header-rows: 1

   * - Name
     - Unit
     - Read in
     - Source
   * - pre_gain_db
     - dB
     - channel
     - preamp .ac, gain at 1 kHz from the electrode
   * - pre_flow_hz
     - Hz
     - channel
     - preamp .ac, -3 dB high-pass corner
   * - pre_fhigh_khz
     - kHz
     - channel
     - preamp .ac, -3 dB upper corner
   * - pre_white_nv
     - nV/sqrt(Hz)
     - channel
     - preamp .noise, white density referred to the electrode
   * - pre_flicker_v2
     - V2
     - channel
     - preamp .noise, K of the K/f term referred to the electrode
   * - cs1_pf, ci1_pf
     - pF
     - all
     - netlist (integ1)
   * - ota1_a0_db
     - dB
     - all
     - OTA .ac in the held integrating phase, differential DC gain
   * - ota1_gbw_mhz
     - MHz
     - all
     - OTA .ac in the held integrating phase, unity-gain frequency
   * - ota1_slew_vus
     - V/us
     - all
     - integrator step, slew rate of the differential output
   * - ota1_tau_ns
     - ns
     - all
     - integrator step, small-signal settling time constant in p2
   * - ota1_white_nv
     - nV/sqrt(Hz)
     - all
     - OTA .noise in the held integrating phase, differential input white density
   * - ota1_flicker_v2
     - V2
     - all
     - OTA .noise in the held integrating phase, differential input K of K/f
   * - cs2_pf, ci2_pf
     - pF
     - all
     - netlist (integ2)
   * - ota2_a0_db, ota2_gbw_mhz
     - dB, MHz
     - all
     - as for OTA1
   * - ota2_slew_vus, ota2_tau_ns
     - V/us, ns
     - all
     - as for OTA1
   * - cmp_offset_mv
     - mV
     - all
     - comparator offset (trip point of integrator 2's output)
   * - temp_c
     - C
     - all
     - corner
   * - vref
     - V
     - all
     - corner, vrefp - vrefn (0.4)
   * - seed
     - integer
     - all
     - run
   * - mode
     - sndr, channel or test
     - all
     - run
   * - out
     - path
     - all
     - run
   * - clocks
     - integer
     - sndr, channel
     - run, bits written after the warm-up
   * - amplitude
     - V peak
     - sndr, channel
     - run, at the modulator input (sndr) or the electrode (channel)
   * - frequency_hz
     - Hz
     - sndr, channel
     - run
   * - vtest
     - V
     - test
     - run, testp - testn

ota2_gbw_mhz is read and must be positive, but it does not enter the model:
integrator 2 carries no OTA noise, because its input noise is shaped by the
first integrator's gain.

Running
-------
``make model`` builds ``build/model/model_tb``; without make, the same is

.. code-block:: sh

   iverilog -g2012 -Wall -s model_tb -o build/model/model_tb \
       model/model_params.sv model/noise_source.sv model/flicker_noise.sv \
       model/preamp_model.sv model/integrator_model.sv model/comparator_model.sv \
       model/modulator_model.sv model/model_tb.sv rtl/prodtest.sv

The packages must come first. ``tests/cases/model_typical.txt`` holds a full
set of plusargs at tt (one a line), which the tests use and the examples
below take as ``$P``:

.. code-block:: sh

   P=$(cat tests/cases/model_typical.txt)
   vvp -n build/model/model_tb +mode=sndr +amplitude=0.2 +frequency_hz=1000 \
       +clocks=65536 +out=sndr.txt $P
   tclsh scripts/sndr.tcl sndr.txt
   vvp -n build/model/model_tb +mode=channel +amplitude=1e-3 +frequency_hz=1000 \
       +clocks=65536 +out=channel.txt $P
   tclsh scripts/sndr.tcl channel.txt -low_hz 100
   vvp -n build/model/model_tb +mode=test +vtest=0.2 +out=count.txt $P

SNDR of a one-bit stream
------------------------
``scripts/sndr.tcl`` reads a bitstream (0/1 or -1/+1, one a line), takes its
last ``-points`` bits (65536), removes the mean and applies a four-term
Blackman-Harris window, whose sidelobes lie under -92 dB so that the shaped
noise above the band cannot leak into it. The tone's main lobe, 4 bins either
side of the peak, is the signal. The noise is every other bin from
``-low_hz`` (at least bin 5, beyond the DC lobe) to ``-high_hz``, scaled up
by the share of bins that the tone's lobe hid. Harmonics in the band count
as noise. It prints ``tone_dbfs`` (against a full-scale +-1 sine) and
``sndr_db``. The defaults are 0 Hz to 4 kHz, fs 1.024 MHz and a tone at
1 kHz. The path can be given as the first argument; otherwise the script
reads ``bits.txt`` in ``$SIGNOFF_DIR``. A missing or garbled file, a file
that mixes 0 and -1, fewer bits than ``-points``, or a largest in-band tone
more than one bin away from ``-frequency_hz`` ends it with a non-zero exit
and no figure.

Its tests in ``tests/run.tcl`` use dithered one-bit streams, with each bit 1
with probability (1 + x)/2 for a tone x. Such a stream is x plus white noise
of power 1 - <x^2>, so its SNDR is known exactly (12.69 dB for a 0.5 tone in
the default band).

Figures
-------
All runs below were made from commit cd53cc0 with the parameters of
``tests/cases/model_typical.txt``, changed as the table says, into
build/model/report. SNDR runs are 65536 bits after the warm-up and were
measured with ``tclsh scripts/sndr.tcl`` in the default band; the channel
runs with ``-low_hz 100``. Seeds 1 to 4 of the same run scatter over 1.7 dB,
so each figure gives the seeds that it comes from.

.. list-table:: Model figures
   :header-rows: 1

   * - Run
     - Changed plusargs
     - Figure
   * - sndr, 0.2 V, 1 kHz, tt
     - seed 1, 2, 3, 4
     - 79.82, 78.83, 79.69, 80.55 dB
   * - sndr, 85 C
     - +temp_c=85, seed 1, 2
     - 79.67, 79.01 dB
   * - sndr, OTA1 1/f raised 100 times
     - +ota1_flicker_v2=2e-11, seed 1, 2
     - 79.08, 77.72 dB
   * - sndr, Cs1 at 0.25 pF
     - +cs1_pf=0.25, seed 1
     - 66.99 dB
   * - sndr, Cs1 and Ci1 divided by 6
     - +cs1_pf=0.25 +ci1_pf=0.5, seed 1, 2
     - 74.84, 73.60 dB
   * - channel, 1 mV, 1 kHz, 100 Hz to 4 kHz, tt
     - seed 1, 2
     - 47.01, 47.16 dB
   * - channel, 85 C
     - +temp_c=85, seed 1
     - 47.01 dB
   * - test, tt and 85 C
     - +vtest=-0.2, 0, 0.2
     - 64, 128, 192
   * - integrator swing at -6 dBFS, tt
     - seed 1 to 4
     - 0.54 to 0.55 V (integrator 1), 0.41 to 0.42 V (integrator 2), differential

The tone read -6.03 dBFS in the sndr runs and -6.25 dBFS in the channel runs
(45.8 dB of gain on 1 mV). The channel figure is the preamp's noise: 40
nV/sqrt(Hz) and 1e-12 V2/f come to 3.15 uVrms from 100 Hz to 4 kHz, 47.0 dB
under 1 mV peak. Integrator 1's swing of 0.27 V a side agrees with the
difference-equation estimate of 0.27 V.

Cs1 at 0.25 pF with Ci1 at 3 pF also cuts integrator 1's gain from 1/2 to
1/12 and changes the loop, so the run with both capacitors divided by 6 is
the one that shows kT/C alone: six times the noise, 7.8 dB, takes the kT/C
term from 83.7 to 75.9 dB. A hand budget of 8kT/(Cs1 OSR) for the first
integrator is twice the model's 4kT/(Cs1 OSR), because it folds the OTA's
thermal noise into the kT/C term. The model counts kT/C on each side in each
phase and takes OTA1's thermal noise separately, from its density.

An sndr run took 5.4 to 6.6 s and a channel run 8.6 to 10.2 s of one core,
two at a time on this machine; a test-mode run takes under 0.1 s and
``scripts/sndr.tcl`` under 1 s.

Figures at the corners
----------------------
The model bench (``signoff sim signoff/channel.toml model --corner
tt,ss_cold,ff_hot --samples 0``, ``scripts/model.tcl -mode sndr``) runs the
block runs of ``doc/model_blocks.rst`` at each corner, passes their figures
to the model with seed 1, and measures 65536 clocks. The table holds the
parameters and figures of that bench at 1a4e084 (``build/m1``).

.. list-table:: Model bench at the three corners
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - cs1_pf, ci1_pf
     - 1.498, 2.996
     - 1.647, 3.294
     - 1.349, 2.698
   * - cs2_pf, ci2_pf
     - 0.250, 0.500
     - 0.275, 0.550
     - 0.225, 0.451
   * - ota1_a0_db, ota1_gbw_mhz
     - 52.79, 9.94
     - 54.34, 9.51
     - 51.76, 10.28
   * - ota1_white_nv, ota1_flicker_v2
     - 20.95, 1.40e-10
     - 18.59, 1.19e-10
     - 24.07, 1.68e-10
   * - ota1_slew_vus, ota1_tau_ns
     - 34.3, 22.7
     - 28.0, 29.2
     - 42.1, 20.0
   * - ota2_a0_db, ota2_gbw_mhz
     - 52.46, 12.45
     - 54.79, 11.67
     - 51.14, 13.02
   * - ota2_slew_vus, ota2_tau_ns
     - 18.8, 19.0
     - 13.5, 22.5
     - 22.0, 17.2
   * - cmp_offset_mv
     - 0
     - -0.05
     - 0
   * - pre_gain_db, pre_flow_hz, pre_fhigh_khz
     - 45.82, 12.43, 44.31
     - 45.72, 3.33, 36.33
     - 45.64, 26.94, 55.47
   * - pre_white_nv, pre_flicker_v2
     - 12.43, 3.46e-12
     - 12.53, 2.42e-12
     - 12.29, 5.61e-12
   * - sndr_db at -6 dBFS (model_sndr, at least 70)
     - 74.49
     - 75.18
     - 73.69
   * - channel_sndr_db at 1 mV (stretch, at least 44)
     - 46.22
     - 47.66
     - 44.26

The modulator SNDR misses the stretch row's 76 dB at every corner. OTA1's
1/f noise is the largest term: its coefficient of 1.4e-10 to 1.7e-10 V2 puts
about 6e-10 V2 in the band, 75 dB under the tone, against 84 dB for kT/C.

In the test bench the model runs in test mode after each corner run, with the
same block runs but without the preamp's, and ``scripts/count_diff.tcl``
compares its serial count with the transistors'. At tt and vtest = 0.2 V both
counted 192 (``signoff sim signoff/channel.toml test --corner tt --samples 0
--at vtest=0.2`` at eeb100c). The model stage of one run takes about 70 s
and runs in the corner runs only; a mismatch sample's log says that it
skipped it.

What the model leaves out
-------------------------
Parasitic capacitance at the summing nodes (beta uses Cs and Ci alone),
clipping of the integrator outputs, charge injection and clock feedthrough,
mismatch between the sides and in the DAC, the reference's settling,
integrator 2's OTA noise, and the comparator's hysteresis and metastability
are not in the model. The preamp's distortion and the electrode model's
division are not in it either; pre_gain_db is taken from the electrode, so
the latter is inside the gain.
