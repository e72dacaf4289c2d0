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
| Icp | LOOP_ICP | transistors, pump bench at tt |
| Kvco at 4 GHz | LOOP_KVCO | transistors, range bench at tt |
| R, C1, C2 | 1.69 kOhm, 47.5 pF, 2.97 pF | the plan's filter scaled by the measured loop gain |
| Reset pulse | LOOP_RESET | transistors, pump bench |
| Bandwidth, phase margin at 4 GHz | LOOP_BW | model fitted at each corner |

## Figures

FIGURES_TABLE

## Bench time

BENCH_TIME

## Plots

`doc/tuning.png` and `doc/lock_transient.png` are drawn by `doc/plots.py` from the range bench and the loop bench at tt.
