Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through it by hand and with short runs of kit devices, and reported only
faults that they could show. The table holds the fifteen faults that remained after
merging, then the cases of a second review of the plan, the faults of a review of the
plan as changed after the first loop, and the findings of a review of the first loop
itself (R1 to R19), of a review of the calibration on the TDC as built (R20 to R32), of a review of the repairs and the loop's cost (R33 to R38), and two faults found at a crossing and on a fixed part, the ring's range with the passives against the devices (R39) and the pump's servo (R40). Each row gives the failing case, its severity, the fix, and the test
or run that covers it, marked as run (with its result) or not yet run. Results name
their run and whether they come from the model, the schematic or transistors. The
figures of R1 to R19 are the ones of the whole signoff run of commit 64e67ce, and those of
R20 to R32 of commit 076dc92, except where a later run is named (.ci/run on a clean clone,
8 cores), as recorded in the datasheet.

Faults of the first review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 24 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 1
     - Near the compliance edges the up source loses headroom, up/down ratio falls to
       0.62 to 0.72 at ss and N = 18, and the offset before trim reaches 76 ps.
     - breaks offset_after_trim
     - Servo that matches up to down at the actual vctrl, a matching range of 0.20 V to
       vdd - 0.20 V for the offset budget.
     - Run: pump bench at tt, ss and ff (transistors). Mismatch is within 0.87%, 0.83% and 1.03% at tt, ss and ff over the
       matching range (own row pump_mismatch). The
       offset bench balances its seeds at 0.20 V, vdd/2 and vdd - 0.20 V. Not yet run:
       model cold start for N = 12 to 18 with its lock vctrl (no sequencer yet).
   * - 2
     - The lock detector samples the fb count on the ref edge that fb sits next to, so
       windows read 31 to 33 and lock never asserts.
     - breaks lock and relock
     - Capture on the falling edge of ref, slip only at a running difference of two.
     - Run: logic bench (`signoff sim` at 6fa8154, Verilator around a behavioural plant).
       With fb within 5 ps of ref for 2000 cycles the lock holds and lol stays clear. Not
       yet run: the model run that holds lock 2 us after cal_done.
   * - 3
     - The stated filter crosses over at 7.56 MHz, the phase margin left out the
       detector's sampling delay, and Icp R does not track over corners.
     - breaks bandwidth_typical
     - Crossover of the full expression, margin with half a reference period of delay,
       no tracking claim.
     - Run: tests/test_loopcalc.py (known answer, schematic-free calculation). The plan's
       filter gives 7.96 MHz and 57.0 degrees with the delay (62.7 degrees without it,
       so the plan's 62.7 leaves the delay out). The fitted model at each corner gives
       the bandwidth and margin rows.
   * - 4
     - A 32-cycle count cannot resolve the narrowest bands, so a target between two bands
       can miss both, and 24 C of standby drift does the same to the kept band.
     - breaks lock at a corner, and relock
     - A band spans its widest step plus 8% of f, 64-cycle counts, one retry on the
       neighbouring band, a band check on wake.
     - Run: range bench (transistors), own row band_span_margin, at least 15.4% (ss at -40 C) over
       the corners and crossings. Run: logic bench at 6fa8154, a wake with the kept band
       drifted by one band and by two, and a pick on which neither the band nor its
       neighbour locks (lol set, new search), all pass. Not yet run: model cold start at
       every corner.
   * - 5
     - The preset reached C1 only through R, and vctrl floated in standby, so the loop
       woke 11% off frequency.
     - costs relock margin
     - Filter port vc1, a buffered vpre of 360 Ohm or less on both plates, a hold divider
       in standby.
     - Run: bias bench (transistors). Preset resistance 115, 146 and 88 Ohm at tt, ss and
       ff, the filter preset from a rail within 8.3, 13.3 and 4.9 ns with the first-cut
       filter, and the held level 0.344 V after 3 us. Run: logic bench at 6fa8154, a wake
       with both plates at a rail locks and calibrates (behavioural plant). Not yet run:
       the standby bench wake from a pulled filter on transistors and the model relock.
   * - 6
     - Pump offset follows gm/Id over temperature while a unit stays 1% of Icp, so a seed
       trimmed cold keeps 10 to 15 ps hot.
     - breaks offset_after_trim in use
     - Tracking after cal_done, one measurement in each order every 4096 cycles, one unit
       at most.
     - Run: logic bench at 6fa8154 (the whole logic around a behavioural plant), 20 ps of
       drift over 200 us. The offset ends 3.470 ps (2.43 units) rising and 3.764 ps (2.63
       units) falling, because one unit every 4096 cycles corrects 0.092 and 0.087 ps/us
       against the 0.1 ps/us drift. Both are listed misses (logic_tracking in the pending
       list). A drift of 0.03 ps/us is held within 0.64 of a unit (R27).
   * - 7
     - The TDC window goes negative at ff and the count wraps, so calibration ends on a
       wrong code without cal_fail.
     - breaks the cal_fail path
     - Td of 110 ps (80 ps or more at ff), saturating counter with ovf, abort on overflow
       or loss of lock.
     - Run: tdc bench at -60 ps (transistors): the short window stays positive (at least
       31.2 ps, own row tdc_beyond_window) and ovf stays 0 (tdc_beyond_ovf). The overflow
       run, sized from the measured stage delay, saturates with ovf set at every corner
       (tdc_overflow). The calibration testbench aborts with cal_fail on overflow and on a
       wrong-sign trim.
   * - 8
     - Four 64-window TDC runs per seed on transistors put the offset bench at 5 hours.
     - breaks the CI limit
     - Balance runs give the true offset per code, each seed's TDC characterised from one
       short transistor run gives its whole counts, four workers.
     - Run: offset bench, 20 seeds at each corner. A seed costs 1.18, 1.28 and 1.37
       core-minutes on average at tt, ss and ff against the 1.5 planned, most of it in the
       balance runs, and the bench is over its share (see finding 16). Listed.
   * - 9
     - The CI budgets were too low for the loop bench and the whole run.
     - misses the CI aim
     - Budgets from counted devices and time points, the largest matching time step.
     - Run: the time per bench, recorded in the datasheet. The whole signoff run of 64e67ce took 69 minutes on 8
       cores and 302 core-minutes, with the loop bench at 59.8 and 65.1 core-minutes at tt
       and ss. Listed as over the
       30-minute aim.
   * - 10
     - The reset pulse spreads with the inverter delay, 110 ps at ff for 150 ps at tt.
     - costs offset margin
     - 165 ps at tt, 120 ps or more at ff.
     - Run: pump bench, own row reset_pulse (transistors). 163.2, 200.7 and 133.7 ps at
       tt, ss and ff, all met.
   * - 11
     - Regular-Vt V-to-I inputs are nearly off at 0.19 V, so Kvco falls to a tenth.
     - breaks phase_margin and lock
     - Low or super-low-Vt V-to-I so that Kvco stays at least half its mid value.
     - Run: range bench, own row kvco_end_ratio (transistors). The least ratio over bands
       is 0.75, 0.75 and 0.72 at tt, ss and ff, and 0.63 at ss and -40 C.
   * - 12
     - The TDC's decoded ring state and its ripple counter can disagree when a window
       closes mid-edge, an error of 8 counts.
     - breaks tdc_error
     - A second count on the opposite phase, chosen by the ring state.
     - Run: tdc bench window-end sweep across one ring period (transistors): no miss at
       any corner (own row tdc_sweep_misses). Logic bench at 6fa8154: with 85 window ends
       caught mid-edge (18 on a count's edge) in the behavioural TDC, the whole logic
       calibrates to 0.501 ps against a bound of 0.995 ps.
   * - 13
     - The dummy-branch amplifier cannot follow vctrl over the matching range with
       regular-Vt or low-Vt complementary pairs.
     - breaks pump matching
     - An input stage whose range covers the matching range at every corner.
     - Run: pump bench (transistors), super-low-Vt complementary pairs. The dummy node
       tracks vctrl within 3.1, 4.7 and 3.1 mV at tt, ss and ff.
   * - 14
     - Band search probes band 0, which reaches 5.0 to 5.3 GHz at ss, beyond the stated
       prescaler limit.
     - breaks band search at ss
     - The prescaler works to the top of band 0 at every corner.
     - Run: divider bench, N = 12 and 18 at the top of band 0 from the ring itself,
       counted in ring edges (transistors). Band 0 reaches 5.728, 5.224 and 6.285 GHz at
       tt, ss and ff, and no ratio is wrong (own row band0_top).
   * - 15
     - NSEL = 7 gives S > P, and CALK = 0 divides by zero.
     - breaks bad-input handling
     - Clamp NSEL to 6, take CALK = 0 as its reset value, set reg_err.
     - Run: tb/cal_tb.sv, CALK = 0 gives the reset value's result. Logic bench at
       6fa8154: NSEL written with 7 in lock is stored as 6 with reg_err set, and the loop
       locks at N = 18 and calibrates; CALK written with 0 reads back 224 with reg_err set;
       every other register with a bad value passes.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 24 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - A
     - Lock is lost in service when the die drifts more than 25 C from its band-search
       temperature, because every row runs at a fixed temperature and supply.
     - breaks lock in use
     - One band must hold lock over the full temperature and supply ranges, checked by a
       model run that ramps both while locked.
     - Run: range bench at the corners and crossings (transistors). One band moves at
       most 2.70% over temperature and keeps at least 6.37% of room on each side of vpre
       (see R19). Not yet run: the model's ramp of temperature and supply. Listed.
   * - B
     - No bench ran the prescaler at the frequencies band search uses, so a cold-start
       lock-up passed every row.
     - breaks cold start
     - The divider bench runs N = 12 and 18 at the top of band 0 and counts any miscount
       in wrong_ratios.
     - Run: divider bench, as in fault 14.
   * - C
     - Kvco of 2.0 GHz/V gives 13 to 15% tuning per band where 18% is needed, and the
       overlap row still passes.
     - breaks lock after drift
     - Kvco of at least 2.75 GHz/V at 4 GHz, Icp or R rescaled, a row that fails when a
       band's tuning is below its widest step plus 8%.
     - Run: range bench, own rows kvco_4ghz and band_span_margin (transistors). Kvco at
       4 GHz is 4.775, 4.86 and 4.506 GHz/V at tt, ss and ff, and the filter is rescaled
       from the measured gain.
   * - D
     - The offset bench balanced every seed at one vctrl, while lock can sit anywhere in
       the matching range.
     - breaks offset_after_trim
     - Spread the seeds over both ends and the middle of the matching range, and report
       the worst.
     - Run: offset bench, 20 seeds at each corner spread over 0.20 V, vdd/2 and
       vdd - 0.20 V (transistors with the logic). The worst after trim is -1.97, -2.64 and -1.54 ps at tt, ss and ff, from -16.3, -24.2 and +12.7 ps
       before trim.
   * - E
     - An NSEL write in standby or in lock leaves the loop unlocked, with no new search.
     - breaks relock
     - Any NSEL change, and a wake count off by more than one band, starts a full band
       search and calibration.
     - Not yet run: the sequencer and register block are not built. The rule is part of
       their description in the datasheet, and the case is listed.

Findings of the review of the changed plan
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 24 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 16
     - The offset bench's share cannot hold: three balance runs a seed cost about 1.05
       core-minutes, and a 64-window transistor TDC run 5 to 6.7 core-minutes.
     - breaks the CI limit
     - Offset 70 core-minutes for three corners, a seed's balance runs in one ngspice
       process, a seed's TDC from one short transistor run held against full runs in the
       tdc bench.
     - Run: whole signoff run of 64e67ce, offset bench: 27.6, 29.1 and 31.8
       core-minutes at tt, ss and ff, 88.5 for the three corners against 70, with 20 seeds
       a corner. Each balance's operating point now starts from nodesets and solves in
       about ten iterations, and a one-cycle balance costs about 15 core-seconds at tt,
       most of it the transient. Listed.
   * - 17
     - The other shares cannot all hold either, and their floors add to about 295
       core-minutes.
     - breaks the CI limit on a 2-core machine
     - The budget table rebuilt, faults aimed at short benches, own flip-flops in the
       detector and counter.
     - Run: whole signoff run of 64e67ce: 302 core-minutes against 240, of which the
       loop bench took 59.8 and 65.1 at tt and ss (its ff run stopped early), the offset
       bench 88.5, the tdc bench 21.3, the range bench 12.7 with its crossings and the
       model bench 8.1. The kit flip-flops are gone from the detector and the counter.
       Listed.
   * - 18
     - A movement of 10% over temperature loses lock at ss, where half the widest step
       and one count leave about 3% for drift.
     - breaks lock in service
     - One band chosen at any temperature keeps the target inside the matching range at
       both ends of the temperature range.
     - Run: whole signoff run of 64e67ce, range bench (transistors). The movement is at most
       2.74% and the room on the tighter side at least 6.34%, both at ss and -40 C, and
       range_low_hot and range_high_cold are met at the crossings (see R19). Not yet run:
       the model's temperature ramp.
   * - 19
     - A compensating share thins Kvco, and a share large enough for 10% breaks band
       overlap at ss.
     - breaks band_overlap
     - Compensation, band step and Kvco designed together.
     - Run: whole signoff run of 64e67ce, range bench (transistors). The least band overlap
       is 85.1%, 79.7% and 90.3% at tt, ss and ff (76.9% at ss and -40 C), and Kvco at 4 GHz
       stays 4.5 to 5.0 GHz/V, because the compensating share sits in the V-to-I path.
   * - 20
     - The ring's 1.2 mW breaks the jitter budget, about 2.2 ps against 1.5 ps.
     - costs jitter margin
     - A ring budget of about 4 mW.
     - Run: whole signoff run of 64e67ce, range bench (transistors). The ring draws 3.93,
       3.10 and 5.44 mW near 4 GHz at tt, ss and ff. Not yet run: the jitter bench is not
       written.

Findings of the review of the first loop
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 24 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - The TDC's keepers resolve a stage caught mid-transition at each window end, so 64
       windows give 64 equal whole counts and any offset within half a stage reads as
       zero.
     - blocks offset_after_trim and tdc_error
     - Each half of a ring stage has its own rail switches, with its keeper on the gated
       rails, so the ring holds its phase between windows.
     - Run: whole signoff run of 64e67ce, tdc bench, seed 1 (transistors). 64 windows in
       each order at the offset where a whole-count TDC errs most (a half-step offset near
       -30 ps, where whole counts would err by +6.0, -5.4 and +4.8 ps) read -0.142, -0.182
       and -0.266 ps off at tt, ss and ff, against 1 ps (row tdc_error met). The reading's
       bound over the full 4 ns period is 0.823, 0.827 and 0.448 ps (own row
       tdc_period_change, 1 ps). Full 4 ns runs at ss and at ff and -40 C outside CI during
       design gave -0.014 and +0.016 ps.
   * - R2
     - The offset bench gave the logic a continuous straight-line TDC fit, about 30 times
       finer than the transistors.
     - blocks offset_after_trim and cal_steps
     - Each seed's TDC characterised from one short transistor run of that seed, giving
       whole counts a window with the held part-stage and overflow, and held against full
       64-window transistor runs in the tdc bench.
     - Run: whole signoff run of 64e67ce. The tdc bench holds seed 1's characterisation
       against its full 64-window transistor runs within +0.245, +0.168 and +0.472 ps at tt,
       ss and ff (own row tdc_fit_error, 1 ps), at an offset that was not one of its
       samples. The offset bench gives the logic each seed's whole counts with overflow from
       that seed's characterisation, 20 seeds a corner.
   * - R3
     - One-fin trim units spread 0.5 to 0.85 of a unit over seeds, and both signs stay
       enabled, so tdummy carries their difference.
     - degrades offset_after_trim over seeds
     - Stacked trim units of four or more fins at a lower current density, the unused
       sign switched off.
     - Run: whole signoff run of 64e67ce, offset bench, 20 seeds a corner (pump operating
       points on transistors). The worst unit step is +28.0%, +20.8% and +35.5% of a unit at
       tt, ss and ff, and the tdummy excursion at code 31 is -12.4, -13.7 and -11.8 mV, both
       printed without a row because the plan states no bound. The mean unit of either sign
       is within -6.5%, -11.6% and 9.6% of 1% of Icp (own row trim_unit, pump bench), and the
       planted fault trim_idle_path_phase fails that row.
   * - R4
     - The Icp mirror chain runs in weak inversion, a spread of ln(Icp) near 0.33.
     - degrades bandwidth over parts
     - Icp from a regulated half-supply over a resistor, sourced straight into the pump's
       diode.
     - Run: whole signoff run of 64e67ce, offset bench. The spread of Icp over 20 seeds is
       2.23%, 2.59% and 2.45% of the mean at tt, ss and ff (own row icp_spread, 5%), all
       met, after the sink's headroom at the matching edge and the amplifier's regulation
       at ss were fixed.
   * - R5
     - rtl/cal.sv drops a start during FIT or tracking, ends tracking for good on a loss
       of lock, and keeps cal_range from step one.
     - blocks the logic bench
     - A latched pending start, TRACK only while locked, DONE with the code kept on a loss
       of lock, cal_range from the final step.
     - Run: tb/cal_tb.sv in Icarus (logic with a plant model), a named case for each
       repair, all passing.
   * - R6
     - The calibration testbench passes with SETTLE = 1, has one unit size and a TDC that
       keeps the part-stage.
     - blocks the logic bench
     - A plant with the loop's phase response, a unit per branch and the holding TDC with
       its dead time.
     - Run: the deliberate test bug tests/faults/cal_settle.patch, applied to a copy,
       fails five named cases. The plant's units are 1.50 and 1.43 ps (up, down), the
       medians of the 20-seed offset bench at tt in the whole signoff run of 9a2fcd8.
   * - R7
     - The spur used the tt Kvco and the plan's reset pulse at every corner.
     - honesty
     - Kvco and the reset pulse measured in the offset bench's own run at its corner.
     - Run: whole signoff run of 64e67ce, offset bench. Kvco at the lock point of the band
       nearest 4 GHz is 4.905, 4.981 and 4.674 GHz/V, and the reset pulse 163.2, 200.8 and
       133.7 ps at tt, ss and ff, each measured in the bench's own run at its corner
       (transistors). The spur is -95.0, -91.2 and -91.9 dBc.
   * - R8
     - model_agreement measures the ten-cycle run's start, not the model.
     - blocks model_agreement
     - Trim the free-running ring to 1e-4, start the model from the same state.
     - Run: whole signoff run of 5769ed6, loop bench (transistors against the model). The
       model now starts from the ten-cycle run's own state (R24), and model_agreement reads
       8.0% at tt, 7.3% at ss and 3.9% at ff.
   * - R9
     - The ff settling run fails its operating point.
     - blocks lock
     - Start from uic with .ic on the detector's known states.
     - Run: whole signoff run of 5769ed6, loop bench at ff (transistors). The stop was the
       trapezoidal rule's point-to-point ringing (fb's step changed sign at 92% of the points
       before it), not the bias. The core runs integrate with gear, and a run that stops on
       its time step at 3 ps runs again at 2 ps with its own open-loop trim. Lock reads 1 at
       tt, ss and ff, the ff ten-cycle run at 2 ps (21,874 points).
   * - R10
     - The model cannot cold start or relock.
     - blocks relock and cold start
     - All 16 bands fitted, an enable, an XSPICE divider with reset and N.
     - Run: model bench at tt (`signoff sim` on the work of c5a5d91, model with the logic
       through d_cosim). All 16 bands are fitted from four points each (+0.35% at a point
       outside the fit), the divider runs in the cosim top with reset and N, and cold
       starts at N = 12 to 18 end calibration at 3.928 to 4.216 us in two steps. The relock
       from 2 us of standby took 0.668 us after the detector's reset repair (run by hand).
       relock stays listed until a whole signoff run prints it at every corner.
   * - R11
     - The divider bench counts at the tap output.
     - blocks divider_ratios at the top of band 0
     - Count ring edges per fb period, an own row on the top of band 0.
     - Run: whole signoff run of 64e67ce, divider bench (transistors). Ring edges are
       counted in each fb period, no ratio is wrong at any corner, and band 0 runs at 5.729,
       5.223 and 6.287 GHz at tt, ss and ff where the divider is clocked at its top (own row
       band0_top, at least 4.5 GHz).
   * - R12
     - Figures that close review faults have no row.
     - the fixes are unverified
     - An own row or a pending line for each.
     - Run: whole signoff run of 64e67ce. Own rows tdc_sweep_misses (0 at every corner),
       tdc_overflow (saturated with ovf at every corner, the run sized from the measured
       stage delay), tdc_beyond_ovf (0), tdc_period_change (at most 0.827 ps), tdc_fit_error
       (at most 0.472 ps), band0_top and misordered_bands (0) are all met.
   * - R13
     - The phase buffer's 2-fin input stack takes the spacing budget.
     - blocks phase_spacing
     - 6 to 8-fin inputs and the enable out of the series stack.
     - Not yet run: the phase buffer is unchanged and the spacing bench is not written.
   * - R14
     - The lane sampler has no latch, and the tap dummies are fixed capacitors.
     - degrades spacing and power
     - A full StrongARM sampler and transistor dummies.
     - Not yet run: the sampler and the dummies are unchanged.
   * - R15
     - Comments in cells/bias.sp and cells/tdc.sp no longer match the devices.
     - records
     - Restate them.
     - Done: the bias's vpre replica comment states one eighth of the ring's new input
       (104 fins, 826 Ohm), and the TDC header states the measured stage and stop delays
       and K.
   * - R16
     - The pending list and documents stated figures that no run printed.
     - records
     - A row leaves the pending list only after a whole signoff run of that commit
       printed it met, and each figure names its run.
     - Run: the pending list of this commit holds only rows that the whole signoff run of
       64e67ce printed unmet, and the datasheet and README name that run for each figure.
   * - R17
     - Measurements without a known-answer test.
     - records
     - Known-answer tests.
     - Run: tests/test_model.py holds known answers for the Icp arithmetic (mean of both
       orders, Kvco at the lock point, crossover in proportion to Icp) and the spur
       (-87.48 dBc at 3 ps, +6.02 dB for twice the Kvco). tests/test_loop.py holds known
       answers for the reference placement (both signs of the offset), model_error_pct,
       power_mw (window, sign, garbled input) and count_error (both orders, empty), and a
       drift-only input to the correction test, which reads False. A straight drift with the
       plate moved 1 uV the right way still reads as a correction, a listed miss (xfail).
   * - R18
     - CI took 558 core-minutes.
     - breaks the CI limit
     - Own flip-flops in the detector and counter, balance runs in one process, a seed's
       TDC from short runs, the core's abstol where it helps.
     - Run: whole signoff run of 64e67ce (see the datasheet's bench time). The detector and
       the counter have own flip-flops, a seed's balances run in one ngspice process, and
       each seed's TDC comes from one short transistor run. The tdc bench took 21.3
       core-minutes and the offset bench 88.5 for the three corners, against 25 and 70,
       and the whole run 302 core-minutes against 240. The core's abstol of 1 nA is in
       the pump decks, and was tried in the TDC decks without a gain. Listed.
   * - R19
     - The ring ran more than half as fast again at 125 C as at -40 C, and the corners
       hid it.
     - blocks range at the crossings and lock in service
     - A Vgs/R share at the V-to-I input's current density in place of the bias's
       beta-multiplier share, sized so that the reference at vpre falls about 5% from -40
       to 125 C, with the band bank rescaled and the filter rescaled from the measured
       Kvco.
     - Run: whole signoff run of 64e67ce, range bench (transistors). A band's frequency at
       vpre moves at most 2.74% (ss at -40 C; 2.05%, 2.56% and 2.00% at tt, ss and ff) over
       -40 C, 125 C and the corner's own temperature (own row ring_movement, 5%), and the
       room left on each side of vpre after the movement, half the widest step and one count
       in 64 is at least 6.34% (below vpre at ss and -40 C) (own rows room_below_vpre and
       room_above_vpre). At the crossings, range_low_hot is 2.783 and 2.662 GHz at ff, 125 C
       and both supply ends, and range_high_cold 5.070 GHz at ss and -40 C. Kvco at 4 GHz is
       4.775, 4.86 and 4.506 GHz/V at tt, ss and ff, and the filter was rescaled to 1.57
       kOhm, 51.0 pF and 3.19 pF from it. Not yet run: the model's temperature ramp.

Findings of the review of the calibration
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 24 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R20
     - The main drivers form one loop of eight inverters and the keepers lose, so the
       state with the even nodes high and the odd nodes low solves as an operating point
       and small kicks decay back to it.
     - blocks lock in service
     - A detector restarts the ring: every node pulls one of two shared nodes (even, odd)
       high while it is low, so a set whose four nodes are all high lets its node fall, and a
       NAND and a pulse stretcher then bypass the starving devices of the keepers of p0 and p4,
       which pull the ring into its stop state, from which it starts as after a disable.
       Every node and keeper carries the same devices.
     - Run: whole signoff run of 076dc92, range bench (transistors). From either latched state
       (nodes held by .ic) in band 0 at vdd - 0.20 V and band 15 at 0.20 V, every node swings
       fully within 0.792, 0.870 and 0.559 ns at tt, ss and ff, 0.586 and 0.620 ns at ff,
       125 C and 0.665 and 0.735 V, and 0.984 ns at ss and -40 C (own rows ring_restart,
       ring_restart_hot and ring_restart_cold, 2 ns). The same deck on the ring before the
       detector read 2.5 ns, the run's length, in both bands (signoff sim at tt). Every range
       row stays met, and Kvco at 4 GHz moved by under 0.7%.
   * - R21
     - The TDC's two orders run through different two-fin crossbar gates, so about 0.9 ps
       sigma of path mismatch stays after the swap (seed 16 reads +1.56 ps at zero offset
       at tt), and tdc_error was judged on seed 1 only.
     - blocks tdc_error, degrades offset_after_trim
     - One crossbar and merge subcircuit with 16-fin gates, the TDC decks driven as the divider
       drives fb, the comment corrected; the tdc bench finds the worst crossbar seed of 1 to
       20 from a short run of that subcircuit and holds the 64-window check on it as well as
       seed 1, the offset bench prints the worst zero-offset reading over its seeds (own row
       tdc_zero), and the hold is judged again on its own part over every stage (own rows
       tdc_hold and tdc_hold_hot).
     - Run: whole signoff run of 076dc92 (transistors). The crossbar's worst zero-offset
       reading over seeds 1 to 20 is 0.250, 0.356 and 0.191 ps at tt, ss and ff (sigma 0.115,
       0.168 and 0.082 ps; own row tdc_crossbar, 1 ps), against 1.20 ps at tt with the former
       gates. tdc_error over seed 1 and the worst crossbar seed (17) is -0.128, +0.135 and
       -0.378 ps. The offset bench's worst zero-offset reading over its 20 seeds is 0.36, 0.34
       and 0.19 ps (own row tdc_zero, 1 ps). The hold's own part, over twelve windows ending on
       every stage, reads 0.809, 0.577 and 0.254 ps and 1.250 ps at ff and 125 C against 0.5
       ps (own rows tdc_hold and tdc_hold_hot), after three recorded attempts, and is listed.
   * - R22
     - Only the selected sign's steering pair toggles, so code 0 balances differently on
       the two signs (-1.06 to +0.96 ps over seeds at tt), and the logic and the bench
       balanced code 0 on different signs.
     - degrades offset_after_trim
     - Both signs' steering pairs toggle on every pulse, and the trim dummy has one servo
       configuration for both signs (a standing source and one bulk sink). rtl/cal.sv holds
       tsign low at code 0 in every path, and the offset bench and the calibration plant
       balance code 0 on that sign; the bench prints the worst sign step over its seeds (own
       row trim_sign_step, 0.2 ps).
     - Run: whole signoff run of 076dc92, offset bench (transistors). The code-0 sign step over
       20 seeds is at most +0.03, +0.09 and -0.03 ps at tt, ss and ff, against 0.2 ps; on the
       former pump the same row read -1.39 ps at tt (signoff sim). The calibration testbench's
       plant has a sign step, a crossbar error and a size for every unit, each with named
       cases; two cases with a -1.0 ps step are listed misses.
   * - R23
     - The ten-cycle deck gives the Icp regulation's gate relative to the supply, so Icp
       sits near 181 uA for most of the run against 112 uA from a real power-up.
     - blocks model_agreement
     - Start the core with the regulation settled (bias and pump at full supply for 40 ns
       or more before loop_en, or every bias node absolute from a settled start).
     - Run: whole signoff run of 5769ed6, loop bench (transistors). A short run from uic with
       the ring off gives every node, the bias, pump and detector take their own operating
       point, and the core runs start from the operating point with all 1,221 nodes held, so
       no internal node kicks the regulation. Icp at the ten-cycle run's first reference edge
       and end: 112.65 and 112.76 uA at tt against 112.64 uA in the pump bench, 89.04 and
       89.09 against 89.03 uA at ss, 148.26 and 148.83 against 148.29 uA at ff. The bench fails when either is more than
       1% off (tests/test_tencycle.py holds the check at 181.6 uA and at -1.1%).
   * - R24
     - The model and the ten-cycle transistor run still start differently (R8): the model
       after 60 lead cycles in exact lock, the ring trimmed only to 0.2%, and a missing
       final phase taken as 0.
     - blocks model_agreement
     - One open-loop run anchors the model's tuning curve, the model starts from the
       transistor run's vctrl, vc1, Icp and first phase error, and a missing baseline fails.
     - Run: whole signoff run of 5769ed6, loop bench. The model starts at the ten-cycle run's
       first reference edge from its vctrl, vc1, Icp and first phase error, with its tuning
       curve shifted through the open-loop run (-0.138%, -0.170% and +0.018% off before the
       shift at tt, ss and ff) and no lead cycles. model_agreement reads 8.0%, 7.3% and 3.9%.
       tests/test_compare.py: the model against itself reads 0%, against a copy with Icp
       times 1.6 it reads 25.1% (held to 27 +- 2%), and a missing or garbled baseline fails.
   * - R25
     - The model's static offset depends on its time step (fb passes a 1 ps bridge, ref
       none), and its trim is fixed for a run.
     - blocks calibration in the model's cold start
     - Identical bridges on ref and fb, a fitted offset as a charge a cycle, a unit per
       branch, and the trim driven live by the logic.
     - Run: tests/test_modeldeck.py holds the model within 0.01 ps of zero phase error with
       the offset charge at 0, at 50 and 5 ps maximum steps (ref and fb through identical
       40 ps bridges). The trim reaches the pump live from the logic, and the model bench's
       cold starts at tt end in two steps (model with the logic).
   * - R26
     - cal_steps cannot exceed 2 and the spur follows the static residual by formula, so
       neither row can fail.
     - the rows judge nothing
     - A seed that ends in cal_fail or cal_range, or more than half its unit from zero, counts
       as 3 steps, and the bench prints the failed seeds (own row cal_failed_seeds). The spur
       comes from the 250 MHz component of vctrl in each seed's final one-cycle balance, its
       net charge interpolated to zero, times the bench's own Kvco, with the static formula
       printed beside it.
     - Run: tests/test_offset.py (known answers: a synthetic ripple, a ramp added, twice the
       amplitude, a 2 mV ripple that misses -35 dBc, failed and range seeds, seeds just inside
       and outside half a unit). Whole signoff run of 076dc92: cal_steps 3, 2 and 3 at tt, ss
       and ff, with 6, 0 and 2 seeds ending 0.50 to 0.70 of their units from zero, so
       cal_steps and cal_failed_seeds are listed. A third attempt, a zero measurement of
       the TDC that the logic subtracts, left 2 and 3 such seeds at tt and ff (`signoff sim`
       of the offset bench), raised the TDC's own errors past tdc_period_change, and was
       undone (see the failure notes). The spur from vctrl's ripple is -76.2,
       -75.3 and -76.2 dBc, and the static formula beside it -96.9, -100.3 and -97.8 dBc.
   * - R27
     - The tracking cases can never pass at 0.1 ps/us and hide a reversed tracker.
     - blocks logic_bench
     - A tracking case at 0.03 ps/us within one unit, listed misses that fail when they
       grow 10% past their figure, the slew stated in the datasheet.
     - Run: logic bench (`signoff sim` at 6fa8154, Verilator around a behavioural plant).
       At 0.03 ps/us the offset is held within 0.911 ps rising and 0.965 ps falling (0.64 of
       a unit). The 0.1 ps/us cases of finding 6 end at 3.470 and 3.764 ps and stay listed
       misses, each failing the bench if it grows more than 10%. The slew, 0.092 ps/us up
       and 0.087 ps/us down, is in the datasheet. With the tracker reversed in a copy
       (tests/faults/reversed_tracker.patch) the rising case reads 21.5 ps and fails its
       named case in pytest.
   * - R28
     - rtl/cal.sv loses the trim when standby is entered during a calibration, has no path
       for a forced TRIM, and keeps cal_range after an abort.
     - blocks standby and the register block
     - Pause on standby or a forced trim, a mux outside cal with read-back, a d_cosim
       wrapper, fb as a second clock in the constraints.
     - Run: logic bench at 6fa8154. Standby during step one, its division, the settling,
       step two, a tracking run, the band search and the wait before step one, a forced
       trim and its release, a forced trim during step two, and an abort after a range step
       that clears cal_range all pass. Not yet run: the d_cosim wrapper and the flow's
       constraints, which belong to the model's logic and the logic's flow.
   * - R29
     - An XSPICE divider needs every ring edge as an event, about 15 ms of CPU a reference
       cycle, so a long temperature ramp costs about 19 core-minutes a corner.
     - budget
     - A ramp of 50 us or less, the tracker's slew shown in the logic bench, the band's
       tuning fitted at -40 and 125 C in the model bench's own run.
     - Run: model bench at tt (`signoff sim` on the work of c5a5d91, model with the logic).
       The cold starts cost 19 to 24 ms a reference cycle and 20 to 29 core-seconds each,
       the drift ramp over -40 to 125 C and 0.665 to 0.735 V runs 10 us in 91 core-seconds
       and holds lock with vctrl 89.7 mV inside the matching range (own rows drift_lock and
       drift_margin at tt), and every model run prints its core-seconds.
   * - R30
     - Records that no run showed: the standby power reason, cold start said to be
       listed, the CI time reason, the README's TDC rows, the model agreement reason, an
       eased hold row, and movement measured at vpre(T).
     - records
     - The reasons of standby_power, model_agreement and ci_time restated, cold_start listed,
       the README's TDC statement corrected, the hold row restored at 0.5 ps on its own part
       over every stage, and the movement rows measured at the run temperature's vpre held
       fixed over temperature.
     - Done: the pending reasons, the README and the datasheet are restated from the whole
       signoff run of 076dc92. Run: the movement at a fixed vctrl is 2.14%, 2.38% and 2.36%
       at tt, ss and ff and 1.36% to 2.25% at the crossings, against 5% (range bench,
       transistors).
   * - R31
     - The whole run used 302 core-minutes against 240, and the loop bench 150 of them
       against 45.
     - breaks the CI limit
     - One open-loop run of about 7 ns, the ten-cycle run's largest step held against a 1 ps
       run, a shorter settling run, each seed's first balance at one cycle.
     - Run: whole signoff run of 5769ed6. The loop bench took 38.2, 33.1 and 59.7 core-minutes at
       tt, ss and ff against 45 for three corners, so the row stays listed under ci_time. The
       settling run starts 5 mV and -324 ps off lock at tt (on the model loop's fast path)
       and stops when its last 20 cycles span 5 ps (624, 421 and 1,117 s of CPU against
       1,715, 1,965 and 1,271 s). One open-loop run of 4 ns of ring took 126 s at tt
       against 350 s for one of 13.4 ns. The 5 ps step stops the core runs, so they keep
       3 ps (2 ps at ff). The held start cut the ten-cycle run to 14,661 points. The whole
       run took 342 core-minutes.
   * - R32
     - The ring's frequency follows the supply at about 0.55 of Kvco, so 1 mV of supply
       tone at 50 MHz gives a -31.6 dBc spur.
     - degrades jitter and spurs in service
     - State the accepted supply noise and report the supply sensitivity at every corner.
     - Not yet run: the jitter bench is not written.

Findings of the review of the repairs and the loop's cost
---------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 24 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R33
     - After standby the pump's servos start from parked rails, and tdummy sits 250 mV
       above vctrl 200 ns after wake, so the trim switches' common nodes swing into vctrl
       at the loop's release.
     - risks relock
     - Keep the servos' levels through standby, or bring the standing source up behind tg,
       and release the loop only after they settle.
     - Run: wake bench (`signoff sim`, bias and pump from standby, transistors, no rows),
       code 12 up, released 0.33 us after wake. A catch path from tdummy into the trim
       servo's Ctg, off in operation, leaves tdummy 0.09, -0.19, 0.09 and 0.38 mV from
       vctrl at tt, ss, ff and ss -40 C (127.3 mV at ss -40 C before), settled in 65 to
       188 ns. The up/down dummy, whose servo was not changed, is within 3.6 mV. Pump and
       offset rows unchanged at tt (see the failure notes). Not yet run: the row of the
       standby bench.
   * - R34
     - The ten-cycle run called itself transistors while a 15.06 uA source stood for 648
       devices of the TDC.
     - untrue record
     - Keep the whole TDC in the core runs and drop the stand-in.
     - Run: loop bench (`signoff sim` at 85c6e72, transistors). The log lists every block
       of the core with its device count, and the bench refuses a core with a source under
       a block. The phase errors agree with the stand-in's within 0.2 ps and power_mw is
       4.393, 3.504 and 6.116 mW as before. The bench took 24.1, 19.5 and 39.4
       core-minutes at tt, ss and ff against 18.7 and 14.8 at tt and ss with the stand-in,
       measured alike (see the failure notes).
   * - R35
     - cal_steps and cal_failed_seeds cannot be met by this TDC as they are defined.
     - analysis
     - None within the specification at these units. Both rows stay listed.
     - Done: the analysis and every seed's figures of the offset bench at tt, ss and ff in
       the whole signoff run of 61bffb4 are in the failure notes. Six of 20 seeds at tt
       (2, 4, 6, 7, 9 and 17), one at ss (18) and two at ff (10 and 19) end 0.50 to 0.77
       of their own units from zero, though every calibration ends in one or two steps.
   * - R36
     - The TDC's hold over the off-time could be avoided by reading the ring state at both
       ends of each window.
     - closes tdc_hold
     - Decode the ring state at both ends of each window in the logic.
     - Run: tdc bench (`signoff sim` at 480e155 and 916cc60, transistors) with the logic's
       reading at both ends. No hold window had a stage step between the two reads at any
       corner, so hold_ps stays 0.809, 0.577 and 0.254 ps at tt, ss and ff and hold_hot_ps
       1.250 ps at ff and 125 C. The held nodes move 0 to 11 mV, below the Schmitt
       triggers' thresholds, so the part-stage that the off-time moves is not visible to a
       whole-stage reading. Both rows stay listed.
   * - R37
     - The hold divider keeps vctrl at vdd/2, up to 24 mV from vpre.
     - risks wake
     - The preset drives both plates to vpre on wake.
     - Not yet run: the standby bench is not written. On every wake the sequencer holds
       the preset from 8 cycles before the ring starts until the loop's release, and a wake
       with both plates at a rail locks in the logic bench at 6fa8154 (behavioural plant).
   * - R38
     - The loop bench stopped at N = 12 with nine ring edges in its open-loop run.
     - loop shown at 4 GHz only
     - Size the open-loop and ten-cycle runs from the periods, and take N from the command
       line.
     - Run: `make loop-ends` at 85c6e72 (loop bench at tt, transistors). N = 12 locks in
       band 11 at 0.3457 V and N = 18 in band 1 at 0.3676 V, each with count_error 0,
       settled by cycle 21, model_error_pct 6.6 and 8.3, and 24.0 and 24.3 core-minutes.
   * - R39
     - The range missed with the passives against the devices: 3.266 GHz (ss, 0.8),
       4.226 GHz (ff, 1.2).
     - misses range
     - Bank units 8 to 64 fF, starving copy 9:8.
     - Run: range bench at f61539e (transistors), 2.792 and 4.703 GHz.
   * - R40
     - The up/down servo's offsets held the dummy 73.5 mV above vctrl, leaving -26.16 ps
       after trim.
     - breaks offset_after_trim
     - Four-high 16-fin mirror stacks, 2 pF Cservo.
     - Run: offset bench at ss, 81d8a1e, -0.67 ps (transistors with the logic).
