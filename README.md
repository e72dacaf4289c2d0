# mesaclk

mesaclk is the receive-clock PLL of a SoC with four serial lanes at 16 Gb/s. It is an integer-N charge-pump loop on the ASAP7 predictive FinFET kit that multiplies a 250 MHz reference by N = 12 to 18 and gives the lanes eight phases, 45 degrees apart, from 3.0 to 4.5 GHz. The oscillator is a four-stage pseudo-differential current-starved ring with a 16-band switched-capacitor bank. A gated-ring-oscillator TDC measures the static phase offset at the detector inputs in lock, and the calibration logic trims the charge pump with a 31-unit array in two steps. The design is pre-layout: every block is a hand-written SPICE subcircuit on the kit's BSIM-CMG models, the logic is synthesisable SystemVerilog, and the loop has a behavioural model in ngspice.

```
 ref ──┬─────────────► PFD ──up/dn──► CP (+31-unit trim) ──► vctrl ──► ring (4 stages, 16 bands) ──► p0..p7 ──► 8 phase buffers ──► 8 lane samplers
       │               ▲ fb                                   │  filter (vctrl, vc1)  │ 8 divider taps
       │               │                                      │  bias: preset, hold   ▼
       │               └────────── pulse-swallow counter ◄─── TSPC 2/3 prescaler ◄──┘
       └─► TDC (GRO, counters, swap) reads ref and fb at the PFD pins
 logic (ref clock): sequencer, band search, lock detector, calibration and tracking, standby, registers
```

## Results

The figures come from `signoff run signoff/mesaclk.toml` of commit 5191516 on a clean clone (`.ci/run` with an empty HOME, 43 minutes and 189 core-minutes on 8 cores), the worst of tt, ss and ff unless a row names a corner or crossing. That run ended SIGNOFF OPEN: every item that failed is listed in `signoff/pending`, and the three planted faults were caught. Figures of the model come from the behavioural loop fitted to the block benches at the same corner; every other figure is transistors at schematic level.

| Row | Limit | Worst | Source |
|---|---|---|---|
| lock_typical | 1 at tt | 1 (tt) | transistors: loop bench, settling run and ten-cycle run |
| lock | 1 | 1 at tt, ss and ff | transistors: loop bench |
| model_agreement | 20% | 6.4% (tt), 5.7% (ss), 4.8% (ff) | model against the ten-cycle run, started from its state, Icp and open-loop frequency |
| range_low, range_high | 3.0 GHz, 4.5 GHz | 2.413 GHz (ff), 5.493 GHz (ss) | transistors: range bench |
| range_low_hot, range_high_cold | 3.0 GHz, 4.5 GHz | 2.460 GHz (ff, 125 C, 0.665 V), 5.632 GHz (ss, -40 C) | transistors: range bench at the crossings |
| range_low_rc_low, range_high_rc_high (own rows) | 3.0 GHz, 4.5 GHz | 2.792 GHz (ss, passives at 0.8), 4.703 GHz (ff, passives at 1.2) | transistors: range bench at the crossings |
| band_overlap | 20% | 68.91% (ss), and 64.60% at ss and -40 C | transistors: range bench |
| ring_restart (own row) | 2 ns | 0.975 ns (ss), and 1.057 ns at ss and -40 C; 2.5 ns (no restart) at ss with passives at 0.8, listed | transistors: range bench, bands 0 and 15 from either latched state |
| divider_ratios | 0 | 0 | transistors: divider bench, ring edges counted, N = 12 and 18 also at the top of band 0 |
| bandwidth_typical | 7.2 to 8.8 MHz | 8.034 MHz (tt) | model: model bench |
| bandwidth | 20 MHz | 8.518 MHz (ff) | model: model bench |
| phase_margin | 45 degrees | 54.66 degrees (ff) | model: model bench, with the detector's sampling delay |
| active_power | 35 mW | 4.985 mW (tt) | transistors: loop bench, ten-cycle run at 4 GHz |
| offset_after_trim | +-10 ps | +0.99 ps (ss) | transistors with the logic: offset bench, 20 seeds a corner |
| offset_servo_part (own row) | +-10 ps at ss | -0.67 ps, from -19.66 ps at code 0 | transistors with the logic: offset bench, the up/down servo's fixed part at vdd - 0.20 V |
| offset_before_trim | reported | -13.85 ps (ss) | transistors: offset bench |
| offset_seeds | 20 | 20 | offset bench |
| cal_steps | 2 | 3 at tt, ss and ff (listed) | logic on transistor offsets and each seed's TDC counts: offset bench, a failed calibration counted as 3 |
| ref_spur | -35 dBc | -75.2 dBc (ss) | transistors: 250 MHz ripple of vctrl in each seed's final balance run, with the bench's own Kvco |
| tdc_error | +-1 ps | -0.378 ps (ff) | transistors: tdc bench, 64 windows in each order at a half-step offset, seed 1 and the worst crossbar seed (17) |

