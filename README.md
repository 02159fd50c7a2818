# jonneuromod

jonneuromod is one extracellular recording channel for an implantable
nerve-bridge chip, on IHP SG13G2 with sg13_lv devices and a single 1.08 to
1.32 V supply over -20 to 85 C. A capacitive-feedback preamp amplifies the
electrode signal (10 uV to 1 mV, 100 Hz to 4 kHz) by 46 dB, and a
second-order, one-bit, switched-capacitor delta-sigma modulator clocked at
1.024 MHz turns it into a bitstream (OSR 128, 4 kHz band). A small block of
SystemVerilog logic runs the production test. Every circuit is a
hand-written SPICE subcircuit on the kit's devices.

```
 electrode model         preamp_core                               modulator
 Re 10k, Ce 1n  +--------------------------------+   +------------------------------------------+
 elec --------->| Cin 120p preamp_ota (2-stage)  |   | testmux    integ1      integ2   comparator |
 ref  --------->| Cin 120p PMOS telescopic + CS  |out| TG select  Cs1/Ci1 --> Cs2/Ci2 -> StrongARM |--> bit
                | Cf, PMOS bias chains, divider  |-->| (test=0: out/vcm)  ota      ota  + SR latch |
                | Cres, Cc, level shift          |   | (test=1: testp/testn) DAC on Cs1 and Cs2   |
                | bias: beta multiplier, vpr     |ib | clockgen: p1/p2 non-overlap, early phases  |
                +--------------------------------+-->+------------------------------------------+
 clk 1.024 MHz ---------------------------------------------^                      ^ mrst
 prodtest (SystemVerilog): test sync -> reset modulator 16 clocks -> wait 8 -> count bit over 256 clocks -> shift 9 bits (sdo, frame)
```

## Results

