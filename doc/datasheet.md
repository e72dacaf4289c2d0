# mesaclk datasheet

mesaclk multiplies a 250 MHz reference by N = 12 to 18 and gives eight clock phases, 45 degrees apart, from 3.0 to 4.5 GHz. It is a type II, third-order charge-pump loop with a four-stage pseudo-differential current-starved ring. A gated-ring-oscillator TDC reads the static phase offset at the detector pins, and the calibration logic trims the pump with 31 units of 1% of Icp in two steps.

Every analog block is transistors on the ASAP7 BSIM-CMG models at schematic level, with ideal resistors and capacitors scaled by the corner's spread and 0.15 fF of wire on every local net. Nothing is laid out. Each figure below names its run and says whether it comes from the model, the schematic or transistors.

## Operation

After power-up the bias starts, presets both filter plates to vpre, and the ring starts in the band that band search picks. The divider is released on a reference edge, so the loop starts with a small phase error and settles within about 20 to 30 reference cycles from a start near lock (loop bench). In lock the calibration logic arms the TDC for 64 reference cycles in each order, sets the trim code M1 from the difference of the counts, measures the residual after 64 cycles of settling, and sets M2 from the fitted count per unit. After that it can track, one unit at a time every 4096 cycles.

Standby stops the pump, TDC, divider and ring and keeps every code, and the bias holds both filter plates near vpre with a low-power divider. Its power has not been measured on the present bias and core, because the standby bench is not written.

Any write of NSEL, in lock or in standby, starts a full band search and calibration, and so does a wake count that is off by more than one band. The logic below carries out these rules.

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

## Logic

The logic is synthesisable SystemVerilog (rtl/), clocked by the 250 MHz reference. Its top, mesaclk_ctrl, drives the core's digital ports and holds eight 16-bit registers on a simple synchronous bus. The lock detector's fb counter is the only register clocked by fb.

| Address | Register | Bits | Access | Reset | Content |
|---|---|---|---|---|---|
| 0 | CTRL | 0 enable, 1 standby, 2 cal_en, 3 band_force, 4 trim_force, 5 track_en | rw | 0x0025 | |
| 1 | NSEL | 2:0 | rw | 4 | N - 12. A value above 6 is stored as 6 and sets reg_err. Every write starts a full band search and calibration |
| 2 | BAND | 3:0 | rw | 0 | band applied to the core, or the forced band while band_force is set |
| 3 | TRIM | 4:0 code, 5 sign | rw | 0 | code and sign applied to the core, or the forced trim while trim_force is set |
| 4 | CALK | 9:0 | rw | 224 | K in 1/16 count units. A write of 0 stores 224 and sets reg_err |
| 5 | STATUS | 0 locked, 1 cal_done, 2 cal_fail, 3 cal_range, 4 lol, 5 reg_err | r, write 1 to clear bits 4 and 5 | 0 | lol and reg_err are sticky |
| 6 | TDCN | 15:0 | r | 0 | last normal-order count |
| 7 | TDCS | 15:0 | r | 0 | last swapped-order count |

The sequencer takes the core through these states. Each output is registered, so it follows the state one cycle later.

| State | Core | Length | Next |
|---|---|---|---|
| OFF | everything off | while enable is low | BIAS |
| BIAS | bias on (hold kept on wake) | 4 cycles | PRESET |
| PRESET | both plates driven to vpre | 8 cycles | RING |
| RING | ring on, plates preset | 8 cycles | SEARCH, CHECK on wake, RELEASE with band_force |
| SEARCH, PICK | binary search over the bands by 64-cycle fb counts at vpre | 4 or 5 counts of 72 cycles | RELEASE |
| CHECK | one 64-cycle count of the kept band at vpre | 72 cycles | RELEASE (band stepped by one if the count is more than half a band step off), or SEARCH if it is more than one band step off |
| RELEASE | divider held, plates preset | 2 cycles | ACQUIRE, releasing the divider on a reference edge |
| ACQUIRE | loop closed | until lock, at most 500 cycles (2 us) | RUN, or REPRESET and a retry on the neighbouring band, then lol and a new search |
| RUN | in lock, calibration started 64 cycles after lock | while locked | REPRESET on a slip (lol) or an NSEL write |
| STANDBY | ring, divider, pump and TDC off, hold divider on the plates, every code kept | while standby is set | BIAS |

