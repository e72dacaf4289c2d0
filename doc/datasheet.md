# mesaclk datasheet

mesaclk multiplies a 250 MHz reference by N = 12 to 18 and gives eight clock phases, 45 degrees apart, from 3.0 to 4.5 GHz. It is a type II, third-order charge-pump loop with a four-stage pseudo-differential current-starved ring. A gated-ring-oscillator TDC reads the static phase offset at the detector pins, and the calibration logic trims the pump with 31 units of 1% of Icp in two steps.

This is a first cut. Every analog block is transistors on the ASAP7 BSIM-CMG models at schematic level, with ideal resistors and capacitors scaled by the corner's spread and 0.15 fF of wire on every local net. Nothing is laid out. Each figure below names its run and says whether it comes from the model, the schematic or transistors.

## Operation

After power-up the bias starts, the bias presets both filter plates to vpre, and the ring starts in the band that band search picks. The divider is released on a reference edge, so the loop starts with a small phase error and settles in about 55 reference cycles at tt. In lock the calibration logic arms the TDC for 64 reference cycles in each order, sets the trim code M1 from the difference of the counts, measures the residual after 64 cycles of settling, and sets M2 from the fitted count per unit. After that it can track, one unit at a time every 4096 cycles.

Standby stops the pump, TDC, divider and ring and keeps every code, and the bias holds both filter plates near vpre with a divider of about 9 uW.

Any write of NSEL, in lock or in standby, must start a full band search and calibration, and so must a wake count that is off by more than one band. These rules belong to the sequencer and register block, which are not built yet.

## Core ports

| Port | Direction | Function |
|---|---|---|
| ref | in | 250 MHz reference |
| fb | out | divider output, rising edge timed against ref |
| en | in | ring, phase buffers |
| loop_en | in | detector and pump, raised by the logic after the divider is released |
| bias_en, preset, hold | in | bias on, filter preset to vpre, standby hold |
| band0..band3 | in | band code, band3 the MSB, 0 the fastest band |
| tsign, trim0..trim30 | in | trim sign (1 = up branch) and thermometer code |
| s0..s2, rst_n | in | swallow count S = N - 12, divider reset |
| swap, arm, clr | in | TDC order, window enable, clear |
| cnt0..cnt6, ovf, tph0..tph7 | out | TDC count, overflow, ring state |
| vctrl, vc1 | inout | filter plates |
| ck0..ck7 | out | eight phases at the lane samplers |
| vdd, vss | supply | 0.70 V nominal |

## Loop parameters

| Parameter | Value | Source |
|---|---|---|
| Icp (up, down) | 112.7, 112.4 uA at tt | transistors, model bench's pump run at the lock vctrl |
| Kvco at 4 GHz | 4.47 GHz/V at tt (band 7) | transistors, model bench's tuning run |
| R, C1, C2 | 1.69 kOhm, 47.5 pF, 2.97 pF | the plan's filter scaled by the measured loop gain |
| Reset pulse | 167 ps at tt | transistors, model bench's reset run |
| Bandwidth, phase margin at 4 GHz | 7.92 MHz, 57.0 degrees at tt | model fitted at tt |

## Figures

All figures in this table come from one `signoff run signoff/mesaclk.toml` of commit ad5cf4c on a clean clone (CI run, 8 cores), at the three corners of the specification, except the loop rows, which come from the run of commit 26decb5 after the core deck's start was fixed. The lock figures are that run's waveforms judged with the final correction test (the run itself printed 0 with the earlier test, which compared vctrl at the end): tt (0.70 V, 25 C), ss (0.665 V, 125 C, passives +20%) and ff (0.735 V, -40 C, passives -20%).

