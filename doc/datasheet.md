# mesaclk datasheet

mesaclk multiplies a 250 MHz reference by N = 12 to 18 and gives eight clock phases, 45 degrees apart, from 3.0 to 4.5 GHz. It is a type II, third-order charge-pump loop with a four-stage pseudo-differential current-starved ring. A gated-ring-oscillator TDC reads the static phase offset at the detector pins, and the calibration logic trims the pump with 31 units of 1% of Icp in two steps.

Every analog block is transistors on the ASAP7 BSIM-CMG models at schematic level, with ideal resistors and capacitors scaled by the corner's spread and 0.15 fF of wire on every local net. Nothing is laid out. Each figure below names its run and says whether it comes from the model, the schematic or transistors.

## Operation

After power-up the bias starts, presets both filter plates to vpre, and the ring starts in the band that band search picks. The divider is released on a reference edge, so the loop starts with a small phase error and settles in about 65 reference cycles at tt. In lock the calibration logic arms the TDC for 64 reference cycles in each order, sets the trim code M1 from the difference of the counts, measures the residual after 64 cycles of settling, and sets M2 from the fitted count per unit. After that it can track, one unit at a time every 4096 cycles.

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

## Blocks

| Block | Design |
|---|---|
| Detector | two own static flip-flops with asynchronous reset, a reset delay of inverters and resistor-loaded gates |
| Pump | Icp from an amplifier that holds vdd/2 across a resistor, sourced into a twelve-high NMOS diode with a regular-Vt cascode top; 31 trim units a sign, each a four-high stack of 32-fin devices, the unused sign cut off; servos that hold the dummy nodes on vctrl, the trim dummy's with a 7 uA standing current so that it regulates at code 0 |
| Ring | four pseudo-differential current-starved stages, a degenerated super-low-Vt V-to-I (826 Ohm) with a Vgs/R share for temperature, a 16-band bank of 4.5, 9, 18 and 36 fF units |
| Divider | TSPC 2/3 prescaler and a swallow counter of own static flip-flops (158 devices) |
| TDC | gated ring whose every half-stage has its own rail switches and a keeper on the gated rails, so it holds its phase between windows; 7-bit count with overflow, a swap crossbar |
| Filter | R 1.57 kOhm, C1 51.0 pF, C2 3.19 pF at tt, scaled from the plan's filter by the measured loop gain |

## Loop parameters

The loop parameters come from the model bench of the whole signoff run of commit 64e67ce, which fits the behavioural loop to block runs at each corner.

| Parameter | tt | ss | ff | Source |
|---|---|---|---|---|
| Icp (up, down) at the lock point | 112.8, 112.5 uA | 89.2, 88.9 uA | 148.6, 147.9 uA | transistors, model bench's pump run |
| Kvco of the band nearest 4 GHz | 4.80 GHz/V (band 3) | 4.89 GHz/V (band 1) | 4.53 GHz/V (band 8) | transistors, model bench's tuning run |
| Reset pulse | 163 ps | 201 ps | 134 ps | transistors, model bench's reset run |
| Divider delay, N = 16 | 75 ps | 101 ps | 56 ps | transistors, model bench |
| Bandwidth at 4 GHz | 7.925 MHz | 7.429 MHz | 8.353 MHz | model fitted at the corner |
| Phase margin with the sampling delay | 57.01 degrees | 56.55 degrees | 54.59 degrees | model fitted at the corner |

Icp is a copy, four times larger, of half the supply over a resistor, so it follows the supply and the resistor's spread over the corners, and Icp times the filter's R stays nearly constant. The filter is R = 1.57 kOhm, C1 = 51.0 pF and C2 = 3.19 pF at tt, scaled by the corner's spread.

## Figures

All figures in this table come from the whole signoff run of commit 64e67ce (.ci/run on a clean clone, 8 cores): tt (0.70 V, 25 C), ss (0.665 V, 125 C, passives +20%) and ff (0.735 V, -40 C, passives -20%), with the range rows also at the crossings ff at 125 C (0.665 and 0.735 V) and ss at -40 C (0.665 V).