The lock detector captures the fb Gray count on the falling edge of the reference, 2 ns away from the fb edges in lock, and compares it with 32 over 32-cycle windows. Four equal windows give lock, and a running difference of two counts is a slip. Standby, an NSEL write or a forced trim during a calibration pauses it and keeps its code. Only a loss of lock or a TDC overflow aborts it, which sets cal_fail, returns the code to 0 and clears cal_range. A forced trim passes through a mux outside the calibration, blocks tracking while it is forced, and TRIM reads back the code applied.

After cal_done the tracker repeats one measurement in each order every 4096 reference cycles (16.4 us) and moves the code by at most one unit. Its largest slew is therefore one unit per 16.4 us, 0.092 ps/us up and 0.087 ps/us down with the units of 1.50 and 1.43 ps of the offset bench at tt. A drift of 0.03 ps/us is held within 0.64 of a unit, and the 0.1 ps/us drift of the design review's finding 6 is not (logic bench, below).

The logic bench runs mesaclk_ctrl in Verilator around a behavioural plant: a ring with the 16 bands of the range bench at tt, the loop's filter, Icp, Kvco, reset pulse and divider delay of the model bench at tt, a TDC with the quantisation, swap and overflow of the TDC as built, and a pump offset with trim units of either sign. Nothing in it is transistors. It runs 40 named cases, and an Icarus test checks every output after reset.

## Blocks

| Block | Design |
|---|---|
| Detector | two own static flip-flops with asynchronous reset, a reset delay of inverters and resistor-loaded gates |
| Pump | Icp from an amplifier that holds vdd/2 across a resistor, sourced into a twelve-high NMOS diode with a regular-Vt cascode top; 31 trim units a sign, each a four-high stack of 32-fin devices, the unused sign's reference cut; both signs' steering switches toggle on every pulse, so code 0 balances alike on either sign; servos that hold the dummy nodes on vctrl, each with mirrors of four-high 16-fin stacks so that its own offset stays small, the trim dummy's through one standing source of about 64 uA and one bulk sink for both signs |
| Ring | four pseudo-differential current-starved stages, a degenerated super-low-Vt V-to-I (826 Ohm) with a Vgs/R share for temperature, both copied 9:8 into the starving reference, a 16-band bank of 8, 16, 32 and 64 fF units, and a detector that restarts the ring from either latched state of its eight-inverter loop by letting the keepers of p0 and p4 win for about 150 ps |
| Divider | TSPC 2/3 prescaler and a swallow counter of own static flip-flops (158 devices) |
| TDC | gated ring whose every half-stage has its own rail switches and a keeper on the gated rails, so it holds its phase between windows; 7-bit count with overflow whose two select lines come from one Schmitt trigger; a swap crossbar and merge gates of 16 fins, which add 1.44 fF to each detector input |
| Filter | R 1.57 kOhm, C1 51.0 pF, C2 3.19 pF at tt, scaled from the plan's filter by the measured loop gain |

## Loop parameters

The loop parameters come from the model bench at tt, ss and ff in the whole signoff run of commit 5191516, which fits the behavioural loop to block runs at each corner.

| Parameter | tt | ss | ff | Source |
|---|---|---|---|---|
| Icp (up, down) at the lock point | 112.3, 112.4 uA | 89.1, 89.0 uA | 147.6, 147.6 uA | transistors, model bench's pump run |
| Kvco of the band nearest 4 GHz | 4.86 GHz/V (band 3) | 4.85 GHz/V (band 2) | 4.67 GHz/V (band 6) | transistors, model bench's tuning run |
| Reset pulse | 163 ps | 201 ps | 134 ps | transistors, model bench's reset run |
| Divider delay, N = 16 | 75 ps | 101 ps | 56 ps | transistors, model bench |
| Bandwidth at 4 GHz | 8.034 MHz | 7.384 MHz | 8.518 MHz | model fitted at the corner |
| Phase margin with the sampling delay | 56.94 degrees | 56.62 degrees | 54.66 degrees | model fitted at the corner |

Icp is a copy, four times larger, of half the supply over a resistor, so it follows the supply and the resistor's spread over the corners, and Icp times the filter's R stays nearly constant. The filter is R = 1.57 kOhm, C1 = 51.0 pF and C2 = 3.19 pF at tt, scaled by the corner's spread.

## Model parameters