The calibration ran at every corner on transistors with the logic. For 20 mismatch seeds a corner, spread over 0.20 V, vdd/2 and vdd - 0.20 V, the pump's balance runs gave offsets before trim of -11.71, -13.85 and -10.25 ps (worst at tt, ss and ff), each seed's own TDC gave the logic its whole counts, and the final balance runs left -0.88, +0.99 and -0.81 ps. At ss the bench also calibrates a fixed part whose up/down servo alone carries an ordinary draw of offsets, at vdd - 0.20 V, and it ends at -0.67 ps. Code 0 balances alike on both trim signs (at most 0.09 ps apart, at ss) and the TDC reads at most 0.36 ps at zero offset over the seeds. One seed at each corner still ends more than half a unit from zero, which counts as a failed calibration, so cal_steps and cal_failed_seeds are listed in `signoff/pending`. The TDC's hold over the off-time misses its own 0.5 ps row at tt, ss and at ff and 125 C, and is listed too. The ring does not restart from its odd-high latch in band 0 at ss with the passives at 0.8 (ring_restart_rc_low), which is listed. The rows for jitter, standby power, wake, phase spacing and the logic's flow have no bench yet and are listed, as is the layout fault not yet planted. In the same run the logic bench ran its 40 cases with no failure beyond its two listed tracking misses (logic_bench met), the Icarus reset test left no output unknown (logic_reset met), and the planted logic fault was caught. `doc/datasheet.md` has every figure by corner and the time of each bench, and `doc/failures.md` has the design failures met.

## Using it

You need the tools that this machine provides: ngspice 45 with OSDI, OpenVAF, Verilator, Icarus Verilog, the ASAP7 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff run` judges every row of the specification and prints a verdict as its last line. Only a last line of `SIGNOFF PASS` is signed off. While rows stay open it ends `SIGNOFF OPEN`, and each open row is listed with its reason and best figure in `signoff/pending`.

On a fresh machine, two commands cover the work:

| Command | What it does |
|---|---|
| `make` | compiles the Verilog-A model, runs the loop bench at the typical corner (`signoff sim signoff/mesaclk.toml loop --corner tt`) and draws `doc/lock_transient.png` and `doc/tuning.png` |
| `make check` | runs the pytest tests and `signoff run signoff/mesaclk.toml`, and fails when either fails |
| `make loop-ends` | runs the loop bench at tt at N = 12 and N = 18 (outside CI, about 24 core-minutes each) |

`make check` is the test command of this project, and `.ci/run` installs what it needs and calls it. The whole run of commit 5191516 took 42.9 minutes and 188.9 core-minutes on 8 cores, with signoff on 4 of them, within the 240 that CI must fit. The loop bench alone stays over its share and is listed in `signoff/pending`. The Python packages are in `requirements.txt`. The bias and pump benches (`signoff sim signoff/mesaclk.toml bias`) can be run alone at any corner while you work on those blocks, and so can the wake bench of the pump's servos, which has no rows and is not run in CI. The logic bench (`signoff sim signoff/mesaclk.toml logic`) runs the whole logic in Verilator around a behavioural plant in about 2 core-minutes.

## Layout

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a block, and core.sp, which joins them for the loop decks |
| bench/ | the command benches that signoff runs |
| mesaclk/ | measurement, fitting, mismatch and model code |
| model/ | Verilog-A oscillator and filter of the behavioural model |
| rtl/, tb/ | the logic (sequencer, lock detector, registers, calibration, TDC read-out) and its testbenches |
| signoff/ | the configuration, the specification's limits and the pending list |
| doc/ | datasheet, design review, design failures and plots |
| tests/ | pytest tests, with their inputs in tests/cases/ |