| Figure | Limit | tt | ss | ff | Run, source |
|---|---|---|---|---|---|
| Lock (settling run and ten cycles) | 1 | 1 (26decb5) | 1 (26decb5) | no figure | loop bench, transistors (the ff settling run fails its operating point) |
| Hold after settling, peak to peak | | 1.98 ps | 2.50 ps | | loop bench settling run, transistor detector, pump and filter |
| Oscillator cycles per reference cycle, error | 0 | 0 | 0 | | loop bench ten-cycle run, transistors |
| Phase error after ten cycles of a -50 ps step | | +12.7 ps (26decb5) | +18.2 ps (26decb5) | | loop bench ten-cycle run, transistors |
| Model against transistors, phase step | 20% | 27.7% (26decb5) | 46.7% (26decb5) | | loop bench, model and transistors |
| Active power at 4 GHz, all phases loaded | 35 mW | 1.58 mW (26decb5) | 1.45 mW (26decb5) | | loop bench ten-cycle run, transistors |
| Lowest frequency, band 15 at 0.20 V | 3.0 GHz | 2.451 GHz | 2.492 GHz | 2.549 GHz | range bench, transistors |
| Highest frequency, band 0 at vdd - 0.20 V | 4.5 GHz | 7.036 GHz | 7.345 GHz | 6.888 GHz | range bench, transistors |
| Least band overlap | 20% | 77.6% | 58.7% | 86.7% | range bench, transistors |
| Band span less widest step and 8% | 0% | 17.2% | 3.5% | 30.0% | range bench, transistors |
| Kvco at the ends against mid range, least | 0.5 | 0.72 | 0.80 | 0.68 | range bench, transistors |
| Kvco of the band nearest 4 GHz | 2.75 GHz/V | 4.44 GHz/V | 3.22 GHz/V | 5.26 GHz/V | range bench, transistors |
| Ring and V-to-I power near 4 GHz | | 1.21 mW | 1.10 mW | 1.47 mW | range bench, transistors |
| Wrong divider ratios | 0 | 0 | 0 | 0 | divider bench, transistors |
| Divider delay, N = 16 at 4 GHz | | 129.8 ps | 179.9 ps | 95.1 ps | divider bench, transistors |
| Bandwidth at 4 GHz | 7.2 to 8.8 MHz (tt), 20 MHz | 7.92 MHz | 6.90 MHz | 8.87 MHz | model bench, model fitted at the corner |
| Phase margin with the sampling delay | 45 degrees | 57.0 | 57.3 | 54.8 | model bench, model fitted at the corner |
| Reset pulse | 120 to 230 ps (own row) | 166.8 ps | 233.3 ps | 121.3 ps | pump bench, transistors |
| Up/down mismatch over the matching range, worst | | 1.22% | 1.51% | 0.95% | pump bench, transistors |
| Dummy-node tracking error, worst | | 3.0 mV | 4.1 mV | 3.3 mV | pump bench, transistors |
| Offset before trim, worst of 3 seeds | reported | -18.02 ps | -24.44 ps | -15.14 ps | offset bench, transistors |
| Offset after trim, worst of 3 seeds | +-10 ps | -2.02 ps | -6.84 ps | -2.63 ps | offset bench, transistors with the logic |
| Calibration steps | 2 | 2 | 2 | 2 | offset bench, logic on transistor offsets |
| Reference spur after trim | -35 dBc | -91.0 dBc | -83.6 dBc | -84.0 dBc | offset bench, pump on transistors with the tt Kvco of the range bench |
| TDC error, swapped and averaged | +-1 ps | +5.75 ps | +9.44 ps | -2.96 ps | tdc bench, transistors |
| TDC fit against full runs | 1 ps | +3.71 ps | -1.49 ps | -0.45 ps | tdc bench, transistors |
| GRO stage delay | | 15.34 ps | 21.24 ps | 11.48 ps | tdc bench, transistors |
| TDC stop delay Td | 110 ps (80 ps at ff) | 110.8 ps | 155.5 ps | 82.6 ps | tdc bench, transistors |

The offset rows cover three mismatch seeds a corner, spread over 0.20 V, vdd/2 and vdd - 0.20 V, with delvtrand of 25 mV over the root of the fin count on every device. Twenty seeds a corner are still to run. The TDC's overflow run saturates with ovf set at tt and ff, but not at ss, where 8 windows of about 2 ns do not reach full scale with the slower ring.

Rows that no bench measures yet (jitter, standby power, wake, phase spacing, relock, cold start and the logic's rows) stand in `signoff/pending` with their reasons.

## Bench time

Minutes of each bench in the CI run of commit ad5cf4c (8 cores shared by all runs, so a bench ran up to about twice as long as alone):

| Bench | tt | ss | ff | minutes set |
|---|---|---|---|---|
| loop | 46.0 | 47.1 | 2.9 (failed) | 90 |
| offset, 3 seeds in 3 workers | 16.8 | 19.0 | 19.9 | 60 |
| tdc, 3 seeds and checks in 4 workers | 28.8 | 30.3 | 25.8 | 90 |
| divider | 10.3 | 10.2 | 15.1 | 25 |
| pump | 7.1 | 6.5 | 5.7 | 12 |
| range | 5.6 | 5.4 | 5.8 | 20 |
| model | 2.5 | 2.5 | 2.8 | 30 |

The bias bench has no row of its own, so signoff does not run it in CI. Its figures (preset resistance 115, 146 and 88 Ohm, standby power of the bias 8.7, 6.5 and 12.1 uW at tt, ss and ff) come from `signoff sim` runs of the bias bench on transistors during design.

## Plots

`doc/tuning.png` and `doc/lock_transient.png` are drawn by `doc/plots.py` from the range bench and the loop bench at tt.