The model bench fits every parameter of the behavioural model from its own block runs at the corner, and writes them into model_params.txt in its run folder, one `name value` line each in SI units. All 16 bands come from one stepped transient of the loaded ring (range bench deck) at four vctrl points over the matching range, each fitted as f0 + kv x + k2 x^2 with x = vctrl - v0 and v0 = vdd/2. The band for N is the one whose fit lies nearest N fref at vpre, as band search picks it. That band is run again at a vctrl outside the fit, at -40 C and 125 C, and at 0.665 V and 0.735 V at 25 C, each in its own stepped run with the temperature or supply set in the header.

| Parameter | Names | tt | Run |
|---|---|---|---|
| Tuning of band 3 (N = 16), at v0 = 0.35 V | f0_3, kv_3, k2_3 | 4.137 GHz, 4.93 GHz/V, 1.34 GHz/V^2 | stepped ring run, transistors |
| Fit error at a point outside the fit, band 3 at 0.25 V | | +0.39% | stepped ring run, transistors |
| Band 3 at -40 C and 125 C, f0 against 25 C | f0_cold, f0_hot | -0.19%, -1.23% | stepped ring runs, transistors |
| Band 3 at 0.665 V and 0.735 V, f0 against 0.70 V | f0_vlow, f0_vhigh | +2.11%, -2.10% | stepped ring runs, transistors |
| Up and down currents at the lock point, 0.322 V | i_up, i_down | 112.33, 112.35 uA | pump operating point, transistors |
| Trim unit, up and down branch | i_unit_up, i_unit_down | 1.106, 1.104 uA | pump operating point, transistors |
| Static offset at code 0, as a charge a cycle | q_offset | -4.02 ps, -0.452 fC | one-cycle balance runs, transistors |
| Reset pulse, divider delay | reset_pulse, divider_delay | 163.3 ps, 74.5 ps | pump reset and divider runs, transistors |
| vpre, preset resistance | vpre, r_preset | 0.3438 V, 115 Ohm | bias operating points, transistors |
| Hold divider, and the current that moves it off vdd/2 | r_hold, i_leak | 28.3 kOhm, -222 nA | bias and idle pump operating points, transistors |
| TDC stage delay, insertion, Td | stage, insertion, td | 15.22 ps, 80.9 ps, 117.4 ps | TDC timing-path run, nominal part, transistors |

The figures come from the model bench at tt in the whole signoff run of commit 5191516. The model removes q_offset from vctrl in each reset overlap, so that it balances with fb lagging ref by q_offset / Icp as the pump does (a negative offset means fb leads). i_leak carries the hold divider's own level off vdd/2 (0.3437 V at tt) and the idle pump's leakage (-0.76 nA at tt) as one current through r_hold. Td is the mean of both orders' windows at zero offset less the ring's loss of 1.80 ps a window, and insertion is the delay from the rising reference edge to the opening of a normal-order window.

In `signoff sim` of the model bench at commit f61539e the fit's runs took 143.9 core-seconds at tt: 50.5 for the 16 bands, 21.9 for the balance, 18.7 for the reset pulse and divider, 18.2 for the four drift runs, 11.9 for the idle pump, 9.1 for the pump, 5.5 for the bias, 5.4 for the TDC and 2.6 for the point outside the fit. At ss and ff the fit picked bands 2 and 6 for N = 16 and took 132.5 and 168.2 core-seconds, and a drift case at the corner's own temperature and supply is taken from the band table. The whole bench took 5.0, 2.8 and 3.4 core-minutes at tt, ss and ff. In the whole signoff run of commit 5191516 the fit took 2.62, 2.21 and 3.06 core-minutes and the bench 5.7, 2.9 and 3.8.

## Model with the logic

The model runs the logic (mesaclk_ctrl) through d_cosim with Verilator, together with the divider (N = 12 + S, as the swallow counter counts) and a TDC that quantises its window to the fitted stage delay, holds its part-stage between windows, saturates with an overflow and swaps its order, as the cell does. The ring model has all 16 fitted bands and an enable, the pump takes the logic's trim live with a unit per branch and removes the fitted static offset as a charge in each reset overlap, and the bias presets both plates to vpre and holds them through its standby divider. ref and fb pass through identical 40 ps bridges. With the offset charge at 0 the model holds its phase within 0.01 ps at 50 and 5 ps steps (tests/test_modeldeck.py). You can run the model deck by hand from a run folder that holds the built models (bench/model.sp), or run its cases with `python3 -m mesaclk.modeldeck coldstart --n 12 13`.

