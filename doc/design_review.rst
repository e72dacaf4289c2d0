Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through it by hand and with short runs of kit devices, and reported only
faults that they could show. The table holds the fifteen faults that remained after
merging, then the cases of a second review of the plan. Each row gives the failing case,
its severity, the fix, and the test or run that covers it, marked as run (with its
result) or not yet run. Results name their run and whether they come from the model, the
schematic or transistors. The benches' figures at the three corners are the ones of the
signoff run of commit ad5cf4c recorded in the datasheet.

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
     - Run: pump bench at tt, ss and ff (transistors). Mismatch is within 1.22%, 1.51%
       and 0.95% over the matching range, and within 2.5% at the compliance edges. The
       offset bench balances its seeds at 0.20 V, vdd/2 and vdd - 0.20 V. Not yet run:
       model cold start for N = 12 to 18 with its lock vctrl (no sequencer yet).
   * - 2
     - The lock detector samples the fb count on the ref edge that fb sits next to, so
       windows read 31 to 33 and lock never asserts.
     - breaks lock and relock
     - Capture on the falling edge of ref, slip only at a running difference of two.
     - Not yet run: the lock detector and its logic bench case are not built.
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
     - Run: range bench (transistors), own row band_span_margin. Not yet run: model cold
       start at every corner and the wake case of the logic bench (sequencer not built).
   * - 5
     - The preset reached C1 only through R, and vctrl floated in standby, so the loop
       woke 11% off frequency.
     - costs relock margin
     - Filter port vc1, a buffered vpre of 360 Ohm or less on both plates, a hold divider
       in standby.
     - Run: bias bench (transistors). Preset resistance 115, 146 and 88 Ohm at tt, ss and
       ff, the filter preset from a rail within 8.3, 13.3 and 4.9 ns with the first-cut
       filter, and the held level 0.344 V after 3 us. Not yet run: the standby bench wake
       from a pulled filter and the model relock.
   * - 6
     - Pump offset follows gm/Id over temperature while a unit stays 1% of Icp, so a seed
       trimmed cold keeps 10 to 15 ps hot.
     - breaks offset_after_trim in use
     - Tracking after cal_done, one measurement in each order every 4096 cycles, one unit
       at most.
     - Run: tb/cal_tb.sv (logic with a plant model), 20 ps of drift over 200 us. The worst
       residual is 1.80 ps, 1.09 units, which passes the bench's bound of one unit plus
       the TDC's error but not one unit taken strictly. Listed in the pending list.
   * - 7
     - The TDC window goes negative at ff and the count wraps, so calibration ends on a
       wrong code without cal_fail.
     - breaks the cal_fail path
     - Td of 110 ps (80 ps or more at ff), saturating counter with ovf, abort on overflow
       or loss of lock.
     - Run: tdc bench at -60 ps (transistors): the short window stays positive and ovf
       stays 0. The overflow run saturates with ovf set at tt and ff, but its 8 windows of
       about 2 ns do not reach full scale at ss. The logic bench aborts with cal_fail on
       overflow and on a wrong-sign trim.
   * - 8
     - Four 64-window TDC runs per seed on transistors put the offset bench at 5 hours.
     - breaks the CI limit
     - Balance runs give the true offset per code, a linear TDC fit from short runs gives
       the counts, four workers.
     - Run: offset bench at tt, three seeds. A seed costs about 7 core-minutes, not the
       planned 1.5, because the TDC characterisation takes 85% of it. Listed.
   * - 9
     - The CI budgets were too low for the loop bench and the whole run.
     - misses the CI aim
     - Budgets from counted devices and time points, the largest matching time step.
     - Run: the CI log's time per bench, recorded in the datasheet. The whole signoff run
       took 48 minutes on 8 cores, with the loop bench at 46 minutes a corner, the tdc
       bench at 26 to 30 and the offset bench at 17 to 20 for three seeds. Listed as over
       the 30-minute aim.
   * - 10
     - The reset pulse spreads with the inverter delay, 110 ps at ff for 150 ps at tt.
     - costs offset margin
     - 165 ps at tt, 120 ps or more at ff.
     - Run: pump bench, own row reset_pulse (transistors). 166.8 ps at tt, 121.3 ps at ff,
       233.3 ps at ss against the plan's 230 ps ceiling. Listed.
   * - 11
     - Regular-Vt V-to-I inputs are nearly off at 0.19 V, so Kvco falls to a tenth.
     - breaks phase_margin and lock
     - Low or super-low-Vt V-to-I so that Kvco stays at least half its mid value.
     - Run: range bench, own row kvco_end_ratio (transistors). The least ratio over bands
       is 0.72, 0.80 and 0.68 at tt, ss and ff.
   * - 12
     - The TDC's decoded ring state and its ripple counter can disagree when a window
       closes mid-edge, an error of 8 counts.
     - breaks tdc_error
     - A second count on the opposite phase, chosen by the ring state.
     - Run: tdc bench window-end sweep across one ring period at tt (transistors): no
       miss. The tdc_error row itself is unmet for another cause (see doc/failures.md).
   * - 13
     - The dummy-branch amplifier cannot follow vctrl over the matching range with
       regular-Vt or low-Vt complementary pairs.
     - breaks pump matching
     - An input stage whose range covers the matching range at every corner.
     - Run: pump bench (transistors), super-low-Vt complementary pairs. The dummy node
       tracks vctrl within 3.0, 4.1 and 3.3 mV at tt, ss and ff.
   * - 14
     - Band search probes band 0, which reaches 5.0 to 5.3 GHz at ss, beyond the stated
       prescaler limit.
     - breaks band search at ss
     - The prescaler works to the top of band 0 at every corner.
     - Run: divider bench, N = 12 and 18 at the top of band 0 from the ring itself
       (transistors). Band 0 reaches 7.37, 7.57 and 5.75 GHz at tt, ss and ff, and no
       ratio is wrong.
   * - 15
     - NSEL = 7 gives S > P, and CALK = 0 divides by zero.
     - breaks bad-input handling
     - Clamp NSEL to 6, take CALK = 0 as its reset value, set reg_err.
     - Run: tb/cal_tb.sv, CALK = 0 gives the reset value's result. Not yet run: the
       register block and the NSEL clamp are not built.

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
     - Not yet run. The measured tuning of one band (span margin 17%, 3.5% and 30% at
       tt, ss and ff above the widest step plus 8%) is wider than the plan's, but the
       ramp run is not built. Listed.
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
       4 GHz is 4.44, 3.22 and 5.26 GHz/V at tt, ss and ff, and the filter is rescaled
       from the measured gain.
   * - D
     - The offset bench balanced every seed at one vctrl, while lock can sit anywhere in
       the matching range.
     - breaks offset_after_trim
     - Spread the seeds over both ends and the middle of the matching range, and report
       the worst.
     - Run: offset bench at tt, seeds at 0.20 V, vdd/2 and vdd - 0.20 V (transistors
       with the logic). The offset rows stay listed until 20 seeds run at every corner.
   * - E
     - An NSEL write in standby or in lock leaves the loop unlocked, with no new search.
     - breaks relock
     - Any NSEL change, and a wake count off by more than one band, starts a full band
       search and calibration.
     - Not yet run: the sequencer and register block are not built. The rule is part of
       their description in the datasheet, and the case is listed.