| Figure | Limit | tt | ss | ff | Run, source |
|---|---|---|---|---|---|
| Lock (settling run and ten cycles) | 1 | 1 | 1 | no figure | loop bench, transistors (at ff the core's open-loop run stops at 1.19 ns) |
| Settling, cycle settled of cycles run | | 65 of 106 | 97 of 150 | 38 of 74 | loop bench settling run, transistor detector, pump and filter |
| Hold after settling, peak to peak | | 2.06 ps | 1.59 ps | 2.46 ps | loop bench settling run |
| Oscillator cycles per reference cycle, error | 0 | 0 | 0 | | loop bench ten-cycle run, transistors |
| Model against transistors, phase step | 20% | 43.7% | 57.4% | | loop bench, model and transistors |
| Active power at 4 GHz, all phases loaded | 35 mW | 4.38 mW | | | loop bench ten-cycle run, transistors |
| Lowest frequency, band 15 at 0.20 V | 3.0 GHz | 2.217 GHz | 1.840 GHz | 2.736 GHz | range bench, transistors |
| Lowest frequency at ff, 125 C (0.665 V, 0.735 V) | 3.0 GHz | | | 2.783, 2.662 GHz | range bench, transistors |
| Highest frequency, band 0 at vdd - 0.20 V | 4.5 GHz | 5.454 GHz | 4.965 GHz | 5.993 GHz | range bench, transistors |
| Highest frequency at ss, -40 C | 4.5 GHz | | 5.070 GHz | | range bench, transistors |
| Least band overlap | 20% | 85.1% | 79.7% | 90.3% | range bench, transistors |
| Band span less widest step and 8% | 0% | 21.9% | 17.2% | 25.9% | range bench, transistors |
| Movement of a band at vpre over -40 to 125 C | 5% | 2.05% | 2.56% | 2.00% | range bench, transistors (2.74% at ss and -40 C) |
| Room below vpre, least | 0% | 10.1% | 8.8% | 10.3% | range bench, transistors (6.3% at ss and -40 C) |
| Room above vpre, least | 0% | 13.1% | 7.7% | 17.9% | range bench, transistors (9.1% at ff, 125 C, 0.665 V) |
| Kvco at the ends against mid range, least | 0.5 | 0.75 | 0.75 | 0.73 | range bench, transistors (0.63 at ss and -40 C) |
| Kvco of the band nearest 4 GHz | 2.75 GHz/V | 4.78 GHz/V | 4.86 GHz/V | 4.51 GHz/V | range bench, transistors |
| Ring power near 4 GHz | | 3.93 mW | 3.10 mW | 5.44 mW | range bench, transistors |
| Wrong divider ratios | 0 | 0 | 0 | 0 | divider bench, transistors |
| Band 0 at the top of vctrl, divider clocked there | 4.5 GHz | 5.729 GHz | 5.223 GHz | 6.287 GHz | divider bench, transistors |
| Divider delay, N = 16 at 4 GHz | | 74.5 ps | 101.4 ps | 56.4 ps | divider bench, transistors |
| Reset pulse | 120 to 230 ps | 163.2 ps | 200.8 ps | 133.7 ps | pump bench, transistors |
| Up/down mismatch over the matching range, worst | 10% | 0.86% | 0.72% | 1.07% | pump bench, transistors |
| Mean trim unit against 1% of Icp, worst | 30% | -6.5% | -11.6% | 9.6% | pump bench, transistors |
| Dummy-node tracking error, worst | | 3.1 mV | 4.3 mV | 3.1 mV | pump bench, transistors |
| Offset before trim, worst of 20 seeds | reported | -16.00 ps | -22.49 ps | +15.16 ps | offset bench, detector and pump on transistors |
| Offset after trim, worst of 20 seeds | +-10 ps | +1.26 ps | -2.50 ps | +1.43 ps | offset bench, transistors with each seed's TDC counts and the logic |
| Calibration steps, most | 2 | 2 | 2 | 2 | offset bench, logic in Icarus |
| Reference spur after trim, worst seed | -35 dBc | -95.0 dBc | -91.2 dBc | -91.9 dBc | offset bench, with Kvco and the reset pulse of its own run |
| Spread of Icp over 20 seeds | 5% | 2.23% | 2.59% | 2.45% | offset bench, transistors |
| Trim unit step against its branch's mean, worst | | +28.0% | +20.8% | +35.5% | offset bench, transistors |
| tdummy excursion at code 31, worst | | -12.4 mV | -13.7 mV | -11.8 mV | offset bench, transistors |
| Kvco at the lock point, offset bench | | 4.905 GHz/V | 4.981 GHz/V | 4.674 GHz/V | offset bench's tuning run, transistors |
| TDC error, 64 windows in each order at a half-step offset | +-1 ps | -0.142 ps | -0.182 ps | -0.266 ps | tdc bench, transistors |
| TDC characterisation against full runs | 1 ps | +0.245 ps | +0.168 ps | +0.472 ps | tdc bench, transistors |
| TDC error bound over the full 4 ns period | 1 ps | 0.823 ps | 0.827 ps | 0.448 ps | tdc bench, transistors |
| Window-end sweep misses, overflow saturated, ovf beyond -60 ps | 0, 1, 0 | 0, 1, 0 | 0, 1, 0 | 0, 1, 0 | tdc bench, transistors |
| Shortest window at -60 ps | 10 ps | 64.2 ps | 115.6 ps | 31.2 ps | tdc bench, transistors |
| GRO stage delay | | 15.67 ps | 21.49 ps | 12.07 ps | tdc bench, transistors, seed 1 |

The offset rows cover seeds 1 to 20 at each corner, spread over vctrl = 0.20 V, vdd/2 and vdd - 0.20 V, with delvtrand of 25 mV over the root of the fin count on every device. For each seed the detector and pump balance on transistors at code 0 and at each code the logic asks for, the seed's TDC is characterised from one short transistor run and gives the logic whole counts a window with its held part-stage and overflow, and rtl/cal.sv runs in Icarus. Only seed 19 at ff ended with cal_fail, keeping code 0 at -1.11 ps, and no seed ended with cal_range. Its first step asks for one down unit, which the sign step at code 0 (about two thirds of a unit, listed as trim_sign_step) nearly cancels. The worst after trim at ss and ff is seed 16, whose two TDC orders differ by 3 to 5 ps in its crossbar, an error that the swap does not cancel, and at tt seed 3, whose +1.26 ps is within one unit of its untrimmed -1.02 ps.

Rows that no bench measures yet (jitter, standby power, wake, phase spacing, relock, cold start and the logic's rows), lock where the loop bench gives no figure, and model agreement stand in `signoff/pending` with their reasons.

## Bench time

User CPU of each bench a corner, in core-minutes, from the whole signoff run of commit 64e67ce (.ci/run on a clean clone with an empty HOME, 8 cores). The run's wall time was 69 minutes on 8 cores, and its whole user CPU 302 core-minutes, against the 240 that CI must fit. Benches ran side by side, so a figure can include some slowing from sharing the cores.

| Bench | tt | ss | ff | Share, three corners | Source of the figure |
|---|---|---|---|---|---|
| loop | 59.8 | 65.1 | about 25 (stopped early; its wall time, one chain) | 45 | bench's own count of its user CPU |
| offset, 20 seeds in 4 workers | 27.6 | 29.1 | 31.8 | 70 | bench's own count |
| tdc, seed 1 and checks in 4 workers | 7.1 | 7.8 | 6.4 | 25 | ngspice CPU counted by the bench |
| model | 2.4 | 2.4 | 3.3 | 20 | bench's own count |
| range (and three crossing runs) | 2.3 | 2.2 (and 1.7 at -40 C) | 2.3 (and 2.1, 2.0 at 125 C) | 30 with the small benches | ngspice CPU counted by the bench |
| divider | 2.5 | 2.2 | 3.2 | | wall time of the run |
| pump | 1.7 | 1.2 | 2.3 | | wall time of the run |

The planted fault tests/faults/trim_idle_path_phase.patch, which switches the up trim units' idle path on up instead of upb, reruns the pump bench at every corner, about 1.5 to 3.5 core-minutes each, and the run of 64e67ce counted it caught (faults check passed in 204 s).

The tdc and offset benches together took 109.8 core-minutes against the 95 planned for this step (112.9 in the run of 9a2fcd8). Each balance run now starts its operating point from nodesets, which solve in about ten Newton iterations where gmin stepping took 600 to 1,900, but the pump gained 48 devices (the trim servo's standing current and the composite input diode), and a one-cycle balance still costs about 15 core-seconds at tt, most of it the 500 time points after the edge. The levers tried are listed in `doc/failures.md`. The loop bench is one chain of fit, settling run, open-loop trim and ten-cycle run, and sets the run's wall time, so the offset and tdc benches run at a lower priority.

The bias bench has no row of its own, so signoff does not run it in CI. Its figures (preset resistance 115, 146 and 88 Ohm, standby power of the bias 8.7, 6.5 and 12.1 uW at tt, ss and ff) come from `signoff sim` runs of the bias bench on transistors before the pump's bias was reworked, and have not been run again.

## Plots

`doc/tuning.png` and `doc/lock_transient.png` are drawn by `doc/plots.py` from the range bench and the loop bench at tt of the whole signoff run of commit 64e67ce (.ci/run on a clean clone, 8 cores).