| Case at tt, N = 16 unless stated | Figure | Run |
|---|---|---|
| Cold start, rst_n to cal_done, N = 12 to 18 | 3.928 us, two calibration steps each | model bench, model |
| Bands picked for N = 12 to 18 | 8, 7, 6, 4, 3, 2, 2 | model bench, model |
| Relock from a standby of 2 us, to within 10 ps of the final phase | 0.620 us, final phase -0.17 ps | model bench, model |
| Drift, -40 to 125 C and 0.665 to 0.735 V over 10 us in lock | lock held, vctrl 0.3623 to 0.4069 V, 93.1 mV inside the matching range | model bench, model |

These figures come from `signoff sim signoff/mesaclk.toml model --corner tt` at commit f61539e, which took 5.0 core-minutes: 2.4 for the fit, 101 s for the seven cold starts (12.3 to 17.3 s each, 12.5 to 17.6 ms a reference cycle), 51 s for the drift and 23 s for the relock. The standby time of the relock is 2 us, after which the hold divider had moved both plates to 0.3421 and 0.3420 V. At ss and ff the cold start at N = 16 ends in two steps at 3.928 us in bands 2 and 6, and the relock takes 0.792 and 0.564 us. The whole signoff run makes the cold starts at N = 12 to 18 at tt and at N = 16 only at ss and ff, and the drift at tt only (both listed). doc/cold_start.png shows the band search, lock and both calibration steps of the cold start at N = 16 in that run.

## Figures

The whole signoff run of commit 5191516 ended SIGNOFF OPEN. The logic bench ran 40 cases with no failure beyond its two listed misses, the reset test left no output unknown, and the planted faults were caught: the logic fault (the sign of M1 taken from the swapped count), the trim fault on trim_unit at every corner and the halved sink on bandwidth_typical at tt.

The figures in this table come from the whole signoff run of commit 5191516 (.ci/run on a clean clone with an empty HOME, 8 cores, nothing else running): tt (0.70 V, 25 C), ss (0.665 V, 125 C, passives +20%) and ff (0.735 V, -40 C, passives -20%), the range rows also at the crossings ff at 125 C (0.665 and 0.735 V), ss at -40 C (0.665 V), and ss and ff with the passives at the other end of their spread (0.8 at ss, 1.2 at ff). The divider bench's run at ss with the passives at 0.8 is a `signoff sim` of commit f61539e.

