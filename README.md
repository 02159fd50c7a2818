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
 elec --------->| Cin 80p  preamp_ota (2-stage)  |   | testmux    integ1      integ2   comparator |
 ref  --------->| Cin 80p  PMOS telescopic + CS  |out| TG select  Cs1/Ci1 --> Cs2/Ci2 -> StrongARM |--> bit
                | Cf, PMOS bias chains, divider  |-->| (test=0: out/vcm)  ota      ota  + SR latch |
                | Cres, Cc, level shift          |   | (test=1: testp/testn) DAC on Cs1 and Cs2   |
                | bias: beta multiplier, vpr     |ib | clockgen: p1/p2 non-overlap, early phases  |
                +--------------------------------+-->+------------------------------------------+
 clk 1.024 MHz ---------------------------------------------^                      ^ mrst
 prodtest (SystemVerilog): test sync -> reset modulator 16 clocks -> wait 8 -> count bit over 256 clocks -> shift 9 bits (sdo, frame)
```

## Results

RESULTS_TABLE

## Getting started

The project needs ngspice 45 with the kit's OSDI models, Icarus Verilog 13,
tclsh with tcllib, GNU make, the IHP SG13G2 kit under `$PDK_ROOT`, and
`signoff`, the project's sign-off command, which is installed on the
project's machines and is not part of this repository. Only the last line
of `signoff run`, `SIGNOFF PASS`, is a sign-off. `SIGNOFF OPEN` means that
everything that failed is on the pending list `signoff/pending`.

On a fresh machine, from the repository's root:

```
make deps record     # recording bench of the whole channel at typical
make deps test       # measurement-script tests, then the logic build
```

`.ci/run` is what CI runs: it installs the Debian packages that the scripts
use, builds the logic from source, runs `make test`, runs `signoff run` on
every configuration in `signoff/` and prints the pending list.

| Target | What it does |
|---|---|
| `make rtl` | compiles `rtl/prodtest.sv` for d_cosim (Icarus) |
| `make test` | tests of the measurement scripts on synthetic records |
| `make record` | `signoff sim signoff/channel.toml record --corner tt` |
| `make signoff` | `signoff run signoff/channel.toml`, every bench at every corner |
| `make pending` | prints what is not met or not built yet |

## Repository

| Path | Content |
|---|---|
| `cells/` | one subcircuit a file: preamp_core, preamp_ota, bias, ota, sampler, integ1, integ2, comparator, clockgen, testmux, modulator, channel |
| `benches/` | ngspice decks, one per bench of `signoff/channel.toml` |
| `rtl/` | prodtest, the production-test logic |
| `scripts/` | Tcl measurements that the benches run after ngspice (tone_corr, density_err, thd_db) and generators |
| `tests/` | tests of the measurement scripts (`tests/cases/` holds our own inputs) |
| `signoff/` | the configuration, its locked limits and the pending list |
| `doc/` | the design review table, design notes and one note per design failure |