All figures below come from one whole CI run (`.ci/run` on a clean clone of
commit d28b71f, with `../shared` beside it). preamp_core, with preamp_ota
and bias, is drawn by `layout/preamp_core.tcl` (1035.38 um x 507.15 um,
525,093 um2, 169,435 um2 of MIM) and every channel run takes its extracted
netlist, capacitance only, with the fingers of each transistor merged
(`make extract`, `doc/layout.rst`). The modulator's cells (sampler, testmux,
ota, comparator, clockgen) are not drawn and run as schematics with
junction areas and estimated wire loads. signoff therefore reports each
channel row as "met on the schematic", and its notes name the cells that
ran from their SPICE netlist. In the table, "extracted core" means that the
preamp core in that bench was the extracted one, and "model" that the
figure comes from the real-number model with parameters from block runs at
the same corner (`doc/model.rst`). The run ended `SIGNOFF OPEN`: everything
that failed is on `signoff/pending`, and the channel is not signed off.
Rows marked "own row" are the project's own. `signoff run
signoff/preamp_core.toml` in the same run ended `SIGNOFF PASS` (DRC with
the recommended rules, LVS, extraction, the own row core_gain at 45.82,
45.72 and 45.64 dB, and the layout fault).

![preamp_core layout](doc/preamp_core_layout.png)

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| preamp_gain (dB) | 45 to 47 | 45.82 | 45.72 | 45.64 | extracted core | met |
| preamp_bandwidth (kHz) | at least 8 | 44.3 | 36.3 | 55.5 | extracted core | met |
| preamp_highpass (Hz) | at most 100 | 12.4 | 3.3 | 26.9 | extracted core | met |
| preamp_noise (uVrms) | at most 4 | 3.66 | 3.09 | 4.61 | extracted core | missed with fast PMOS (ff_hot, and failing at the crossings ff_cold, ff_hot_low, ff_hot_wcs and sf_hot_low, `doc/crossings.rst`) |
| preamp_thd (dB) | at most -60 | -66.2 | -67.3 | -81.8 at tt phase timing; the same bench has read -62.9 at ff_hot, on the cells of 95f3079 (`doc/ci_time.rst`) | extracted core | met |
| preamp_phase_margin (deg) | at least 55 | 111.8 | 108.4 | 116.4 | extracted core | met |
| channel_power (uW) | at most 220, tt | 157.8 | | | extracted core | met |
| record_typical (tone_corr) | at least 0.9, tt | 0.9997 | | | extracted core | met |
| record_corners (tone_corr) | at least 0.9 | 0.9997 | 0.9994 | 0.9998 | extracted core | met |
| int1_loop_margin (deg) | at least 60 | 84.6 | 87.6 | 82.1 | schematic (modulator) | met |
| int1_cm_loop_margin (deg) | at least 45 | 114.5 | 100.6 | 114.3 | schematic (modulator) | met |
| int2_loop_margin (deg) | at least 60 | 83.0 | 86.2 | 81.1 | schematic (modulator) | met |
| int2_cm_loop_margin (deg) | at least 45 | 114.6 | 101.8 | 114.9 | schematic (modulator) | met |
| bias_startup (us, worst of ramp_us 0, 1, 1000) | at most 20 | 0.97 | 1.20 | 1.02 | extracted core | met |
| test_density (density_err, vtest -0.2, 0, 0.2) | at most 0.02 | 0 | 0 | 0 | extracted core | met |
| test_density_mismatch (5 samples, vtest -0.2, 0.2) | at most 0.02 | at most 0.0039 | | | extracted core | met |
| model_sndr (dB, -6 dBFS, 1 kHz, OSR 128) | at least 70 | 74.49 | 75.18 | 73.69 | model | met |
| model_counts (counts, worst of vtest -0.2, 0, 0.2) | at most 3 | 0 | 1 | 0 | model against extracted core | met |
| model_sndr_stretch (dB) | at least 76, stretch | 74.49 | 75.18 | 73.69 | model | missed, printed |
| channel_sndr_stretch (dB, 1 mV at the electrode) | at least 44, stretch | 46.22 | 47.66 | 44.26 | model | met, printed |
| preamp_settling (ms, own row) | at most 1000 | 245 | 862 | 107 | extracted core | met |
| preamp_offset (mV, own row, 20 samples) | at most 35 | 18.4 | | | extracted core | met |
| clock_nonoverlap (ns, own row) | at least 5 | 10.15 | 15.00 | 7.91 | schematic (clockgen) | met |
| clock_p1e_advance (ns, own row) | at least 5 | 9.83 | 14.06 | 7.55 | schematic (clockgen) | met |
| logic and flow rows | | | | | | not built yet |

![Model output spectrum](doc/model_spectrum.png)

The model's output spectrum at -6 dBFS and tt above was made by `make
model-spectrum` (65536 clocks, seed 1). The model takes its parameters
from block runs of the OTAs, the integrators, the comparator and the preamp
at the run's own corner, and the same model runs in test mode after each
corner run of the test bench, whose count it matches within one count. OTA1's
1/f noise sets the modulator's SNDR, which misses the 76 dB stretch row at
every corner (`doc/model.rst`, `doc/model_blocks.rst`).

The own row preamp_offset runs at tt. The same 20 samples run by hand on
the extracted core at ss_cold and ff_hot read at most 17.3 and 20.9 mV
(`doc/design_review.rst`, R13). Both planted circuit faults were caught:
three of the six feedback capacitor units left out of the schematic and the
layout by preamp_gain (51.6 dB), and the second integrator's sampling plate
copied into the first by model_sndr (66.7 to 67.1 dB). The layout fault
(one feedback unit's top plate left off its net) was caught by LVS. The whole
run took 80.6 minutes on 8 cores, over the 30 minutes that CI aims at; the
later whole runs and their times are in `doc/ci_time.rst`. test and record
run at a faster solver setting and
repeat at a slightly tighter one after a "timestep too small" stop, which
seven of the 22 runs did in that run (`doc/failures/channel_stops_advance.rst`).
The crossings of the specification's ranges are in `doc/crossings.rst`.

## Design notes

The preamp's thin-oxide PMOS input pair (500 um / 1 um) sources 0.1 nA of
gate tunnelling current into each input at tt and 0.3 nA at ff_hot, about a
thousand times what a diode-connected pseudo-resistor stack carries. Each
input is therefore biased through a chain of 24 PMOS elements whose gates sit
on a bias (vpr) made by a replica in the bias cell, so every element conducts
a few tenths of a nA at each corner and carries the gate current with a drop
of 35 to 62 mV on the extracted core. The inverting chain returns to the tap of a 22:1 rhigh
divider from the level-shifted output, which multiplies the chain's
resistance for the high-pass corner. The lower eight elements of the
inverting chain sit in a lag well that follows the level-shifted output at
DC and the divider tap above about 4 Hz, which holds the output offset under
mismatch inside the project's 35 mV row (``doc/preamp.rst``); a PMOS
gate on vpr over the lag well draws out the well current that would
otherwise lift it at ff_hot (``doc/failures/offset_ff_hot.rst``). Cin is 120 pF a side because the gate
current has full shot noise, which Cin divides down. The notes in
`doc/failures/` give each design failure met on the way, with its cause and
fix, and `doc/design_review.rst` keeps the review findings with the run that
covers each.

The chain operating point is found by ngspice only from a start near the
answer. The preamp decks and `record` therefore run through
`scripts/preamp_start.tcl` and `scripts/channel_tran.tcl`, which first run
a 1 s settling transient of the preamp circuit from zero supply and start
the deck from every node's last level, as `.nodeset` for an `.op` or as
`.ic` for a clocked transient (`doc/failures/preamp_settled_start.rst`). The
levels come from the netlist of the run itself, so the start follows every
mismatch sample and corner. `test` ramps the supply from zero instead and
relies on the production-test reset.

## Getting started

The project needs ngspice 45 with the kit's OSDI models, Icarus Verilog 13,
tclsh with tcllib, GNU make, the IHP SG13G2 kit under `$PDK_ROOT`, and
`signoff`, the project's sign-off command, which is installed on the
project's machines and is not part of this repository. gnuplot is needed
for the plots only. Only the last line
of `signoff run`, `SIGNOFF PASS`, is a sign-off. `SIGNOFF OPEN` means that
everything that failed is on the pending list `signoff/pending`.

On a fresh machine, from the repository's root:

```
make deps record     # recording bench of the whole channel at typical
make deps test       # measurement-script tests, then the logic build
```

`.ci/run` is what CI runs: it installs the Debian packages that the scripts
use, builds the logic and the model from source, draws and extracts the
core (`make layout extract`), runs `signoff run` on every configuration in
`signoff/` with `make test` beside them, prints their logs and the pending
list, and fails if any of them failed.

| Target | What it does |
|---|---|
| `make rtl` | compiles `rtl/prodtest.sv` for d_cosim (Icarus) |
| `make model` | compiles the real-number channel model with prodtest into `build/model/model_tb` (`doc/model.rst`) |
| `make test` | tests of the measurement scripts on synthetic records, and of the channel model |
| `make record` | `make extract`, then `signoff sim signoff/channel.toml record --corner tt` |
| `make signoff` | `make extract`, then `signoff run signoff/channel.toml`, every bench at every corner |
| `make pending` | prints what is not met or not built yet |
| `make crossings` | each block's shortest bench at the crossing corners of `sweeps/crossings.toml`, outside CI |
| `make crossings-channel` | the whole-channel test bench at chosen crossing corners, outside CI |
| `make recovery` | the preamp's overload recovery after a 10 mV, 1 ms electrode step at tt, ss_cold and ff_hot, outside CI (`doc/preamp.rst`) |
| `make model-spectrum` | runs the model bench at tt and redraws `doc/model_spectrum.png` with gnuplot, outside CI |
| `make clockgen-speed` | CPU seconds and time points of the test deck's first 20 us with two clockgen cells side by side, outside CI (`doc/ci_time.rst`) |
| `make layout` | draws preamp_core by `layout/preamp_core.tcl` into `build/layout/preamp_core.gds` (`doc/layout.rst`) |
| `make extract` | extracts the drawn core with `signoff extract` into `build/magic/` and merges the fingers of each transistor into `build/merged/preamp_core.spice`, the netlist that every channel run takes |
| `make layout-png` | redraws `doc/preamp_core_layout.png` from the GDS |

## Repository

| Path | Content |
|---|---|
| `cells/` | one subcircuit a file: preamp_core, preamp_ota, bias, ota, sampler, integ1, integ2, comparator, clockgen, testmux, modulator, channel |
| `benches/` | ngspice decks, one per bench of `signoff/channel.toml` |
| `rtl/` | prodtest, the production-test logic |
| `model/` | the real-number SystemVerilog model of the preamp and modulator, and its testbench (`doc/model.rst`) |
| `scripts/` | Tcl measurements that the benches run after ngspice (tone_corr, density_err, nonoverlap_ns and p1e_advance_ns, thd_db, recovery) or after the model (sndr_db), and the runners of the command benches (`channel_tran.tcl`, `preamp_start.tcl`, with their shared steps in `spice_lib.tcl`), and the finger merge of the extracted core (`merge_fingers.tcl`) |
| `tests/` | tests of the measurement scripts and of the runners (`tests/cases/` holds our own inputs and two stand-ins for ngspice) |
| `signoff/` | the channel's configuration and its locked limits, the drawn core's configuration, and the pending list |
| `sweeps/` | configurations outside CI (the crossing corners, the overload recovery, the clockgen timing from which preamp_thd's bench phases are set, and clockgen's CPU time) |
| `layout/` | the Magic Tcl script of the drawn preamp core, the step that adds the resistor layers to its GDS, and the plot of the GDS |
| `doc/` | the design review table, design notes and one note per design failure |