| Figure | Limit | tt | ss | ff | Run, source |
|---|---|---|---|---|---|
| Lock (settling run and ten cycles) | 1 | 1 | 1 | 1 | loop bench, transistors (the ff core runs at a 2 ps step) |
| Settling, cycle settled of cycles run | | 20 of 55 | 15 of 40 | 29 of 55 | loop bench settling run, transistor detector, pump and filter, from 5 mV and -321 ps (tt), -564 ps (ss), 10.8 mV and -200 ps (ff) off lock |
| Hold after settling, peak to peak | | 2.31 ps | 3.68 ps | 2.55 ps | loop bench settling run |
| Oscillator cycles per reference cycle, error | 0 | 0 | 0 | 0 | loop bench ten-cycle run, transistors |
| Icp at the ten-cycle run's start and end, against the pump bench | 1% | 112.75, 112.84 uA (112.76) | 89.01, 89.06 uA (89.02) | 148.02, 148.40 uA (148.04) | loop bench, transistors |
| Model against transistors, phase step | 20% | 6.4% | 5.7% | 4.8% | loop bench, model started from the ten-cycle run's state, Icp and open-loop frequency |
| Active power at 4 GHz, all phases loaded | 35 mW | 4.985 mW | 3.882 mW | 6.670 mW | loop bench ten-cycle run, transistors (the row is judged at tt) |
| Lowest frequency, band 15 at 0.20 V | 3.0 GHz | 1.863 GHz | 1.491 GHz | 2.413 GHz | range bench, transistors |
| Lowest frequency at ff, 125 C (0.665 V, 0.735 V) | 3.0 GHz | | | 2.460, 2.365 GHz | range bench, transistors |
| Lowest frequency at ss, passives at 0.8 | 3.0 GHz | | 2.792 GHz | | range bench, transistors |
| Highest frequency, band 0 at vdd - 0.20 V | 4.5 GHz | 6.051 GHz | 5.493 GHz | 6.673 GHz | range bench, transistors |
| Highest frequency at ss, -40 C | 4.5 GHz | | 5.632 GHz | | range bench, transistors |
| Highest frequency at ff, passives at 1.2 | 4.5 GHz | | | 4.703 GHz | range bench, transistors |
| Least band overlap | 20% | 76.5% | 68.9% | 83.7% | range bench, transistors (64.6% at ss and -40 C, 73.4% at ss with passives at 0.8, 77.1% at ff with passives at 1.2) |
| Band span less widest step and 8% | 0% | 18.3% | 12.4% | 23.6% | range bench, transistors (11.0% at ss and -40 C) |
| Restart from a latched ring, bands 0 and 15, either state | 2 ns | 0.835 ns | 0.975 ns | 0.634 ns | range bench, transistors (1.057 ns at ss and -40 C, 0.635 ns at ff, 125 C, 0.735 V, 0.910 ns at ff with passives at 1.2; at ss with passives at 0.8 band 0 stays in the odd-high latch, listed) |
| Movement of a band over -40 to 125 C at a fixed vctrl | 5% | 2.19% | 2.52% | 2.33% | range bench, transistors, vctrl held at the run temperature's vpre (1.61% to 2.44% at the crossings) |
| Room below vpre, least | 0% | 8.1% | 6.3% | 8.7% | range bench, transistors (4.5% at ss and -40 C) |
| Room above vpre, least | 0% | 11.1% | 5.7% | 16.5% | range bench, transistors (7.2% at ss and -40 C, 8.9% at ff, 125 C, 0.665 V) |
| Kvco at the ends against mid range, least | 0.5 | 0.77 | 0.67 | 0.73 | range bench, transistors (0.65 at ss and -40 C) |
| Kvco of the band nearest 4 GHz | 2.75 GHz/V | 4.61 GHz/V | 4.81 GHz/V | 4.54 GHz/V | range bench, transistors |
| Ring power near 4 GHz | | 4.36 mW | 3.42 mW | 6.01 mW | range bench, transistors |
| Wrong divider ratios | 0 | 0 | 0 | 0 | divider bench, transistors |
| Band 0 at the top of vctrl, divider clocked there | 4.5 GHz | 6.353 GHz | 5.772 GHz | 6.978 GHz | divider bench, transistors (7.876 GHz at ss with passives at 0.8, counted right) |
| Divider delay, N = 16 at 4 GHz | | 74.5 ps | 101.4 ps | 56.4 ps | divider bench, transistors |
| Reset pulse | 120 to 230 ps | 163.3 ps | 200.8 ps | 133.7 ps | pump bench, transistors |
| Up/down mismatch over the matching range, worst | 10% | 0.66% | -0.63% | 0.84% | pump bench, transistors |
| Mean trim unit against 1% of Icp, worst | 30% | -6.4% | -11.5% | 9.8% | pump bench, transistors |
| Dummy-node tracking error, worst | | 0.79 mV | 0.63 mV | 0.75 mV | pump bench, transistors |
| Pump off current | | 0.78 nA | 4.9 nA | 0.98 nA | pump bench, transistors |
| Offset before trim, worst of 20 seeds | reported | -11.71 ps | -13.85 ps | -10.25 ps | offset bench, detector and pump on transistors |
| Offset after trim, worst of 20 seeds | +-10 ps | -0.88 ps | +0.99 ps | -0.81 ps | offset bench, transistors with each seed's TDC counts and the logic |
| Fixed part with the up/down servo's offsets at vdd - 0.20 V, before and after trim | +-10 ps after | | -19.66, -0.67 ps (code 10 down) | | offset bench, transistors with the nominal TDC's counts and the logic |
| Calibration steps, most, a failed seed counted as 3 | 2 | 3 | 3 | 3 | offset bench, logic in Icarus |
| Seeds ending in cal_fail, cal_range or more than half a unit out | 0 | 1 | 1 | 1 | offset bench, transistors with the logic |
| Code-0 balance, down sign less up sign, worst | +-0.2 ps | +0.01 ps | +0.09 ps | -0.01 ps | offset bench, detector and pump on transistors |
| TDC reading at zero offset, worst of 20 seeds | +-1 ps | +0.36 ps | +0.34 ps | +0.19 ps | offset bench, each seed's TDC characterised on transistors |
| Reference spur after trim, worst seed | -35 dBc | -76.7 dBc | -75.2 dBc | -76.8 dBc | offset bench, 250 MHz ripple of vctrl in each seed's final balance run on transistors, with the bench's own Kvco |
| Reference spur by the static formula, worst seed | | -98.3 dBc | -98.7 dBc | -97.0 dBc | offset bench, each seed's offset after trim and Icp, cross-check |
| Spread of Icp over 20 seeds | 5% | 1.78% | 2.33% | 1.94% | offset bench, transistors |
| Trim unit step against its branch's mean, worst | | +28.0% | +20.8% | +35.5% | offset bench, transistors |
| tdummy excursion at code 31, worst | | -12.6 mV | -14.2 mV | -12.0 mV | offset bench, transistors |
| Kvco at the lock point, offset bench | | 4.831 GHz/V (band 4) | 4.982 GHz/V (band 2) | 4.712 GHz/V (band 7) | offset bench's tuning run, transistors |
| TDC error, 64 windows in each order at a half-step offset, seeds 1 and 17 | +-1 ps | -0.128 ps | +0.135 ps | -0.378 ps | tdc bench, transistors |
| TDC characterisation against full runs, seeds 1 and 17 | 1 ps | +0.245 ps | +0.328 ps | +0.471 ps | tdc bench, transistors |
| Crossbar reading at zero offset, worst of seeds 1 to 20 | +-1 ps | +0.250 ps | +0.356 ps | +0.191 ps | tdc bench, crossbar and merge gates on transistors (sigma 0.115, 0.168 and 0.082 ps) |
| TDC hold over the off-time, twelve windows read at both ends | 0.5 ps | 0.809 ps | 0.577 ps | 0.254 ps | tdc bench, transistors (1.250 ps at ff and 125 C), listed |
| TDC error of the 64-window reading near -30 ps, windows 4 ns apart | 1 ps | 0.937 ps | 0.713 ps | 0.631 ps | tdc bench, transistors |
| Window-end sweep misses, overflow saturated, ovf beyond -60 ps | 0, 1, 0 | 0, 1, 0 | 0, 1, 0 | 0, 1, 0 | tdc bench, transistors |
| Shortest window at -60 ps | 10 ps | 64.3 ps | 115.6 ps | 31.7 ps | tdc bench, transistors |
| GRO stage delay | | 15.66 ps | 21.48 ps | 12.07 ps | tdc bench, transistors, seed 1 |

