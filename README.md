# mesaclk

mesaclk is the receive-clock PLL of a SoC with four serial lanes at 16 Gb/s. It is an integer-N charge-pump loop on the ASAP7 predictive FinFET kit that multiplies a 250 MHz reference by N = 12 to 18 and gives the lanes eight phases, 45 degrees apart, from 3.0 to 4.5 GHz. The oscillator is a four-stage pseudo-differential current-starved ring with a 16-band switched-capacitor bank. A gated-ring-oscillator TDC measures the static phase offset at the detector inputs in lock, and the calibration logic trims the charge pump with a 31-unit array in two steps. The design is pre-layout: every block is a hand-written SPICE subcircuit on the kit's BSIM-CMG models, the logic is synthesisable SystemVerilog, and the loop has a behavioural model in ngspice.

```
 ref ──┬─────────────► PFD ──up/dn──► CP (+31-unit trim) ──► vctrl ──► ring (4 stages, 16 bands) ──► p0..p7 ──► 8 phase buffers ──► 8 lane samplers
       │               ▲ fb                                   │  filter (vctrl, vc1)  │ 8 divider taps
       │               │                                      │  bias: preset, hold   ▼
       │               └────────── pulse-swallow counter ◄─── TSPC 2/3 prescaler ◄──┘
       └─► TDC (GRO, counters, swap) reads ref and fb at the PFD pins
 logic (ref clock): calibration now; sequencer, band search, lock detect, standby, registers planned
```

## Results

RESULTS_TABLE

## Using it

You need the tools that this machine provides: ngspice 45 with OSDI, OpenVAF, Verilator, Icarus Verilog, the ASAP7 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff run` judges every row of the specification and prints a verdict as its last line. Only a last line of `SIGNOFF PASS` is signed off. While rows stay open it ends `SIGNOFF OPEN`, and each open row is listed with its reason and best figure in `signoff/pending`.

On a fresh machine, two commands cover the work:

| Command | What it does |
|---|---|
| `make` | compiles the Verilog-A model, runs the loop bench at the typical corner (`signoff sim signoff/mesaclk.toml loop --corner tt`) and draws `doc/lock_transient.png` and `doc/tuning.png` |
| `make check` | runs the pytest tests and `signoff run signoff/mesaclk.toml`, and fails when either fails |

`make check` is the test command of this project, and `.ci/run` installs what it needs and calls it. A whole run takes about an hour on 8 cores. The Python packages are in `requirements.txt`.

## Layout

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a block, and core.sp, which joins them for the loop decks |
| bench/ | the command benches that signoff runs |
| mesaclk/ | measurement, fitting, mismatch and model code |
| model/ | Verilog-A oscillator and filter of the behavioural model |
| rtl/, tb/ | calibration logic and its testbench |
| signoff/ | the configuration, the specification's limits and the pending list |
| doc/ | datasheet, design review, design failures and plots |
| tests/ | pytest tests, with their inputs in tests/cases/ |