The count is checked only for windows of a few ring periods, as calibration makes them. A single window several ring periods long read one count high at tt.

The offset rows cover seeds 1 to 20 at each corner, spread over vctrl = 0.20 V, vdd/2 and vdd - 0.20 V, with delvtrand of 25 mV over the root of the fin count on every device. For each seed the detector and pump balance on transistors at code 0 on the down sign, which the logic drives there, and at each code the logic asks for. The seed's TDC is characterised from one short transistor run and gives the logic whole counts a window with its held part-stage and overflow, and rtl/cal.sv runs in Icarus. A seed that ends in cal_fail or cal_range, or whose final balance lies more than half its own unit from zero (1% of the reset pulse where it stays at code 0), counts as 3 steps. No seed ended with cal_fail or cal_range. Seeds 2, 4, 6, 7, 9 and 17 at tt and 10 and 19 at ff ended 0.51 to 0.99 ps from zero, 0.50 to 0.70 of their units, because the logic's second step reads the residual through the TDC, whose zero error (up to 0.36 ps) and one count of about 0.12 ps move a residual near half a unit onto the worse code.

At ss the bench also calibrates one fixed part whose up/down servo carries an ordinary draw of offsets, each device in units of its own sigma (bench/servo_part.toml), with every other device and the TDC nominal, at vdd - 0.20 V, where the up source has the least headroom. It balances at -19.66 ps at code 0, the logic takes code 10 on the down sign, and it ends at -0.67 ps.

The spur is the 250 MHz component of vctrl over each seed's final one-cycle balance run, its net charge interpolated to zero, times the Kvco of the bench's own tuning run. It includes the switches' charge and the unit transients, so it lies about 20 dB above the static formula of the residual offset.

Rows that no bench measures yet (jitter, standby power, wake, phase spacing, relock, cold start and the logic's rows), the calibrations that end more than half a unit out, the TDC's hold, and the ring's restart from the odd-high latch in band 0 at ss with the passives at 0.8 stand in `signoff/pending` with their reasons.

## Bench time

The whole signoff run of commit 5191516 (.ci/run on a clean clone with an empty HOME, 8 cores, nothing else running, signoff on 4 of them) took 42.9 minutes and 188.9 core-minutes (186.8 user and 2.1 system), within the 240 that CI must fit, and ended SIGNOFF OPEN with every failed item listed in `signoff/pending`. The pytest tests took 3.1 minutes of wall time and the three planted faults 361 s. Each bench's CPU a corner, in core-minutes:

| Bench | tt | ss | ff | Share, three corners | Source of the figure |
|---|---|---|---|---|---|
| loop, whole TDC as transistors | 17.8 | 16.3 | 26.1 | 45 | bench's own count of its user CPU |
| offset, 20 seeds in 2 workers (and the servo part at ss) | 15.6 | 15.6 | 16.7 | 70 | bench's own count |
| tdc, with the hold at 125 C at ff | 7.2 | 7.3 | 8.6 | 25 | ngspice CPU counted by the bench |
| model, with the logic | 5.7 | 2.9 | 3.8 | 20 | bench's own count |
| range (crossings in parentheses) | 2.2 | 1.9 (2.4 at -40 C, 1.6 with passives at 0.8) | 2.7 (1.9 and 1.8 at 125 C, 2.9 with passives at 1.2) | 30 with the small benches | ngspice CPU counted by the bench |
| divider | 1.8 | 1.6 | 1.9 | | ngspice CPU of its runs |
| pump | 0.2 | 0.1 | 0.2 | | ngspice CPU of its runs |
| logic (Verilator build, 40 cases, reset test) | 1.2 | | | | bench's own count, one run for no corner |

The loop bench's 60.2 core-minutes for three corners stay above its share of 45, and it is listed. A machine of 2 cores would need about 95 minutes for the same CPU, within CI's 120.

The whole signoff run of commit 61bffb4 (.ci/run on a clean clone with an empty HOME, 8 cores, nothing else running) took 38.5 minutes and 237.8 core-minutes of CPU (236.9 user and 0.9 system, 14,270 s) and ended SIGNOFF OPEN. The whole run of commit 6b73e25, which changed only the records, took 45.1 minutes and 277.4 core-minutes (276.3 user and 1.1 system), over the 240 that CI must fit, with every bench 10 to 20% above the figures below (loop 27.8, 22.6 and 45.6, offset 24.0, 23.2 and 27.4, tdc 11.6, 12.9 and 14.9 core-minutes at tt, ss and ff), and ended SIGNOFF OPEN with the same figures. The pytest tests took 2.5 minutes of it and the three planted faults 209 s. Each bench's CPU a corner, in core-minutes:

| Bench | tt | ss | ff | Share, three corners | Source of the figure |
|---|---|---|---|---|---|
| loop, whole TDC as transistors | 24.3 | 21.3 | 39.3 | 45 | bench's own count of its user CPU |
| offset, 20 seeds in 4 workers | 21.2 | 20.7 | 23.9 | 70 | bench's own count |
| tdc, with the hold at 125 C at ff | 10.2 | 11.2 | 10.4 | 25 | ngspice CPU counted by the bench |
| model | 2.8 | 2.4 | 2.7 | 20 | bench's own count |
| range (crossings in parentheses) | 3.1 | 2.7 (3.1 at -40 C) | 4.6 (2.9 and 3.4 at 125 C) | 30 with the small benches | ngspice CPU counted by the bench |
| divider | 2.4 | 2.2 | 3.0 | | ngspice CPU of its runs |
| pump | 1.8 | 1.0 | 2.0 | | wall time of the run |
| logic (Verilator build, 40 cases, reset test) | 1.5 | | | | bench's own count, one run for no corner |

The loop bench takes 84.9 core-minutes for three corners against its share of 45, because its core runs now hold the whole TDC as transistors (the loop bench with the whole TDC, in the failure notes): with the stand-in the same bench took 18.7, 14.8 and 26.4 core-minutes at tt, ss and ff in `signoff sim` runs of deac1cd made alike beside it. The offset bench's 65.8 core-minutes are above the 41 of the run of 62d732f, because the benches shared the 8 cores at a load of up to 19. The wake and bias benches have no rows and are not run in CI. `make loop-ends` (outside CI) ran the loop bench at tt at N = 12 and 18 at commit 85c6e72 (transistors, whole TDC): both locked, N = 12 in band 11 at 0.3457 V and N = 18 in band 1 at 0.3676 V, with count_error 0, settled by cycle 21, power 4.385 and 4.525 mW, model_error_pct 6.6 and 8.3, and 24.0 and 24.3 core-minutes.

User CPU of each bench a corner, in core-minutes, from the whole signoff run of commit 5769ed6 (.ci/run on a clean clone with an empty HOME, 8 cores). The run's wall time was 48 minutes, and its whole user CPU 342 core-minutes (20,523 s), against the 240 that CI must fit. Benches ran side by side, so a figure can include some slowing from sharing the cores. The whole run of commit 7f6d2fd, which changed only the pending list and the records, took 45 minutes and 322 core-minutes (19,303 s), with the loop bench at 36.4, 31.3 and 56.3, the offset bench at 31.9, 30.6 and 36.6 and the tdc bench at 12.7, 13.9 and 13.6 core-minutes at tt, ss and ff, and ended SIGNOFF OPEN.

The whole signoff run of commit e84670d (.ci/run on a clean clone, empty HOME, 8 cores) took 36 minutes and 250 core-minutes (15,014 s) and ended SIGNOFF OPEN. Its benches, in core-minutes at tt, ss and ff, each bench's own count of its CPU: loop 19.9, 17.5 and 33.1 (the trim units folded and the idle TDC's static part standing as its measured supply current, transistors otherwise); offset 26.8, 26.4 and 30.3; tdc 13.1, 14.1 and 14.4; model 2.8, 2.8 and 3.6; range 3.5, 3.5 and 4.9 (crossings 2.6, 3.6 and 3.7); divider 2.2, 2.0 and 2.7 and pump 0.3, 0.2 and 0.3 (ngspice CPU). The faults took 170 s. The table below is the earlier run of 5769ed6.

| Bench | tt | ss | ff | Share, three corners | Source of the figure |
|---|---|---|---|---|---|
| loop | 38.2 | 33.1 | 59.7 | 45 | bench's own count of its user CPU |
| offset, 20 seeds in 4 workers | 34.1 | 32.9 | 38.9 | 70 | bench's own count |
| tdc, seeds 1 and 17, 20 crossbar runs and the checks | 13.5 | 14.9 | 13.7 (with the hold at 125 C) | 25 | ngspice CPU counted by the bench |
| model | 3.1 | 2.5 | 3.3 | 20 | bench's own count |
| range (and three crossing runs), four restart runs in each | 4.5 | 3.9 (and 4.3 at -40 C) | 5.7 (and 4.6, 4.7 at 125 C) | 30 with the small benches | ngspice CPU counted by the bench |
| divider | 4.2 | 3.9 | 5.1 | | wall time of the run |
| pump | 2.1 | 1.3 | 2.5 | | wall time of the run |

The loop bench's runs at tt: the model fit, the settling run (624 s of CPU, 50 cycles), a one-cycle balance that places the reference (about 50 s), a 0.5 ns start run (12 s), the open-loop run (126 s) and the ten-cycle run (1,272 s, 14,661 points at 3 ps). The settling run runs beside the core chain in its own thread. At ff the ten-cycle run stops on its time step at 3 ps, so the bench runs the open-loop run again at 2 ps (189 s) and the ten-cycle run at 2 ps (1,745 s, 21,874 points), and the settling run gives up at an abstol of 1 nA and runs again at 1 pA (1,117 s in all).

The two planted faults were caught in 176 s: tests/faults/trim_idle_path_phase.patch, which switches the up trim units' idle path on up instead of upb, fails trim_unit at every corner (pump bench), and tests/faults/circuit_model.patch, which halves the pump's main sink so that the servoed up source follows it, takes the model bench's bandwidth to 4.327 MHz at tt and fails bandwidth_typical. Halving the up source alone moves nothing, because the pump's servo restores the up current.

Against the run of 076dc92 (345 core-minutes, with the ff loop stopped after its settling run) the loop bench fell from 57.1 and 60.7 to 38.2 and 33.1 at tt and ss and now completes at ff. The settling run starts on the model loop's fast path and stops 20 held cycles after it settles, and the core runs start from a held operating point instead of waiting 26 ns for Icp to settle. The other benches are as before. The levers tried are listed in `doc/failures.md`. The ten-cycle run of the whole core is what remains of the loop bench's excess: about 21 core-minutes at 3 ps at tt and ss and 29 at 2 ps at ff, where 4 and 5 ps steps either stop or move the ring's frequency.

The bias bench has no row of its own, so signoff does not run it in CI. Its figures (preset resistance 115, 146 and 88 Ohm, standby power of the bias 8.7, 6.5 and 12.1 uW at tt, ss and ff) come from `signoff sim` runs of the bias bench on transistors before the pump's bias was reworked, and have not been run again.

## Plots

`doc/tuning.png`, `doc/lock_transient.png` and `doc/cold_start.png` are drawn by `doc/plots.py` from `signoff sim` of the range, loop and model benches at tt at commit f61539e.
