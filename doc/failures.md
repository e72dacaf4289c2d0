# Design failures

Each entry is a failure met while designing, with its cause and the fix that is in the design now.

## Bias

**Meter currents rang under trap.** The bias bench read output currents that alternated between 9.6 and 10.5 uA from one time point to the next, against a true 10.07 uA. Trap integration rings on source branch currents. The bias bench integrates with gear.

**Singular-matrix warnings with large off drivers.** The 192-fin preset drivers, when deeply off, left their internal drain node without conductance during gmin stepping, and ngspice warned of a singular matrix before it converged. The measurement code first read the warning as a failed run. The preset runs now start 1 mV inside the rails, and the run reader treats only an aborted run, a too-small time step or a non-convergence as a failure.

**Reference current 46% high.** The first beta-multiplier gave 14.6 uA against 10 uA, because the reference runs in moderate inversion, not in the weak inversion of the hand estimate. Rref moved to 6.2 kOhm, then to 5.3 kOhm once the output sinks were stacked.

**Preset driver too weak.** With 72-fin drivers and 2-fin level shifters the preset output resistance was about 350 Ohm at tt, and the two sides ran 138 and 51 uA. The drivers grew to 192 fins and the shifters to 16 fins, which also cut the worst seeded resistance at ss and -40 C from 435 Ohm.

**Start-up device kept.** Without the kick device the reference stayed at 0.4 nA for 40 ns at ff and -40 C.

## Charge pump and detector

**Servo lost control at the low end.** The first servo drove the up-source gate straight from its input pairs' drains, so at vctrl = 0.20 V the gate could not rise above the PMOS pair's tail (0.43 V). At tt the pump showed 12.5% up/down mismatch, the dummy node sat 90 mV off and the offset reached -35 ps. Both input pairs now have mirrored outputs.

**Weak up-side trim units.** The series NMOS enable of each up-side unit had only 0.2 V of gate drive at vdd - 0.20 V, which gave 0.56 uA a unit at tt. A 6-fin enable brings it to 0.82 uA. Gate-switched enables gave a singular operating point and were dropped. The unit at the top of the matching range stayed at 0.79 to 0.83 uA until the stacked units below replaced them.

**No operating point for the kit flip-flop at ff.** DFFASRHQNx1 alone, with reset asserted, has no DC solution at ff and -40 C. Detector decks start from uic, with the pump's node voltages taken from a pump-only operating point and the detector's known logic states.

**Trap gave up on the kit cells' RC sections.** Trap with steps above about 2 ps ended in "timestep too small" on the extracted sections of the kit cells (at ff with 3 ps, at tt with 5 ps). The pump decks use gear at a fixed 3 ps, which agrees with a 1 ps trap run within 0.02 ps on the balance at tt.

**Servo loops and gmin stepping.** At ss, gmin stepping through the servo loops met a recovered singular matrix. The pump's operating point now comes from a 200 ns settling transient, which lands within 0.1 mV of the normal solution.

**Reset pulse short.** Eight delay stages gave 152 ps at tt, which scales to about 111 ps at ff. Ten stages with gate loads give 166.8 ps at tt and 121.3 ps at ff.

**Reset pulse out of range at ss.** Ten inverter stages gave 166.8, 233.3 and 121.3 ps at tt, ss and ff, a spread of 1.92 over the corners, and ss broke the 230 ps ceiling. A third of the delay is now ideal resistors into gate loads, which spread less than inverters, and the pulse is 163.2, 200.7 and 133.7 ps (pump bench of commit a523ae0, transistors), a spread of 1.50.

**Always-on pass gates in the detector's output stage.** They left the operating point without a solution at some temperatures. The short path is now three inverters against two.

**Trim units spread over seeds.** One-fin trim units moved between 0.5 and 0.85 of a unit under a 25 mV threshold shift, and with both signs enabled tdummy carried the difference. Each unit is now a four-high stack of 32-fin devices in weak inversion with its own diode per sign, the units of the unused sign are cut off at their reference, and a servo with a bulk sink and source holds tdummy on vctrl.

**Icp spread through weak-inversion mirrors.** The chain from the beta multiplier through a PMOS fold into 10-fin diodes gave a spread of ln(Icp) near 0.33 at tt. Icp now comes from an amplifier that holds vdd/2 across a resistor, and a degenerated PMOS copy four times larger is sourced straight into the pump's NMOS diode, an eight-high stack of 128 fins. The spread over 20 seeds at tt is 3.17% of the mean (seed figures of commit a523ae0, transistors), and 3.94%, 5.18% and 3.78% at tt, ss and ff in the offset bench runs of d29df29, so ss still misses the 5% of its own row. That was the second attempt. Icp followed the resistor over the corners (111.8, 84.0 and 147.6 uA at tt, ss and ff), so Icp times the filter's R stayed nearly constant.

**Icp spread at ss, third attempt.** Seeding one group of devices at a time showed where the 5.18% at ss came from (offset bench's own seed figures, transistors). Half of it was not mismatch at all: Icp at vctrl = 0.20 V was 7% below mid-range, because the eight-high 128-fin lvt sink kept only 92.5% of its current at 0.155 V at ss. The amplifier was out of regulation at ss, since its lvt diode loads left the input pair 70 mV, so cpn sat 15 mV below vdd/2, Icp was 4.6% low and the error followed the tail current, which brought the beta multiplier's mismatch in (1.7%). The sink and the input diode are now eight lvt devices of 288 fins under four regular-Vt devices of 512 fins, which keep 96% of the current at 0.155 V. The amplifier has super-low-Vt loads on 25 kOhm, a 4 uA tail, and an eight-high 128-fin pair, and the PMOS copies are eight high. The spread over seeds 1 to 20 fell to 2.49%, 2.90% and 2.67% at tt, ss and ff (the bench's seed figures run alone on the new cells, transistors), and to 2.23%, 2.59% and 2.45% in the whole signoff run of 64e67ce, with the trim servo below also changed. Icp at ss rose from 84.0 to 89.1 uA, because the amplifier now regulates, so Icp times Rcp over vdd is 161.0, 160.8 and 161.3 at tt, ss and ff. Of what is left at ss, half is the change of Icp over vctrl and 39% the pump's own servo and dummy follower.

**Trim servo open at code 0.** With the up sign selected the trim servo drives only a bulk sink on tdummy, and with the down sign only a bulk source. At code 0 no unit current enters tdummy, so the selected bulk device carried nothing, the loop was open, and tdummy sat where the follower's offsets left it (8.7 mV below vctrl with the up sign and 10.8 mV above with the down sign, nominal part at tt and 0.20 V). A standing current of 7 uA of the other polarity, selected with the sign and off with the pump, now keeps the bulk device conducting, and four-high mirrors raise the servo's gain from about 20 to 95. A standing current of 3.5 uA was too small, because seed 5's follower offset took all of it, and the bulk devices are half their former width so that the servo's output stays off its rails at ss. The difference of tdummy between the signs at code 0, worst over seeds 1 to 6 and the matching range, fell from 48 to 2.7 mV at tt (52 to 5.6 mV at ss), and the worst tdummy excursion at code 31 from 25.0 to 12.8 mV (operating points of bench/offset_dc.sp, transistors). Over 20 seeds the offset bench of the whole signoff run of 64e67ce printed -12.4, -13.7 and -11.8 mV at tt, ss and ff, against -25.0, -28.2 and -24.9 mV before. The pump's off current at ss rose from 34.4 to 41.5 nA.

**Sign step at code 0 (closed later, see Charge pump sign at code 0).** The balance at code 0 with the down sign less the up sign is still -1.06 to +0.96 ps for seeds 1, 2, 3, 12, 16 and 19 at tt (it was -1.75 to +0.50 ps), and -1.08 ps at 0.20 V and +0.77 ps at vdd - 0.20 V on the nominal part. With the four 16-fin steering switches at one fin, the nominal part's step falls to +0.11 and +0.21 ps, so most of it is the switches' channel charge, which differs between the PMOS and NMOS pairs. Dummy switches on the complementary gates, or narrower switches that still pass the unit currents at the range ends, are the next step.

**Trap stalled on vctrl at ff.** Trap stalled at the first edge in two of three balance runs at ff, and damping it moved the balance by 0.4 ps. The pump's transients use gear at a charge tolerance of 1e-17, which gives the 1 ps run's balance within 0.12 ps at tt, and a failed run is repeated at 1e-18. A Newton failure at an edge does not recover at any step with these models, so a failed run is first repeated with gear before a shorter step.

**Operating point of each balance run.** Each alterparam, reset and run of the balance session solved its operating point from scratch by gmin stepping, 600 to 1,900 Newton iterations and up to two thirds of a balance's CPU. Nodesets from the code-0 solution solved code 0 in 4 iterations but not code 12, because the deck skipped the plain Newton attempt (noopiter) and the detector's flip-flops had no nodeset, so the first step met a singular matrix. The deck now includes nodesets that follow the code and sign parameters, built from the nominal part's idle operating points at code 0 and 31 of each sign (a trim unit takes the code-31 voltages while the code enables it, and every other pump and bias node moves in proportion to the code), with the detector's other nodes at their reset levels, and it tries Newton first. Every balance of the offset bench at tt and ff then solved its operating point in about ten iterations, with no gmin stepping, and seed 4 at tt gave the same offsets (-16.30 ps before, +0.55 ps after trim) in 67 core-seconds in place of 204. The offset bench took 24.1 and 26.3 core-minutes at tt and ff (`signoff sim` runs of commit 99401d4, every figure unchanged), against 36.6 and 32.0 in the whole runs before.

**Operating points of the pump bench.** Nine separate operating points took about 55 s of the ff run. The bench now walks vctrl in a .dc sweep at one code and sign (bench/pump_walk.sp), each point starting from the last, with one walk a sign. A walk that also swung the sign found no operating point at ff at vdd/2, and a walk that started on the down side of seed 2 failed where the single-point deck solved, so the seed figures keep single operating points, started from the nominal part's nodesets. Walking the trim code through one swept voltage fell back to gmin stepping at 6 to 13 points a run and was dropped. The continued points agree with separate operating points within 0.05% (the up current at 0.5 V on the rising walk) and mostly within 0.008%.

**Balance cost.** Before the nodesets above, a uic start let vctrl drift 120 uV before the first edge and gave a wrong cycle charge, and a looser charge tolerance moved the zero by 0.10 to 0.25 ps. Ending a one-cycle run 1.9 ns after its edge, before the clocks fall, saved only 12% of the run and moved seed 4's zero by 0.04 ps, so the runs still end after the clocks fall. One reference cycle takes about 500 time points, most of them in the 500 ps after the edge.

**No operating point for a trim code above 0 at ff.** At ff and -40 C every balance at a code above 0 failed its operating point through gmin and source stepping, even for the part without mismatch, because only leakage holds the idle nodes of the enabled trim units. The balance deck gives every node 10 GOhm to ground, as the operating-point deck does, which moves tt balances by 0.05 ps or less.

**A trim unit that barely moved the balance.** For seed 19 at tt and 0.20 V, code 1 on the down side moved the balance by 0.08 ps against about 1.5 ps for seed 1 at the same vctrl, so the logic set cal_fail and kept code 0 at -1.68 ps (whole signoff run of 9a2fcd8). The unit itself is normal (codes 2 and 4 add 1.37 and 1.45 ps a unit). The sign switch alone moved the balance: at code 0, the down sign read 1.57 ps lower than the up sign for seed 19, and -1.75 to +0.50 ps lower for seeds 1, 2, 3, 12 and 16 (balance runs at tt, transistors). Part of that was the trim servo, open at code 0, and the rest is the steering switches' charge (see the trim servo and the sign step above).

## Ring oscillator and loads

**Band bank far too large.** A 2 fF bank unit on 4-fin stages put band 0 near 13 GHz and band 15 at 1.2 GHz at tt, because a ring node carries only about 3 fF of device capacitance in this kit. The unit was resized from the measured node capacitance to 1.36 fF.

**V-to-I tuned 4%.** The first V-to-I mirrored its current 1:2 and left only a small fixed share from the bias. It is now a 1:1 mirror of a degenerated super-low-Vt input, with the fixed share near 0.8 of the reference.

**Sampler latch stalled the time step.** A StrongARM sampler with equal inputs made the step collapse, and inputs tied to opposite rails left a floating node. The sampler cell is now the clock load of the latch without its cross-coupled pair.

**Random step failures above 4 ps.** With buffers and samplers loaded, steps above about 4 ps failed at random under trap and gear alike. The ring benches cap the step at 3 ps, retry once at 1.5 ps, and agree with a 1 ps run within 0.04%.

**Band 15 at ss.** A smaller 0.6 fF bank unit left band 15 at 3.018 GHz at ss, above the 3.0 GHz limit, because ss and ff do not track there. The 1.36 fF unit was restored.

**The corner spread moved into Kvco.** With the beta-multiplier's share of the starving current, band 0 at ss runs as fast as at tt, and the corner spread appears in Kvco instead (3.2 GHz/V at ss, 5.3 GHz/V at ff, at 4 GHz).

**The ring ran half as fast again when hot.** At a fixed band and vctrl the ring ran more than half as fast again at 125 C as at -40 C, because the bias's beta-multiplier share and the V-to-I's current at fixed vctrl both rose with temperature, and the corners (slow with hot, fast with cold) hid it. The fixed share from the bias is gone. A Vgs/R share from a device at the V-to-I input's current density cancels the input's drift and sets the tuning offset, and it is sized so that the reference at vpre falls about 5% from -40 to 125 C, which offsets the ring's own speed-up. The largest movement of a band at vpre over temperature is now 2.0 to 2.6% at tt, ss and ff (range bench of commit 23ea3a1, transistors).

**Compensation sized for the input alone.** A share that cancels only the V-to-I input's drift leaves the ring's own speed-up when hot, and the first sizing over-compensated. The share is sized so that the reference at vpre falls about 5% from -40 to 125 C, which offsets the ring's own speed-up.

**Slow header line and a first level read low.** The header line that carries the reference to the ring settled too slowly after a band change, and the first level of a band in the table read part of the band before it, which pulled the end gain ratio at ss and -40 C as low as 0.57 in some runs. The header line now runs at the full reference, so that the reference settles within half a cycle, and the table waits 0.6 of a cycle after a band change.

**Band 15 too fast after rescaling.** After the ring was scaled to about 4 mW, the slowest band no longer reached down to 3.0 GHz at every corner. The band bank was rescaled for the corner spread, to units of 4.5, 9, 18 and 36 fF.

**Random step failures at ff.** The range runs at ff gave up on their time step at random. The cause was the lane sampler's tail node, not the preset drivers on vctrl as the deck first said. Where trap gives up, every later run of the bench starts from the cut step, and the bench keeps the levels measured before a run ends early and runs only the rest again.

**Range bench over its share.** The temperature runs added to the range bench's time. Levels are now read in a few long runs that step band codes and vctrl, the level windows lost their spare 0.03 of a cycle, the first level of a run waits 0.8 cycles for the ring to start instead of 1.0, and a tt run fell from about 39,000 to 37,400 Newton iterations.

**A tap node stopped the loaded ring at ss and vdd/2.** At ss every band's run at 0.3325 V stopped at its first time point on a tap node, at any step and with gear. The half-step retry never fired, because the run reader raised on ngspice's exit code before the log was read. The retry now reads the log, and a last attempt runs at reltol 1e-4, which gets past it. The offset bench's Kvco run also moves a level 10 mV higher when a run stops at its first time point.

**The ring and bias decks loaded icp the old way.** When the bias began to source Icp into the pump's NMOS diode, the range, vpre and bias decks still loaded its icp pin with a PMOS diode to vdd. At ss and 125 C the operating point of the range deck then landed on a false solution with about 6e17 A in the supply, and the run stopped at its first time point on vctrl. The decks now load icp with the pump's own input diode, a subcircuit of the pump cell that the pump and every such deck instantiate, so that a change of the diode reaches them all.

## Loop filter and model

**Loop gain 2.5 times the plan's.** The fitted ring has a Kvco of 4.47 GHz/V at 4 GHz (tt), against 2.0 GHz/V in the plan, and the pump gives 112.5 uA. The plan's filter then crossed over at 17.7 MHz with 43 degrees of margin in the fitted model. R was divided and both capacitors multiplied by 2.51, which keeps the zero and pole where they were relative to an 8 MHz crossover.

**Phase margin of the plan.** The plan's 62.7 degrees leaves out the half-period sampling delay of the detector. With it the plan's filter has 57.0 degrees at 7.96 MHz.

**Operating point of the oscillator model.** ngspice reports the operating point as a transient analysis to OSDI models, so a static branch of the phase node never ran and the node was singular. The phase node is pinned while the time is zero.

**Kit cells at long steps.** The settling run aborted with a too-small time step because the kit cells' charges sit below the default chgtol, so error control never shortened the step at an edge. The settling run sets chgtol to 1e-18.

**Smooth feedback into a kit inverter.** Driving the kit inverter straight from the model's smooth divided output aborted the run. The model's output goes through a threshold and a 25 ps ramp first.

**Feedback edges before the first reference edge.** They set dn and pulled vctrl to 0.08 V before the loop started. The detector is enabled less than half a period before the first reference edge.

**Edges crossed unseen.** Steps of up to 100 ps crossed the divided edge and the phase error jumped by 60 ps. The oscillator model bounds the step to 1 ps at each divided edge.

**XSPICE bridges and trtol.** Any XSPICE bridge cuts trtol to 1 for the whole circuit, which doubled the points a cycle. The model decks set xtrtol to 7.

## Whole core

**No operating point for the core.** The core deck failed its operating point (gmin and source stepping), because the dividers and the TDC's ring have no DC solution that Newton finds from scratch. The core starts from uic with the filter plates set by .ic.

**uic start from a full supply.** With every node at zero and the supply already at vdd, the time step collapsed 4 ps into the run in a kit flip-flop of the detector. The supply and the logic's high levels now ramp up over 100 ps.

**Twelve Newton iterations a time point.** The core took about 12 iterations a point at the default absolute current tolerance of 1 pA. With abstol at 1 nA it takes four, which cut a 3 ns run from 262 s to 60 s. The smallest current that matters here is a 1 uA trim unit.

## Divider

**Kit flip-flops in the counter.** The counter's kit flip-flops and gates carried about 4,300 extracted resistors and dominated the divider and core decks. The counter now holds 158 devices of its own (static flip-flops with clear), and its logic is checked at switch level for every swallow count.

**A period counted across a clock edge.** A divider delay near a whole clock period could add or drop an edge in a window anchored on the clock. Each period is counted in a window anchored between clock edges, and the last period counts when its fb edge follows the last recorded clock edge.

**Charge tolerance.** The divider decks aborted with a too-small time step at the default chgtol. They run at 1e-16, and the ring deck at 1e-17.

**Ratios at the top of band 0 counted at the tap.** The bench counted ratios against the tap's output, so a tap or prescaler that dropped ring edges read as right. It now counts ring edges (p0 - p4) in each fb period, on the loaded ring in band 0.

## TDC

**Ring crept between windows.** With driver rails shared by all stages, the keepers of held stages fed the switching stage, and the gated ring ran on at a 256 ps period. Each stage now has its own rail switches.

**Kit flip-flops too slow to simulate.** Each time point cost 76 ms with kit DFFASRHQNx1 cells, because each carries about 530 extracted resistors. The TDC uses its own flip-flops.

**Time step collapsed above 1 ps.** Unloaded deck outputs and the default chgtol made the step collapse. Every deck net is loaded and chgtol is 1e-16, after which 5 ps steps match 1 ps runs.

**Stage too slow.** With 3-fin switches a stage took 17.1 ps (K = 12.4). Switches of 5 fins give 15.3 ps (K = 13.8).

**Fraction of a stage lost at each window end.** The keepers pushed a stage caught mid-transition to a rail, so the part-stage left at each window's end was lost instead of carried into the next window. Every window of a run gave the same whole count, and the swap left up to one count a window (+5.75 ps at tt, +9.44 ps at ss against 1 ps). Keepers cut off while armed held the part-transitions but leaked about 0.5 V/ns through the switches. Each half of a stage now has its own rail switches with its keeper on the gated rails, so a held stage is neither finished nor undone, and the tdc bench of commit 8c1aba4 reads within 0.27 ps at every corner, at offsets near -30 ps where a whole-count TDC errs by 4.8 to 6.0 ps (transistors).

**Gate kick of the rail switches.** A switch that opens kicks its floating rail by its gate overlap, which pushed held nodes along. A dummy beside each switch, gated by the opposite enable, takes the charge back, and en and enb come from one cross-coupled driver so that they switch within 1 ps of each other.

**Held nodes between the rails.** A held ring node can sit near mid-supply for the whole off-time, which left the counters and the phase outputs at undefined levels. Every ring node is read through a Schmitt trigger.

**Short windows lost length.** Without buffers on the window gate's inputs, the short windows near -60 ps came out shorter than their offset. The gate's inputs are buffered.

**Hold row defined twice.** The first hold row took the largest change of the per-window loss over the full 4 ns period and missed its bound at tt (0.595 against 0.5 ps). A change of loss common to every window shifts both orders alike and cancels in the swap, so the row was redefined to bound the error that a 64-window reading at the full period can show: the error of the reading at the cut period plus half the spread of the windows' change of loss. That definition was chosen after the first one missed, and it is the one the tdc_period_change row now judges.

**Reads before the count settled.** At a period 0.1 ns shorter the read before the next window caught a count still rippling at tt (three misses in the sweep), so the sweep keeps the cut period. With each run ended half a nanosecond after its last window, the ss overflow read caught the pins before the wrap reached them, and that run keeps 0.3 ns more.

**Abstol of 1 nA gave no gain in the TDC decks.** The core deck's abstol was tried in the TDC decks and held against default-tolerance runs at tt. It did not cut the run time, so the TDC decks keep the default.

**Crossbar mismatch that the swap does not cancel.** For seed 16 the two orders' windows differ by 3.07 ps at tt and 4.67 ps at ss, so the TDC reads +1.5 and +2.3 ps at zero offset, and at tt the logic trimmed from -0.55 to -1.97 ps, the wrong way. The swap cancels a mismatch that both orders share, not one between the crossbar's two paths. The offset after trim stays inside its limit, and the tdc bench runs seed 1 only.

## Calibration logic

**Tracking fell behind.** The 4096-cycle period was counted from the end of each measurement, so corrections came slower than a 0.1 ps/us drift, and the offset grew to 2.35 ps. The period now runs from one measurement start to the next, and the worst residual is 1.80 ps.

**A trim doing nothing sent the code to full scale.** Noise gave a small fitted change per unit, and the second step saturated. A change below a quarter of M1 K now counts as no change and sets cal_fail.

**Icarus 13 and $isunknown.** It returned 1 for a known concatenation, which failed the reset check. The testbench compares the XOR reduction with 1'bx instead.

**Start dropped and tracking ended for good.** A start during FIT or a tracking run was ignored while busy was low, and a loss of lock in TRACK set cal_fail and returned to IDLE. A start is now latched, TRACK is entered only while locked, a loss of lock in TRACK returns to DONE with the code and cal_done kept, and cal_range comes from the final step.

**The calibration testbench passed with SETTLE = 1.** Its plant settled at once and had one unit size for both branches. The plant now has the loop's phase response (7.98 MHz, 55 degrees), a unit per branch and a TDC that holds its phase with a dead time, and the deliberate test bug that sets SETTLE to 1 fails named cases (five with the present plant). The units were first those of the first pump (1.34 and 1.65 ps, up and down), which put a +45 ps offset beyond the trim range. They are now the medians of the 20-seed offset bench at tt (1.50 and 1.43 ps), with the loop at 7.87 MHz and 57 degrees and a stage of 15.7 ps, and that case passes.

**Offset bench over its budget.** A seed cost about 7 core-minutes, not 1.5, because the TDC characterisation took 85% of it. Each seed's TDC now comes from one short transistor run of 7 to 18 core-seconds, and the balances of a seed run in one ngspice process, which brought the bench to 93.4 core-minutes for 20 seeds at three corners (offset bench runs of d29df29), still over its 70.

## Closed loop on the whole core

**Whole run over 240 core-minutes (open).** The whole signoff run of 64e67ce used 302 core-minutes, against 240, and 69 minutes on 8 cores. The whole signoff run of 076dc92 used 345, after the restart runs, the sign step and ripple runs, the worst crossbar seed and the hold over every stage were added (the datasheet's bench time gives each bench's share). The loop bench took 59.8 and 65.1 core-minutes at tt and ss and about 25 at ff before its open-loop run stopped, against 45 for three corners, most of it the settling run and the ten-cycle chain. The tdc and offset benches together took 109.8 against 95 (112.9 in the run of 9a2fcd8). Tried so far: own flip-flops in the detector and counter in place of kit cells, a seed's balances in one ngspice process with later codes from one cycle, each seed's TDC from one short transistor run, operating points from nodesets and .dc walks, balance operating points from nodesets that follow the code and sign (the offset bench fell from 93.7 to 88.5 core-minutes although the pump gained 48 devices), and the offset and tdc benches below the loop bench's priority, which shortens the wall time but not the CPU. A one-cycle balance that ends before the clocks fall saved 12% and moved the zero, a maximum step of 8 ps in the core's open-loop run stopped it at 0.59 ns on the bias's enable node, and gear in place of trap in the settling run took as many points and longer.

**The core stops at ff (open).** At ff and -40 C the core's open-loop run stops with a too-small time step on the bias's enable node, at 4.2 ns in the whole signoff run of 9a2fcd8 and at 1.19 ns in that of 64e67ce, so the loop bench gives no lock figure at ff. The settling run at ff settles (cycle 38 of 74). After the pump's input diode and trim servo changed, its operating point failed through gmin and source stepping, until the deck gave every node 10 GOhm to ground, as the pump's own decks do.

**Model agreement fell with the new Icp regulation (open).** In the whole signoff run of 64e67ce the ten-cycle run differs from the model by 43.7% at tt and 57.4% at ss, against 18.1% and 22.4% before. The core starts by uic from the pump's operating point under a 100 ps supply ramp, and the regulation's gate cpg is given relative to the supply, because it hangs on a capacitor to vdd. With the new regulation's eight-high copies of 128 and 512 fins, most of cpg's capacitance is gate capacitance to the stacks, so that start is wrong: Icp starts at 181 uA against 112 uA and stays there for the whole open-loop run, and the pump's main source follows it, where the former regulation recovered within about 4 ns (open-loop core runs at tt to 8 ns, device currents saved, transistors). Given cpg absolute, Icp starts at zero and has reached only 27 uA at 8 ns. Giving the regulation's stack nodes relative to the supply as well changed nothing, and a start from the full supply with every node at its operating-point value also left Icp near zero for 6 ns, so the start state itself does not hold the regulation's operating point, and why is not found yet. The transistor errors then fall from -57.6 ps to zero in five cycles, where the model takes about ten, and the run's active power (4.378 mW at tt) includes about 0.05 mW of that excess. The core must start with the regulation settled.

**The ten-cycle run did not correct the step.** On the whole transistor core the divider counted exactly 16 ring cycles in every reference cycle, but after the applied -50 ps step fb drifted about 45 ps later every cycle. The detector's up and dn toggled as expected, but vctrl never rose during up: the pump's servo node vbp sat at 0.93 V, above the supply, with the up source off and the dummy node at ground. The servo node hangs on a 1 pF capacitor to vdd, so during the deck's 100 ps supply ramp it rode up from its preset 0.43 V, and the servo's 2 uA outputs slew it back at about 20 mV/ns, which took the whole run. Starting the pump with the loop instead of with the bias, a full-supply start and gear in place of trap were tried first and changed nothing. The core deck now presets vbp less vdd, so that it lands on its operating point as the ramp ends. The same slew sets the pump's start-up after power-up, about 15 to 35 ns.

**Correction judged at the end of the run.** The bench first took the sign of the correction from vctrl at the end of the ten cycles. A type II loop returns vctrl to its lock value once the phase error is gone, so a loop that corrected a -50 ps step to +12.7 ps read as the wrong sign. The bench now compares the integrating plate before the step and two cycles after it.

## Calibration logic against the blocks' own faults

**Code 0 held on tsign high.** When step two rounded M2 to 0, and when tracking stepped from code 1 to 0, the logic kept tsign from the branch it came from. Code 0 then sat on the up sign, whose code-0 balance differs from the down sign's by up to about 1 ps (trim_sign_step) and which no bench measures. Both paths now drive tsign low, as reset, a start, an abort and a failed fit already did. In the calibration testbench (plant model) of 49a6e21, run on the former rtl/cal.sv, a +1.0 ps sign step from +1.20 ps ended at code 0 up, and tracking back through code 0 held code 0 up for 12,288 cycles. With the fix they end at code 0 down (+1.20 ps against a bound of 1.45 ps) and with no cycle on tsign high.

**A sign step at code 0 misleads the fit (open).** Step one measures at code 0 on tsign low, while a positive offset is trimmed on the up branch, so the first up unit carries the sign step. With the up branch 1.0 ps above the down sign at code 0, a first unit of 1.50 ps looks like 0.50 ps, and the fit through code 0 asks for too many units. From +1.50 ps the testbench ends at -2.00 ps and from +2.20 ps at -4.30 ps, against 1.00 ps (testbench of 49a6e21, plant model). A sweep from -44 to +44 ps in 0.1 ps steps on a copy of that testbench missed at 31 of 881 offsets with -1.0 ps, at one with +1.0 ps and at none with +0.2 or -0.2 ps. The logic cannot see the step, so the fix is the pump's, and both cases stay listed misses until then.

**The crossbar passes through the trim.** The logic trims the TDC's reading, so a crossbar error that the swap cannot cancel ends in the offset whole. With +2.3 and -2.3 ps of crossbar the testbench leaves readings within their bounds and offsets of -2.70, +2.56, -2.84 and +2.88 ps (testbench of 49a6e21, plant model).

## Offset bench

**Code 0 balanced on the sign that the logic does not drive.** The logic holds tsign low (down) at code 0, but the bench and the calibration plant balanced code 0 on the up sign, so the first step, the offset before trim and every result that stayed at code 0 were measured on the other sign's steering. Code 0 now takes the down sign in both. The step between the signs at code 0 is printed as sign_step_ps over every seed. On today's pump it spans -1.39 ps (seed 13) to +1.15 ps (seed 6) over seeds 1 to 20 at tt (`signoff sim` of the offset bench at commit afb0a9e, transistors), against 0.2 ps, because only the selected sign's steering switches toggle.

**Sign step placed at the code-0 zero.** The first sign step took the up sign's zero from one run placed at the down sign's zero, so any error in that zero and the slope error over the 1 ps between them went into the step. Seeds 2 and 3 read -0.10 and +0.97 ps with the first balance from one cycle and +0.01 and +0.88 ps with it from two cycles (offset bench on seeds 1 to 3 of commit 61375aa, both ways). The up sign now runs at the same offset as the down sign's last run, and the step is the difference of the two charges over the slope, which leaves only the slope's error on the step itself.

**Plates read to 0.045 ps.** The balance deck printed both plates to seven digits, which at 0.2 V and 51 pF resolve 5e-18 C, or 0.045 ps of offset. They are now printed less vset and resolve under 0.01 ps.

**A spur that follows the run's distance from its zero.** A one-cycle run 1 ps from its zero raised the ripple of vctrl at 250 MHz from 3.2 to 12.8 and 13.5 uV (seed 1 at 0.20 V, code 0, tt, one balance session on transistors). Its residual charge lands on the ripple shunt and relaxes into the integrating plate over the period, so it is not the linear ramp that the Fourier sum removes. Seed 2 read 5.26 uV from a run 0.38 ps from its zero and 2.36 uV from one 0.19 ps away. The sums of the final setting's last run and of a run at its zero are now interpolated to zero net charge, and seed 2 then reads 0.55 uV. A last run within 0.05 ps of its zero is taken as it is.

**Measures with an interval were not read.** The Fourier sums print their interval after the value, the reader refused the line, and each balance run was retried with every setting in turn. The reader now takes the interval.

**Shorter one-cycle runs.** Ending the one-cycle run at 2.4 ns, before the clocks fall, in place of 3.5 ns saved about 3% of a run's CPU, because the idle pump takes large steps. It moved the charge at code 10 by 0.035 and 0.046 ps of offset (seeds 1 and 2 at tt) and lowered the ripple by up to 0.6 dB, so the run still ends at 3.5 ns.

**First balance from one cycle.** Each seed's first balance now starts from one-cycle runs with the nominal part's Icp as the slope, and two of its runs give the seed's own slope. On seeds 1 to 3 at tt the offsets before trim moved by 0.02 to 0.06 ps and after trim by up to 0.03 ps against two-cycle runs, and the bench took 6.4 core-minutes in place of 7.3 (offset bench of commit 61375aa, 2 workers, both ways). Seed 1 ends 0.86 or 0.83 ps from zero with a unit of 1.65 ps, so whether it counts as a failed calibration turns on those hundredths.

**Edges on one time point.** The first one-cycle run of a seed was placed at exactly zero offset, where the ref and fb edges fall on one time point, and in 5 of 20 seeds at tt ngspice stopped on its time step at 0.494 ns, so the run was repeated with a tighter charge tolerance. A zero not yet known is now guessed 0.5 ps off zero.

**Calibrations that end more than half a unit out (open).** With cal_steps counting a failed calibration as 3 steps, 6 of 20 seeds fail at tt (`signoff sim` of the offset bench at commit afb0a9e). Seed 16 stays at code 0 at -2.26 ps, because its TDC reads +1.56 ps at zero offset (the crossbar mismatch above). Seeds 1, 5, 10, 17 and 20 end 0.85 to 1.03 ps from zero after two steps, against half of their own units of 1.46 to 1.74 ps. All five trim with down units, the sign that code 0 is measured on, so the sign step plays no part. The logic's second step takes M1 |d1| / |d1 - r| from counts, and the TDC read the residual after the first step 0.1 to 0.6 ps away from its balance (the seed's zero error plus up to one count of 0.12 ps). That moved seeds 5, 10 and 17 from a residual of 0.36 to 0.45 of a unit to the next code, while seeds 1 and 20 lie within 0.05 of a unit of the midpoint between two codes, where either code ends about half a unit out.

**Cost with the additions.** The sign step adds one one-cycle run to every seed and the ripple one more to 14 of 20 seeds, 34 of the 99 balance runs at tt. The first balance from one cycle and the guess off zero saved most of it: the bench took 31.2 core-minutes at tt (`signoff sim` at commit afb0a9e, 20 seeds in 4 workers, 597 s, with the machine's load near 9 on 8 cores), against 27.6 in the whole signoff run of 64e67ce and 34.7 in the same run at commit 9c93b7c, where 5 seeds repeated a first run that stopped on its time step.

## Ring restart and movement

**The ring stayed in its latched state (attempt 0, the original fault).** In the ring of 485c315 node pk is driven from p(k+3), so the main drivers form one loop of eight inverters, and the keepers from p(k+4) are sized at 0.4 of the main pair, to lose. With the even nodes high and the odd nodes low, or the reverse, every main driver agrees with its input and every keeper loses, so the ring holds there for good once a disturbance puts it there. The restart deck (bench/ring_restart.sp) run on that ring at tt (0.70 V, 25 C), with the detector's .ic line taken out of a copy because that ring has no detector, read restart_ns = 2.5 ns, the run's length, which fails ring_restart: no node swung in band 0 at 0.50 V or in band 15 at 0.20 V, from either state (transistors, 9.0 to 9.9 s of CPU a run).

**Fix: a latch detector that restarts the ring.** In running, some even and some odd node is always low, and any low node holds one of two detector nodes (even, odd) high through a one-fin pull-up. In a latched state all four nodes of one set are high, a 3 uA footer from the starving reference discharges that detector node in about 100 ps, and trip bypasses the starving devices of the keepers of p0 and p4. Those keepers then win, the ring falls into its stop state (p0 to p3 low, p4 to p7 high), trip clears about 150 ps later and the ring starts as it does from a disable. Every ring node carries one detector gate and every keeper one bypass device, live or tied off, so the load and the phase spacing stay equal.

**A stacked detector stopped the range deck's operating point.** The first detector discharged one node through four-high stacks of the even and of the odd nodes. In the stop state the stacks' inner nodes float between off devices, and the range deck's operating point failed through gmin and source stepping at tt and -40 C. The detector now has no series stack but its NAND, and every range deck solves again.

**The keeper bypass lost in the odd-high state (attempt 1).** With 48-fin low-Vt bypass devices the range bench runs of 73e01d5 restarted from the even-high state in 0.48 to 0.74 ns at every corner and crossing, but those runs started the even-high state only. Started odd-high by hand (the deck of 7982e3b with odd=1, on the ring of 73e01d5), band 0 at 0.465 V stayed latched at ss (0.665 V, 125 C) and at ff (0.665 V, 125 C): trip was set, but the header bypass held the keeper's header node at only 0.456 V against p4's main footer, so p4 rose to 0.19 V and stopped. Both bypasses are now 96-fin super-low-Vt devices, and the bench starts both states in both bands.

**Restart with the wider bypass.** In the range bench runs of 7982e3b (transistors) the worst restart of the four runs was 0.79 ns at tt, 0.87 ns at ss, 0.56 ns at ff, 0.98 ns at ss and -40 C, and 0.59 and 0.62 ns at ff and 125 C (0.665 and 0.735 V), with the odd-high state in band 15 the slowest everywhere. Every range row was met, and the band ends and the Kvco near 4 GHz moved by 0.7% or less against the whole signoff run of 64e67ce (4.750 GHz/V at tt against 4.78). The four restart runs cost 64 to 100 s of CPU in each run of the bench, which took 192 to 293 s in all, 23.9 core-minutes for the six runs. The super-low-Vt bypass devices raise the ring's leakage with en low from 1.24 to 1.63 uA at tt and from 80 to 93 uA at ff, 125 C and 0.735 V (operating points of the loaded ring in band 3 with en low, from scratch decks built like the range deck, transistors).

**Movement read at each temperature's own vpre.** The movement rows compared each temperature at its own vpre, 2.05% at tt, while the room on each side of vpre must cover the ring's movement at a fixed vctrl, because the loop keeps the band and moves vctrl. The range bench now holds vctrl at the vpre of the run's temperature at -40 and 125 C as well, which read 2.33% at tt in the range bench run of 73e01d5 and 2.14% in that of 7982e3b (transistors), the difference coming mostly from band 0 at -40 C (4.596 against 4.589 GHz).

## TDC crossbar and hold

**The crossbar's four paths did not match.** The swap cancels what the start and stop paths share, not the mismatch between the four paths through the crossbar and merge gates, and the tdc bench judged seed 1 only. A deck of the crossbar and merge gates alone, with the same device paths and so the same mismatch draws as the whole cell, reads each seed's zero-offset error in about 3 core-seconds. With two-fin gates, and ref and fb driven by two-fin inverters as the TDC decks then did, it read 0.63 ps sigma and +1.20 ps worst over seeds 1 to 20 at tt. Larger gates behind the decks' former two-fin drivers helped little, because the heavier input slowed the ref and fb edges: at ss gates of eight times the fins read 0.37 ps sigma and of sixteen times 0.41 ps. With copies of the divider's nine-fin output stage as the drivers, as fb is driven in the core, the two-fin gates read 0.81 ps sigma at ss, four times the fins 0.23 ps, eight times 0.17 ps and sixteen times 0.15 ps. The cell now has gates of eight times the fins, which add 1.44 fF to each of ref and fb, and the TDC decks drive ref and fb as the divider does. In the tdc bench at tt the crossbar reads 0.115 ps sigma and +0.25 ps worst (seed 17), and the 64-window runs of seeds 1 and 17 read -0.128 and +0.097 ps wrong (transistors).

**The 3 ps step reads the crossbar larger.** With eight-times gates and two-fin drivers, seed 17 with only its crossbar seeded read +0.87 ps at zero offset from the characterisation at the 3 ps maximum step, and +0.69 ps at 1 ps, where the crossbar deck read +0.71 ps. Seed 7 read -0.55 and -0.39 ps. The crossbar deck runs at 1 ps, so its figure is the smaller one.

**A 64-window run at a 0.3 ns period lost windows.** To save CPU the 64-window runs were tried at 0.3 ns in place of 0.4 ns at tt. The normal order's count rose from 380 to 382 (seed 1) and from 388 to 389 (seed 17), and the swapped order of seed 1, with windows near 157 ps, showed 22 windows of 64, because the latch had not reset before the next start. The 64-window runs keep the cut period.

**The sweep caught a held node crossing its Schmitt threshold late (closed later, see TDC read-out and hold).** In the tdc bench at tt after the crossbar change, the sweep's sixth window left a ring node held near mid-supply. The phase output ph5 changed 237 ps after the window closed and cnt1 43 ps later, so the pins read 5 against 21 in the inner counts just before the next window, and sweep_misses reads 3 (0 at ss and ff). The new crossbar makes each sweep window 0.18 ps longer (58.20 against 58.02 ps), which moves the sixth window's end by about 1 ps of ring phase. The cell before the change, run with windows of the same 58.20 ps (offset -66.00 ps), reads the same 5 against 21, and the new cell with windows of 58.02 ps (offset -66.36 ps) reads no miss (sweep deck alone, seed 1, tt, transistors), so the hazard lies in the ring's read-out at that phase and is older than the change. It is not fixed.

**The hold's own part misses 0.5 ps over eight stages (open).** The hold row is judged again on its own, as half the spread of the change of a window's loss from the cut to the full 4 ns period, now over twelve windows whose ends fall on every stage of the ring (four windows a quarter of a stage apart before). In the tdc bench it reads 0.809 ps at tt, 0.577 ps at ss, 0.254 ps at ff and 1.250 ps at ff and 125 C, against 0.5 ps, where four windows read 0.681 ps at tt before the change. At tt two of the windows end one stage later at the full period than at the cut period, so the held phase moves over the off-time. No design change to the hold has been tried yet.

**The hold runs cannot take a longer step.** To save CPU the full-period hold run was tried at maximum steps of 6 and 10 ps at tt. Both stopped at the first reference edge with a too-small time step on the driver's node ref_mid, so the hold runs keep 3 ps.

**The bench costs more than its share.** With seed 17's 64-window runs, the 20 crossbar runs and the hold over twelve windows, the tdc bench took 13.85, 12.77 and 14.08 core-minutes at tt, ss and ff (40.7 against 25 for three corners), the ff figure including 137 core-seconds for the hold at 125 C. Two reference edges an order in the crossbar deck read the same as three for all 20 seeds at tt and cost about 30% less, and a 0.3 ns period for the 64-window runs failed as described above.

## Charge pump sign at code 0

These notes close the open sign step above. Each figure comes from balance runs of bench/balance.sp on transistors, at tt unless another corner is named, two cycles at fb offsets of -12 and +8 ps for each sign at code 0, on the nominal part and seeds 1, 2, 3, 12, 16 and 19 at 0.20 V, vdd/2 and vdd - 0.20 V. The sign step is the balance with tsign low less the balance with tsign high, and it must stay within 0.2 ps. Before the change it was -1.03 to +1.09 ps (-1.02, -0.27 and +0.82 ps on the nominal part, netlist of commit 485c315).

**Steering gated by tsign, first attempt.** Only the selected sign's switch pair toggled, so code 0 carried the PMOS pair's channel charge on one sign and the NMOS pair's on the other. Both pairs now toggle on every pulse, through gates whose second input is tied to the rail, so that the edges keep their delay, and the unselected pair carries no current because its units are cut at their reference. The step fell to -0.06 to -0.24 ps on six parts but grew to -0.46, -0.81 and -1.68 ps on seed 19 (working copy with the steering alone changed). The rest came from the trim dummy servo. With the sink for the up sign and the source for the down sign, tdummy sat 1.05 mV below vctrl on the up sign and 1.22 mV above it on the down sign (nominal part), and both common nodes now share that difference with vctrl on every pulse. On seed 19 the servo's offset of about 12 mV drove the bulk sink's gate to 0.02 V on the up sign, so the follower, not the servo, held tdummy, 5.8 mV above to 14.5 mV below vctrl, against 11.6 to 12.2 mV above on the down sign (operating points of bench/offset_dc.sp).

**One servo configuration for both signs, second attempt.** The bulk source, the sign switches and both 7 uA standing currents are replaced by a 56 uA standing source from the tail line, larger than 31 units and the follower's output, and one bulk sink that the servo drives. At code 0 the sink carries the standing current on either sign, so tsign now reaches only the four devices of the unit references. The step was 0.000 to +0.015 ps. With a 32-fin sink the servo's output sat at 0.22 to 0.31 V, and tdummy at code 31 was 1.1 to 1.3 mV off vctrl in the pump bench at tt, against 0.13 to 0.15 mV before.

**Bulk sink width.** An 8-fin sink held the servo's output at 0.35 to 0.38 V at code 0, nearer the point where its mirrors balance, and tdummy at code 0 sat 0.05 to 0.15 mV above vctrl on either sign (commit 642ee22). The sign step over the seven parts was -0.002 to +0.020 ps on that netlist.

**Standing source short at ss.** At ss and vdd - 0.20 V the 64-fin standing source gave only 36 uA, because its drain has 0.18 V there, against 26 uA for 31 down units, so on a seeded part the bulk sink could again be cut off at code 31 down. A 16-fin enable, tried to cut the off current, left 28 uA. The source is now 96 fins with a 32-fin enable, which gives 64 uA at tt and 45 uA at ss at vdd - 0.20 V, and the bulk sink is 12 fins, which keeps its gate at 0.26 to 0.48 V over the corners (operating points of bench/pump_dc.sp, transistors). The off current at ss, 125 C, rose from 41.1 to 45.0 nA, because the wider source leaks into tdummy with the pump off (pump bench runs of commits 485c315 and a377876).

**Unit leakage at ss, third attempt.** On commit a377876 the step was 0.000 to +0.019 ps at tt over the seven parts and 0.000 to +0.001 ps on the nominal part at ff, but +0.052, +0.055 and +0.090 ps on the nominal part at ss (125 C). The selected sign's reference stayed on at code 0, so its 31 units leaked through their off enables into their common node, which reaches vctrl on every pulse. The reference select now takes trim0 with tsign, so at code 0 both references are cut and the two signs leave the same circuit. On commit 2aa7779 the step is 0.000 ps on the nominal part and seeds 1 and 19 at ss, at all three control voltages, 0.000 ps on the nominal part at ff, and under 0.001 ps over the seven parts at tt. Because the two signs leave the same circuit at code 0, the balance runs of one part follow the same steps for either sign, so what is left is numerical.

**Balance cost.** The pump's device count is unchanged (506 in the cp subcircuit), because the reference select's twelve devices replace the tsign gates and bulk devices that were removed. A one-cycle balance of the nominal part at tt took 10.9 to 17.8 core-seconds before (commit 485c315) and 10.2 to 10.9 after (commit a377876), 13.2 to 18.1 on commit 2aa7779 under a heavier load, and a two-cycle run 19.4 to 31.3 and 18.0 to 33.4 core-seconds over the seven parts. These runs shared the machine with other jobs, and the same pump bench at tt took 80 to 230 core-seconds at different loads, so the CPU figures only show that the cost has not grown.

## TDC read-out and hold

**Both select lines high after a held pair read alike.** The count outputs took their select from s5 and its complement from s1, the triggers of nodes 5 and 1. In the sweep's sixth window at tt the ring stopped with nodes 1 and 5 both held near 0.34 V. The node buffers, whose pull-down has two fins, read both nodes as high, so over the off-time b1 fell to 0.05 V and s1 flipped about 100 ps after the window closed, while s5 stayed high. With both select lines high the pick gates pulled every count bit low, and the pins read 5 against 21. The complement of the select now comes from s5 through an inverter, so the select always agrees with ph1, the bit of the state that the logic decodes from the same trigger. The sweep deck alone read no miss at offsets of -66.1, -66.0 and -65.9 ps (seed 1, tt, transistors), where -66.1 ps read 5 against 21 before. The sweep in the tdc bench reads the figures given under the last entry below.

**What moves a held node over the off-time.** A run of the whole cell at tt with the 4 ns period (sweep windows, seed 1, transistors) shows the held pair of each window moving by 10 to 40 mV between 0.3 and 3.5 ns after the window closed, and the other nodes by a few mV. A held pair sits on the steep part of its transition, where 30 mV is about 0.4 ps of ring phase. The rails of the held stage float, and they keep settling towards the held nodes through the keepers and drivers, which are partly on at a node near mid-supply. Three changes were tried against the hold rows, each with the hold runs of the tdc bench alone (seed 1, cut and full period, transistors):

| attempt | tt | ff at 125 C |
|---|---|---|
| cell before these attempts | 0.809 ps | 1.250 ps |
| 1: rail switches of SRAM threshold, four fins | | 1.330 ps |
| 2: keepers of SRAM threshold | 0.583 ps | 1.076 ps |
| 3: both | | 1.098 ps |

The switches' leakage is not what moves the held nodes, since attempt 1 made no difference. Attempt 2 weakened the path through the keepers and cut the figure, but at ss and 125 C the weaker keepers no longer held the two halves of each stage together. The ring's steps then ran unevenly, from 15.9 to 22.9 ps, and the characterisation in the tdc bench stopped because the counts after its windows fit no single offset. Attempt 3 kept that weakness. The keepers stay at regular threshold, and the hold rows stay missed, with the figures under the last entry below.

**The period error bound is not given at 125 C.** The bound adds the worst error of the 64-window runs in both orders to the hold figure, and the bench runs those only at 25 C. Four more 64-window runs at 125 C would cost about 7 core-minutes, so the bench prints no bound there.

**The hold figure is not an artefact of the time step.** The hold runs of the tdc bench alone at tt (seed 1, transistors) read 0.846 ps at a maximum step of 1 ps against 0.809 ps at the bench's 3 ps, with each window's change of loss within 0.4 ps of the 3 ps run. The full-period run cost 349 core-seconds at 1 ps.

**The hold runs cannot take a 4.5 ps step either.** At a maximum step of 4.5 ps the hold runs at tt finished and saved 35% of their CPU (21 and 90 core-seconds), but the cut period's losses moved by up to 0.5 ps and the hold figure read 0.567 ps against 0.809 ps at 3 ps, so the runs keep 3 ps.

**Figures of the cell with the read-out fix.** The tdc bench (transistors, seeds 1 and 17) gives:

| figure | tt | ss | ff |
|---|---|---|---|
| sweep_misses | 0 | 0 | 0 |
| hold_ps | 0.809 | 0.577 | 0.254 |
| hold_hot_ps (125 C) | | | 1.250 |
| period_error_bound_ps | 0.937 | 0.713 | 0.631 |
| error_ps | -0.128 | +0.135 | -0.378 |
| bench CPU, core-minutes | 13.50 | 13.92 | 17.82 |

The read-out fix leaves the ring and its timing path as they were, so every figure but the sweep's is the same as before it. The ff run shared the machine with other runs, and its CPU is higher for it (14.08 core-minutes before), with the seed 1 runs and the sweep taking 40 to 60% more with the same figures. The hold rows stay missed at tt, at ss and at ff and 125 C, and the bench still costs more than its share, since no shorter run held against the longer one.

**Reference cut at code 0 undone for cost.** Cutting both unit references at code 0 took the leakage step at ss out of the sign step (0.05 to 0.09 ps to 0.000 ps), but it doubled the cost of every balance run above code 0. Seed 5 of the offset bench at tt took 237 core-seconds with the cut and 114 without it, with the same offsets (offset bench by hand on seeds 5 and 6, transistors), because the balance starts interpolate the reference nodes between the idle points at code 0, where the references are now cut, and code 31, where they are on. The cut is undone, and the sign step at ss stays at up to 0.09 ps against the 0.2 ps row. Starts taken from an idle point at code 1 as well as 0 and 31 would let the cut return at no cost.

**A longer step for the restart runs.** A 6 ps maximum step gave the restart within 1 ps of a 2 ps step at half the CPU from the odd-high latch (band 15 at 0.20 V, ss and -40 C, and band 0 at the top, ff and -40 C), but from the even-high latch in band 0 at ff and -40 C the run stopped at 0.47 ns on a too-small time step at vctrl (the whole run of commit a7af8d4, stopped for it). The restart runs are back at 2 ps, where all four of them ran at every condition.

## Model comparison

**A halved up source does not move the model.** With the pump's up source Npsrc at 50 fins in place of 100, the model bench at tt (a patched copy, the blocks on transistors and the bandwidth from the fitted model, 3.1 core-minutes) fitted an up current of 112.6 uA and down 112.5 uA, and the bandwidth read 7.912 MHz against 7.917 MHz in the whole signoff run of 076dc92. The servo moves the source's gate until the up current equals the sink's, so a slip in the up source's size is corrected by design and cannot fail bandwidth_typical. The circuit fault of the model bench halves the main sink instead (every device of its stack at half the diode's fins). The model bench at tt on that copy fitted 56.9 and 56.4 uA and read 4.327 MHz with 54.91 degrees (3.0 core-minutes), outside 7.2 to 8.8 MHz.

**The XSPICE detector missed its first reference edge.** With the first edges 20 ps into the model run, the dn flop set on the fb edge but the up flop never set on the ref edge at 70 ps, nor on a test edge at 207 ps, so dn stayed on and the loop ran away. From 100 ps on the model ran as expected, so the model starts 100 ps before the earlier first edge. Why the first tens of picoseconds lose an edge is not found.

**The model's pump turns on 30 ps after an edge.** The start state that the ten-cycle run gives can lie after the first fb edge, with dn already on, so the comparison carries the filter back to its start with the model's own pump and filter. Carried back from the edge times alone, vctrl stood 1.1 mV off, and a model record read 11.3% against the same model started from its own state at the first ref edge. The detector's clock delay (20 ps) and half the switch's ramp (10 ps) now delay each branch, and the same case reads under 2% (tests/test_compare.py).

**The fb threshold lags the divided phase.** A first fb edge placed 50 ps ahead of the first ref edge read 47.4 ps ahead, and one placed 20 ps behind read 22.6 ps behind, because the divided output reaches the threshold through its 3 Ohm and 1 pF. The comparison runs the model twice and places the first edge again by what the first run missed, which leaves it within 0.01 ps.

**The known answer for Icp times 1.6 reads 25.1%.** Started in lock with fb 50 ps ahead, the tt fit against a copy with 1.6 times its pump currents reads 25.11% at the model's 50 ps maximum step and 24.91% at 10 ps. The former comparison, with 60 lead cycles and each run's own static offset subtracted, reads 26.93% for the same pair (27.10% at 181 uA), because the model locks about 1.7 ps early and so meets a first error near 51.7 ps, and because the two copies lock at different offsets. The test holds the comparison to 27 +- 2% and passes with 0.11% to spare.

## TDC zero measurement

This is the third attempt at the calibrations that end more than half a unit from zero (see Offset bench above). The crossbar's fb gates take ref through a pass gate of their own in the zero mode, so one edge runs through all four paths, and rtl/cal.sv subtracts the zero that it reads there from every later reading. The figures below on the crossbar alone come from the crossbar deck (bench/tdc_xbar.sp) run by hand at tt on seeds 1 to 20, once in use and once in the zero mode, on transistors. The residual is the reading in use less the reading in the zero mode, which is what the logic is left with. The crossbar before this change read 0.115 ps sigma in use (tdc bench at tt).

**Pass gates on shared gate drivers.** With the four pass gates' gates on two shared two-fin drivers, the passing edges kick the drivers' outputs, and how much depends on which pass gates hang on each. The nominal part read -0.05 ps in use and -0.11 ps in the zero mode, and with load dummies added on the same drivers -1.10 and -0.32 ps. Each pass gate was then given its own pair of six-fin drivers, and the nominal part read under 0.01 ps in either mode.

**A slower edge in the zero mode.** In the zero mode ref drives both sets of gates, so its edge is slower than in use, and the gates' own mismatch reads differently. Seed 19 with only the crossbar and merge gates seeded read +0.26 ps in use and +0.42 ps in the zero mode with 16-fin pass gates. A pass gate and a copy of the gate load on each input, on in use and off in the zero mode, kept the load the same in both modes and cut that difference to 0.02 ps, but doubled each input's load and raised the reading in use to 0.32 ps sigma (16-fin pass gates) and 0.39 ps (32 fins). The load dummies were left out.

**Mismatch of the pass gates.** What the zero cannot see is the mismatch between the two pass gates on fbx. The residual's sigma over the 20 seeds was 0.235 ps with 8-fin pass gates, 0.144 ps with 16 fins, 0.131 ps with 24 and 0.139 ps with 32, where the slower edge grows with the pass gates' diffusion, and 0.112 ps with 16-fin low-threshold pass gates, the variant that was run in the benches (worst -0.27 ps, seed 19). A pass gate into a small two-inverter buffer in front of each set of gates read 0.157 and 0.179 ps (6 and 18, 4 and 12 fins), with up to 1.25 ps in use from the buffers' own mismatch. The pass gates also add their mismatch to the reading in use, now 0.191 ps sigma and +0.45 ps worst (seed 17) against 0.115 ps and +0.25 ps before, inside the tdc_crossbar row's 1 ps.

**Nine windows did not fit one quantisation offset.** The characterisation run adds two windows in each order in the zero mode. With nine windows, the ring phase taken from the long window's stage fell about 0.13 of a stage a window behind the count, and seeds 5 and 11 at tt left no offset that fit every count (offset bench at tt, transistors). The offset was then fitted to the first four windows, as it was before.

**Third attempt at the calibrations that end more than half a unit out (open).** With the zero subtracted, the offset bench (`signoff sim` at commit e0696ee at tt and f52ab9e at ff, 20 seeds each, detector and pump on transistors, each seed's TDC from its transistor characterisation, logic in Icarus) gives:

| figure | tt before | tt | ff before | ff |
|---|---|---|---|---|
| failed_seeds | 6 | 2 (seeds 4, 18) | 2 | 3 (seeds 7, 15, 19) |
| cal_steps | 3 | 3 | 3 | 3 |
| after_trim_ps | | -1.07 | | +0.83 |
| tdc_zero_ps | 0.36 | +0.60 | 0.19 | -0.46 |
| zero_measured_ps | | +0.71 | | +0.37 |
| zero_residual_counts | | -3 (seed 19) | | -4 (seeds 2, 4) |
| core_minutes | | 36.4 | | 45.0 |

The "before" figures are those of the whole signoff run of 076dc92. The zero that the logic subtracts leaves up to 3 counts at tt and 4 at ff, 0.37 ps, against the quantisation of two readings, less than 2 counts, so the tdc_zero_residual row misses. At ff the residual leans one way (11 of 20 seeds read the zero mode higher than the reading at zero offset, by up to 4 counts, and two lower by one count), which the slower edge on ref in the zero mode would give, while at tt it spreads from -3 to +2 counts about zero. At ff 8 of the 20 characterisations ran again at 2 ps, which is most of the bench's rise in CPU. Seed 4 at tt shows how a residual near half a unit still lands on the worse code: its first reading less the zero was 149 counts and its second 7 counts, so step two asked for 11 x 149 / 156 = 10.506 units and rounded to 11, where the balance says 10.41, and the second reading carried the seed's residual of -2 counts. The zero measurement took failed_seeds at tt from 6 to 2 but not to 0, and at ff from 2 to 3. Three recorded attempts have not met cal_steps and cal_failed_seeds. The pass gates' mismatch and the changed edge in the zero mode set what is left, and the next step would be a zero mode whose input edge matches the edge in use without doubling the load on ref and fb, which none of the variants above did.

**The zero's own count error.** In the tdc bench at tt (`signoff sim` at commit f52ab9e, transistors), the worst crossbar seed is 17, and its 64-window runs in the zero mode held windows of 123.54 and 121.90 ps after the first, which read +0.82 ps, as the characterisation's 123.51 and 121.92 ps do. Their counts, 514 and 505, read +1.07 ps, 2 counts more than the windows give, and the characterised seed's counts differ from them by -3 counts, so tdc_zero_fit misses its 2 counts. The ring's loss in a window depends on the phase at which the window ends (the sweep's losses spread over 2.4 ps), and a run of 64 windows of one length walks its own set of phases, so each run's count carries its own error of a count or two, which a zero measured from two more runs adds to rather than removes. Seed 17's reading near -29.6 ps was +0.45 ps off without the zero and -0.62 ps off with the zero of its own zero-mode runs subtracted. The zero mode therefore helps only where the crossbar's error is larger than that count error, and the hold of the ring's phase (tdc_hold, 0.731 ps at tt in the same run) is where the rest lies. The zero-mode runs cost 119 and 121 core-seconds, and the bench 18.9 core-minutes at tt against 13.5 before.

**The same at ff, and what the pass gates cost the TDC's own rows.** In the tdc bench at ff (`signoff sim` at commit f52ab9e, transistors) seed 17's zero-mode counts, 489 and 484, read +0.46 ps and lie 1 count from the characterised seed's, and its reading near -32.3 ps was -0.14 ps off without the zero and -0.32 ps off with it. The characterisation of seed 17 and one of its full runs stopped on the time step at 3 ps and ran again at 2 ps. The pass gates' mismatch raised the TDC's own errors, so tdc_period_change, met before at tt (0.937 ps) and ff (0.631 ps), now misses at both:

| figure | tt before | tt | ff before | ff |
|---|---|---|---|---|
| crossbar_worst_ps | +0.250 | +0.446 | +0.191 | +0.318 |
| crossbar_sigma_ps | 0.115 | 0.191 | 0.082 | 0.139 |
| error_ps | -0.128 | +0.451 | -0.378 | -0.611 |
| fit_error_ps | | +0.245 | | +0.754 |
| hold_ps | 0.809 | 0.731 | 0.254 | 0.667 |
| hold_hot_ps | | | 1.250 | 1.392 |
| period_error_bound_ps | 0.937 | 1.183 | 0.631 | 1.278 |
| zero_fit_counts | | -3 | | -1 |
| error_after_zero_ps | | -0.621 | | -0.322 |
| bench CPU, core-minutes | 13.50 | 18.87 | 17.82 | 21.96 |

The "before" figures are those under TDC read-out and hold above.

**The zero mode was undone.** It met neither cal_steps nor cal_failed_seeds, it took tdc_period_change from met to missed at tt and ff and tdc_hold from met to missed at ff, and it cost the offset and tdc benches 4 to 9 core-minutes a corner. The cell, the logic and the benches are as they were before it. cal_steps and cal_failed_seeds stay listed with the figures of the last whole signoff run and three recorded attempts: the crossbar sized for its mismatch, one balance at code 0, and this zero measurement.

## TDC read at both ends of each window

This is the fourth attempt at the hold rows, after the three changes to the cell under TDC read-out and hold. rtl/tdc_meas.sv now samples the TDC's pins twice for every window: on the rising reference edge that opens it, before the ring moves, and on the falling edge half a period later, once the count has settled. Each window adds the steps between its own two reads, so a step that the held ring makes between the falling edge and the next rising edge is left out of the count. The tdc bench reads its runs the same way from the ring's steps: at the rising reference edge nearest each window's opening and half the 4 ns period after it. At the cut period the next window comes first, so both reads fall together there, and a hold run's window gains a whole stage of loss for each step between the reads.

**No step fell between the reads.** In the tdc bench at commits 480e155 (tt) and 916cc60 (ss and ff), every hold window at the full period read no step between the falling edge and the next rising edge, so every figure is the same as before the change (`signoff sim signoff/mesaclk.toml tdc --corner C`, transistors):

| figure | tt | ss | ff | ff at 125 C |
|---|---|---|---|---|
| steps between the reads, twelve windows | 0 | 0 | 0 | 0 |
| hold_ps, hold_hot_ps | 0.809 | 0.577 | 0.254 | 1.250 |
| error_ps | -0.128 | +0.135 | -0.378 | |
| fit_error_ps | +0.245 | +0.328 | +0.471 | |
| period_error_bound_ps | 0.937 | 0.713 | 0.631 | |
| sweep_misses | 0 | 0 | 0 | |
| bench CPU, core-minutes (ngspice) | 10.66 | 9.34 | 10.19 | |

The 64-window counts read window by window are 2 lower than the ring's count since the supply ramp, because two ring nodes are counted as they rise with the supply before the clear. Both orders and the characterisation lose the same 2, so no reading moves.

**Why the logic cannot see the hold.** The logic reads whole stages through the Schmitt triggers. In the full-period hold run at tt (seed 1, transistors), the held nodes of ring nodes 4 to 7, which give ph0 to ph3, moved by 0 to 11 mV between the falling edge and the next rising edge. With about 35 mV/ps of slope on a running transition, that is up to 0.3 ps of ring phase, and in most windows the node crept back towards the level it came from. The trigger's hysteresis keeps a node that creeps back by a few millivolts from reading as a step back, and no node crept forward across a threshold. Most of the movement also comes before the falling edge (a held pair moved 38 mV in the first 1.85 ns and 6 mV more by 3 ns). What the off-time changes is the part-stage that the held pair and its floating rails carry into the next window, and a reading of whole stages leaves that in the count whenever it is taken.

**What a reading at the reference edges can reach.** The falling edge is the earliest the logic can read after a window. Hold runs at a 2 ns period, whose windows open where the falling edge would read, stand for a reading that could see the part-stage there. Against the bench's cut-period runs they read 0.491 ps at tt, 1.282 ps at ss and 0.442 ps at ff and 125 C (hold runs by hand on the bench's decks and offsets at commit deac1cd, seed 1, transistors, 70, 57 and 53 s CPU). The figure does not fall steadily with the off-time. As the hold moves the ring, a window's end walks to another part of its stage (at ss two windows ended a stage earlier at 2 ns than at 0.5 ns), and the ring's loss changes by up to 3.1 ps over one ring period (the sweep's loss_spread_ps at ss), so a small walk can move a window's loss by a picosecond. Even a reading of the part-stage at the falling edge would therefore miss the row at ss.

**A step between the reads costs resolution.** Once a step falls between the reads, the count no longer runs on from one window to the next, and the part-stage of that window is quantised on its own. In the measurement testbench (tb/tdc_meas_tb.sv), windows of 7.29 stages with a held phase that moves on by 0.11 stage after each falling edge read 461 in 64 windows against 466.6, and the ring itself moved on 473.

**The start read is taken as the window opens.** The rising edge that opens a window also samples the pins, so the capture flops must take their clock before the ring's first step reaches ph0 to ph3. In the hold runs the first step came 83.8 ps after ref at tt, 118.4 ps at ss, 62.5 ps at ff and 74.4 ps at ff and 125 C (normal order, seed 1, transistors). In the swapped order fb opens the window and may lead ref by the offset, so at ff about 30 ps of that is left for the clock's latency and the flop's hold time. This was not checked in the flow here.

**The offset bench on the new logic.** The offset bench hands the logic counts through the behavioural TDC, which now steps its ring through each window after a latency of 80 ps. At tt (`signoff sim` at commit ebaed6e, 20 seeds, detector and pump on transistors, logic in Icarus) it gives after_trim_ps +0.99, before_trim_ps -17.35, cal_steps 3 and failed_seeds 6 (seeds 2, 4, 6, 7, 9 and 17, the same six as in the whole signoff run of 5769ed6), tdc_zero_ps 0.36 and 20.5 core-minutes. That run was held to two cores with its four workers on a loaded machine, so its CPU time is not a fair measure of the bench's cost.

**Outcome.** The hold rows stay missed with the figures above. The reading at both ends removes only a step that a trigger shows between the two reads, and none did at any corner. The next step lies in the cell, whose held part-stage must stay put over the off-time.

## Calibrations that end more than half a unit out: analysis

cal_steps and cal_failed_seeds count a seed whose calibration ends more than half of its own unit from zero as a failed calibration. The three attempts on them are recorded above (the crossbar sized for its mismatch under TDC crossbar and hold, one balance at code 0 under Charge pump sign at code 0, and the zero measurement under TDC zero measurement), and both rows stay listed. This section gives the reason that no further attempt within the specification is expected to meet them with this TDC and these units.

One unit is 1% of the reset pulse, about 1.63 ps at tt. After the best code the residual is spread evenly over plus and minus half a unit, so any reading error e in the logic's second step puts a seed on the worse code when its residual lies within e of the midpoint between two codes, which happens with a probability of about 2e/u. The TDC's reading error after the swap is its zero error (0.00 to 0.36 ps over the seeds below) plus up to one count (about 0.12 ps), so e is about 0.24 ps, or 0.15 u, and about 30% of the seeds are expected on the worse code: six of 20 at tt is that figure. For at most one seed in 20 with 90% confidence, e would have to be near 4 fs. The units also differ from their branch's mean by up to 28%, 21% and 36% at tt, ss and ff (unit_step_pct), so rounding with the fitted mean unit can leave a seed 0.7 of its own unit out even with a perfect reading. A second step over 128 windows in place of 64 halves only the count term, to about 4.5 expected misses, and adds 0.26 us to calibration.

The figures below come from the offset bench in the whole signoff run of commit 61bffb4 (`.ci/run` on a clean clone, with the logic's reading at both ends of each window). The pump's balance runs are transistors, each seed's TDC counts come from its own transistor characterisation, and the logic runs in Icarus. The unit is the seed's mean unit over its applied code, (after - before) / code, and 1% of the reset pulse for a seed left at code 0. A seed fails, and counts as 3 steps, when its offset after trim is more than half of that unit from zero.

At tt (reset pulse 163.3 ps):

| Seed | vctrl (V) | Before (ps) | TDC at zero (ps) | Code | Unit (ps) | After (ps) | After (units) | Counted steps |
|---|---|---|---|---|---|---|---|---|
| 1 | 0.200 | -7.21 | +0.12 | 4 down | 1.76 | -0.17 | -0.10 | 2 |
| 2 | 0.350 | -14.01 | -0.24 | 10 down | 1.50 | +1.01 | +0.67 | 3 |
| 3 | 0.500 | -1.14 | +0.00 | 1 down | 1.47 | +0.33 | +0.22 | 2 |
| 4 | 0.200 | -17.35 | -0.35 | 11 down | 1.67 | +0.98 | +0.59 | 3 |
| 5 | 0.350 | -8.95 | +0.00 | 6 down | 1.54 | +0.28 | +0.18 | 2 |
| 6 | 0.500 | -8.98 | +0.24 | 5 down | 1.61 | -0.95 | -0.59 | 3 |
| 7 | 0.200 | -8.85 | -0.36 | 6 down | 1.62 | +0.88 | +0.54 | 3 |
| 8 | 0.350 | +13.91 | -0.12 | 9 up | 1.47 | +0.71 | +0.48 | 2 |
| 9 | 0.500 | +2.12 | -0.25 | 1 up | 1.26 | +0.86 | +0.68 | 3 |
| 10 | 0.200 | -11.50 | +0.12 | 8 down | 1.48 | +0.36 | +0.24 | 2 |
| 11 | 0.350 | -6.85 | +0.00 | 4 down | 1.65 | -0.23 | -0.14 | 2 |
| 12 | 0.500 | -3.42 | +0.00 | 2 down | 1.50 | -0.41 | -0.27 | 2 |
| 13 | 0.200 | +4.12 | -0.12 | 3 up | 1.38 | -0.02 | -0.01 | 2 |
| 14 | 0.350 | +1.75 | -0.12 | 1 up | 1.50 | +0.25 | +0.17 | 2 |
| 15 | 0.500 | -9.24 | -0.12 | 6 down | 1.57 | +0.20 | +0.13 | 2 |
| 16 | 0.200 | -2.42 | +0.12 | 1 down | 1.76 | -0.66 | -0.38 | 2 |
| 17 | 0.350 | -8.25 | +0.36 | 5 down | 1.47 | -0.91 | -0.62 | 3 |
| 18 | 0.500 | -8.97 | +0.00 | 6 down | 1.56 | +0.39 | +0.25 | 2 |
| 19 | 0.200 | -3.53 | +0.12 | 3 down | 1.27 | +0.27 | +0.21 | 2 |
| 20 | 0.350 | -4.76 | +0.00 | 3 down | 1.90 | +0.93 | +0.49 | 2 |

At ss (reset pulse 200.8 ps):

| Seed | vctrl (V) | Before (ps) | TDC at zero (ps) | Code | Unit (ps) | After (ps) | After (units) | Counted steps |
|---|---|---|---|---|---|---|---|---|
| 1 | 0.200 | -9.18 | +0.17 | 4 down | 2.12 | -0.69 | -0.33 | 2 |
| 2 | 0.333 | -15.62 | -0.33 | 9 down | 1.72 | -0.10 | -0.06 | 2 |
| 3 | 0.465 | +0.33 | +0.17 | 0 down | 2.01 (1% of the reset pulse) | +0.33 | +0.16 | 1 |
| 4 | 0.200 | -23.87 | -0.16 | 12 down | 1.97 | -0.27 | -0.14 | 2 |
| 5 | 0.333 | -11.24 | -0.17 | 6 down | 1.80 | -0.45 | -0.25 | 2 |
| 6 | 0.465 | -16.86 | +0.33 | 9 down | 1.83 | -0.39 | -0.21 | 2 |
| 7 | 0.200 | -13.63 | -0.33 | 7 down | 1.98 | +0.20 | +0.10 | 2 |
| 8 | 0.333 | +16.56 | -0.17 | 10 up | 1.63 | +0.28 | +0.17 | 2 |
| 9 | 0.465 | +4.85 | -0.17 | 3 up | 1.44 | +0.53 | +0.37 | 2 |
| 10 | 0.200 | -16.83 | +0.34 | 9 down | 1.84 | -0.29 | -0.16 | 2 |
| 11 | 0.333 | -7.01 | -0.17 | 4 down | 1.85 | +0.40 | +0.22 | 2 |
| 12 | 0.465 | -9.33 | -0.16 | 5 down | 1.74 | -0.61 | -0.35 | 2 |
| 13 | 0.200 | +1.84 | +0.00 | 1 up | 1.72 | +0.12 | +0.07 | 2 |
| 14 | 0.333 | -0.54 | -0.17 | 0 down | 2.01 (1% of the reset pulse) | -0.54 | -0.27 | 1 |
| 15 | 0.465 | -9.81 | -0.33 | 5 down | 1.85 | -0.57 | -0.31 | 2 |
| 16 | 0.200 | +7.11 | +0.17 | 4 up | 1.80 | -0.09 | -0.05 | 2 |
| 17 | 0.333 | -9.55 | +0.33 | 5 down | 1.75 | -0.82 | -0.47 | 2 |
| 18 | 0.465 | -14.31 | +0.00 | 7 down | 1.84 | -1.42 | -0.77 | 3 |
| 19 | 0.200 | -6.97 | +0.16 | 4 down | 1.60 | -0.57 | -0.36 | 2 |
| 20 | 0.333 | -5.80 | +0.00 | 3 down | 2.17 | +0.71 | +0.33 | 2 |

At ff (reset pulse 133.7 ps):

| Seed | vctrl (V) | Before (ps) | TDC at zero (ps) | Code | Unit (ps) | After (ps) | After (units) | Counted steps |
|---|---|---|---|---|---|---|---|---|
| 1 | 0.200 | -6.28 | +0.09 | 4 down | 1.46 | -0.44 | -0.30 | 2 |
| 2 | 0.367 | -12.92 | +0.00 | 10 down | 1.29 | -0.03 | -0.02 | 2 |
| 3 | 0.535 | -0.86 | +0.09 | 1 down | 1.18 | +0.32 | +0.27 | 2 |
| 4 | 0.200 | -13.96 | +0.00 | 10 down | 1.38 | -0.19 | -0.14 | 2 |
| 5 | 0.367 | -7.72 | +0.09 | 6 down | 1.26 | -0.14 | -0.11 | 2 |
| 6 | 0.535 | -4.42 | +0.19 | 3 down | 1.34 | -0.41 | -0.31 | 2 |
| 7 | 0.200 | -7.17 | +0.00 | 5 down | 1.34 | -0.45 | -0.33 | 2 |
| 8 | 0.367 | +14.04 | +0.10 | 11 up | 1.31 | -0.42 | -0.32 | 2 |
| 9 | 0.535 | +1.11 | +0.10 | 1 up | 0.99 | +0.12 | +0.12 | 2 |
| 10 | 0.200 | -9.26 | +0.19 | 7 down | 1.22 | -0.71 | -0.58 | 3 |
| 11 | 0.367 | -6.42 | +0.09 | 5 down | 1.38 | +0.47 | +0.34 | 2 |
| 12 | 0.535 | -1.42 | +0.09 | 1 down | 1.41 | -0.01 | -0.01 | 2 |
| 13 | 0.200 | +3.87 | +0.00 | 3 up | 1.17 | +0.37 | +0.32 | 2 |
| 14 | 0.367 | +3.67 | +0.00 | 3 up | 1.42 | -0.58 | -0.41 | 2 |
| 15 | 0.535 | -8.28 | +0.09 | 6 down | 1.31 | -0.42 | -0.32 | 2 |
| 16 | 0.200 | -3.23 | +0.09 | 2 down | 1.47 | -0.30 | -0.20 | 2 |
| 17 | 0.367 | -7.05 | +0.18 | 6 down | 1.21 | +0.19 | +0.16 | 2 |
| 18 | 0.535 | -7.44 | +0.09 | 6 down | 1.26 | +0.10 | +0.08 | 2 |
| 19 | 0.200 | -2.56 | +0.09 | 2 down | 1.02 | -0.51 | -0.50 | 3 |
| 20 | 0.367 | -3.97 | +0.00 | 2 down | 1.67 | -0.63 | -0.38 | 2 |

Nine of the 60 seeds fail. At tt seeds 2, 4, 6, 7, 9 and 17 end 0.54 to 0.68 of their own units from zero, so the other code would have left each 0.32 to 0.46 of its unit out on the other side. Each lies within 0.18 of a unit of the midpoint between two codes, as a reading error of about 0.15 of a unit predicts, and they are the same six seeds as in the whole signoff run of 5769ed6. At ff seeds 10 and 19 end 0.58 and 0.50 of their units out, the same two as in that run. At ss seed 18 ends 0.77 of its unit out with code 7 down, where code 8 would have left about 0.23 of a unit, which is the spread of the units about their mean rather than the TDC's reading. No seed at ss failed in the run of 5769ed6, and this run differs from it in the pump's catch path for the trim servo and in the logic's reading at both ends of each window. The offset after trim is at most 1.42 ps (ss), which meets offset_after_trim's 10 ps and the tight 5 ps with a wide margin, and every calibration ends in one or two steps of the logic, so the rows miss only by their definition of a failed calibration at half a seed's own unit.

## Settling run

**Where the time went.** The settling run of the whole signoff run of 076dc92 took 1715 s at tt for 106 cycles and 49,163 time points, about 460 a cycle. A 12-cycle run of that deck from its own start (tt, `rusage all`) took 6,042 accepted and 2,259 rejected points and 26,064 Newton iterations, about 4.3 a point, at 8.1 ms an iteration, 88% of it in the device load. The detector, pump and bias hold 707 BSIM-CMG devices, 506 of them in the pump. About 270 points a cycle fall in the 400 ps after the ref edge, where the reset chain and the pump switch at steps near 1 ps that the truncation error sets with chgtol at 1e-18, about 75 on the approach to the fb edge, where the oscillator model halves the step, and about 70 at the falling edges of ref and fb. Between the edges the step reaches its 100 ps maximum within a few points, so the quiet part of a cycle costs about 30 points.

**Threshold delay of 1 ps stopped the run.** With abstol at 1 nA, the run from the new start stopped at 14.80 ns on a time step of 1e-22 s at an fb edge ("cause unrecorded"), and so did a run stopped and resumed at 13.2 ns. The fb threshold's delay of 1 ps equals the least step that the oscillator model allows at its edge. At 5 ps the same run went through. The threshold's delay does not move the settled phase, because the phase error is read at the detector's fb input after it.

**Chgtol 1e-16, reltol 3e-3 and trtol 25.** Each stopped the 12-cycle run on a time step of 1e-22 s at an fb ramp, at 1.31, 3.24 and 1.29 ns, with the threshold's delay still at 1 ps. Chgtol 1e-16 stopped again at 4.84 ns with the delay at 5 ps.

**Smooth fb without the bridges.** Driving the fb inverter straight from the model's divided output, with no threshold and ramp, stopped the run at 0.74 ns on a too-small time step. The model bounds the step only where the divided phase passes a whole cycle, not at the half cycles, where the output's other edge lies.

**Stopping on the 10 ps band alone.** A run from 5 mV and -0.25 ns that stopped at the first check whose last 20 cycles lay within 10 ps of their mean ended at cycle 45 with a final phase of -12.19 ps and a hold of 11.54 ps peak to peak (511 s of CPU). The same start run for 61 cycles without checks gave -7.18 ps and 3.24 ps (629 s). The filter's slow mode (the zero's time constant is about 20 cycles) was still moving the phase, and the ten-cycle run takes the final phase as its static offset. The deck now also requires the means of the two halves of the held cycles to agree within 1 ps, and the start is placed where the model loop excites the slow mode least (the next note). At ss a run that stopped on 10 ps about the mean still held the end of the transient in its window (stopped after 35 cycles, 9.97 ps peak to peak), and so did a run that required 10 ps peak to peak. The held cycles must now span 5 ps at most, half the settling band.

**The slow mode sets the cycles.** From the former start (20 mV, +0.3 ns) the model loop comes within 1 ps of its final phase after 90 cycles at tt, and from any 5 mV start between -0.3 and +0.3 ns after 34 to 79. The slow mode left after the fast transient is nearly linear in the preset and the phase error, so one ratio of the two cancels it: 5 mV with -324 ps at tt (the model settles at cycle 20 and the deck's rule stops it at 45) and with -556 ps at ss. Where the phase error for 5 mV is under 200 ps (about -82 ps at ff with the fit of 076dc92), both are scaled up until it is 200 ps. The run is sized from the model as 1.2 times the cycle at which the deck's rule stops the model loop, plus ten.

**Resume between breakpoints.** A 16-cycle run with a maximum step of 400 ps stopped on a time step of 5e-22 s 40 ps after a resume at 41.80 ns, a point between breakpoints. With every stop placed on the ref source's falling-edge breakpoint the same run went through five resumes. The first stop breaks off `run` inside a Newton step ("too many iterations without convergence"), so it is taken 10 ps into the run.

**Longer steps between the edges.** Held against the 1e-18 run from 5 mV and -0.25 ns over the first 14 to 16 cycles (tt): chgtol 1e-17 took 4,796 points against 6,239 (23% fewer) at 4.5 iterations a point against 4.2, and 168 s of CPU, where the 1e-18 run's own cost a point gives about 176 s, with the phase errors within 1.3 ps and vctrl within 0.015 mV; a 400 ps maximum step took 5,135 points against 5,427 (5% fewer), within 1.3 ps and 0.025 mV. The quiet part of a cycle is already cheap, and the points at the edges are set by the kit cells' charges, so neither is kept. The run stays at chgtol 1e-18 and 100 ps, where it ran at every corner.

**The fb ramp at ff.** At ff (fit of the model bench at ff, 12.6 mV and -200 ps off lock) the run stopped at 26.77 ns, on the fb ramp of the sixth cycle, with a time step of 1e-22 s ("cause unrecorded"), after 645 s of CPU. The run had abstol at 1 nA. With abstol at its default of 1 pA, as in the deck of 076dc92, the same run went through (966 s of CPU). At 1 nA the truncation error allows longer steps, since abstol enters its tolerance. At tt the loop bench's run at 1 nA took 540 s of CPU and 18,143 points against 787 s and 22,822 points at 1 pA (driver run), with the same checks passed and failed and the same figures within 0.2 ps and 0.01 mV. The run therefore starts at 1 nA and runs once more at 1 pA when ngspice gives up on its step, as the divider bench does with its step. A 25 ps RC in place of the threshold and ramp, with no XSPICE in the fb path, stopped at 0.76 ns on the ref node at ff, as the straight drive had at tt.

**Figures of the settling run.** Each run starts on the model loop's fast path and stops on its own checks (transistor detector, pump, bias and filter around the fitted oscillator and divider model). The tt run is the loop bench's (`signoff sim` at tt, before the span was cut from 10 to 5 ps, which leaves its checks as they were), and the ss and ff runs come from a driver under each corner's signoff header and fit. The figures in parentheses are those of the whole signoff run of 076dc92.

| figure | tt | ss | ff |
|---|---|---|---|
| start off lock, vctrl and phase | 5.0 mV, -324 ps | 5.0 mV, -556 ps | 12.6 mV, -200 ps |
| cycles run, of at most | 50 of 64 (106) | 40 of 58 (150) | 55 of 76 (74) |
| settled at cycle | 20 (65) | 15 (98) | 30 (38) |
| final phase | -6.17 ps (-6.34) | -8.37 ps (-8.44) | -2.84 ps (-3.15) |
| hold, peak to peak | 2.68 ps (2.15) | 2.85 ps (1.66) | 2.28 ps (2.82) |
| lock vctrl, model's | 0.34088 V, 0.34090 V | 0.32546 V, 0.32545 V | 0.37700 V, 0.37700 V |
| CPU | 540 s (1715 s) | 420 s (1965 s) | 1148 s, 113 s of it at 1 nA before the retry (1271 s) |

The figures of 076dc92 are run times. In the runs here a settling run's run time and CPU differed by under 1%. The loop bench at tt took 40.7 core-minutes in all against 57.1, with locked = 1 and model_error_pct 40.5%. A driver run at tt held to 25 cycles read not settled (settled_cycle none, 330 s), so the lock row still fails on a run that ends before it settles.

**About 5 core-minutes a corner is not reached.** The settling run takes 7 to 9 core-minutes at tt and ss and 19 at ff, where the run at 1 nA gives up on its step and runs again at 1 pA. Three attempts are recorded above: the fast-path start with the stop on settling (the run of 106 cycles became 50 at tt), chgtol at 1e-17 (about 5% less CPU, not kept) and a 400 ps maximum step (5% fewer points, not kept), besides abstol at 1 nA, which is kept with its retry at 1 pA. About 88% of each iteration loads the 707 devices of the detector (100), pump (506) and bias (101), and the points at each edge are set by the truncation error on their charges, so what is left is the device count and the 20 held cycles, which this run does not change.

## Loop core

**The ff stop was trap's ringing, not the bias.** The core's open-loop run at ff and -40 C stopped at 1.94 ns with a too-small time step named on xcore.xbias.enb (the whole signoff run of 076dc92, and the same deck run again by hand in 86 core-seconds). ngspice names the first node in its list that fails to converge, and the bias's enable inverter output is the first node of the core that no source drives, so the name carries no information; in the new deck the stops are named on ref for the same reason. In the 40 steps before the stop, fb's step-to-step change reversed its sign at 92% of the points and the prescaler output's at 82%, which is trapezoidal ringing. The new deck with plain trap stopped the same way at tt (5 ps step, 1.12 ns, ref reversing at every point). Trap with xmu=0.4 damped it (fb reversing at 29% of the points) and ran the old ff deck to 3 ns, but it put the ring at 248.23 ps against 250.07 ps with plain trap (tt, 3 ps step), 0.74% fast, so it was dropped. From a full-supply start at ff, plain trap and trap with xmu=0.48 stopped 22 ps in at a 3 ps step, and at 5 ps so did trap with xmu 0.2 to 0.45, with chgtol 1e-16, rshunt 1e10 or trtol 3, and gear. Gear at a 3 ps maximum step runs the ff core through its start and its ring (250.08 ps at ff) and puts the tt ring at 250.31 ps, 0.1% slow, so the core deck runs gear. No cell changed.

**No longer step for the core runs.** Gear at 5 ps stops 8 ps into the ff run, and trap with xmu=0.4 stopped within a nanosecond of the ring's start at 4 and 5 ps (ff) and at 5 ps (tt). The core runs keep 3 ps, and the 5 ps step of the cost plan is not taken, so it saves nothing. At ff, gear at 3 ps also stopped the open-loop run at 7.5 ns, where 2 ps ran through with the same ring period (250.08 ps, 341 core-seconds for 10 ns), so a core run that stops on its time step is run again at 2 ps, and the closed run starts at the open-loop run's step. In the first two ff loop benches with this fallback, the 2 ps open-loop run still stopped on its time step at exactly its end time, with every point in place, once with the loop-enable source's corner there and once with it moved a reference period past the end. Each core run now goes 0.1 ns past the time it is measured over and is cut back to it, and only a stop before that time counts as a stop. Against a 1 ps run, gear at 3 ps puts the tt ring 0.12% slow (250.31 against 250.02 ps a period) and the first feedback edge 3.9 ps late out of 2.148 ns (the open-loop deck of the tt loop bench at commit fa91603, run by hand at 1 ps, 534 against 254 core-seconds). No ten-cycle run at 1 ps was made, because it would take about 90 core-minutes. The ten-cycle deck of that tt bench, run again by hand at 2 ps for five reference cycles with the same vctrl and reference (1516 core-seconds), gave phase errors of -63.5, -59.4, -52.5, -44.6, -37.1 and -30.3 ps against -61.5, -54.8, -45.6, -36.1, -27.2 and -19.4 ps at 3 ps, with 16 counts a period in both. The gap grows by about 2 ps a cycle, which is the ring about 0.05% faster at 2 ps than at the 3 ps that trimmed its vctrl, so the 3 ps run does not agree with a shorter step on its own. The open-loop run measures the ring at the closed run's own step, and the model comparison is anchored to it, so only the loop's response, not the step's frequency error, enters that comparison; a comparison of both steps each from its own open-loop trim was not run.

**An .ic state does not hold in the core.** The ten-cycle deck gave the Icp regulation's gate relative to a ramped supply, and Icp sat near 181 uA. Three starts were tried at tt:

| start | result |
|---|---|
| supply at vdd, .ic on every bias, pump and detector node from the pump-only operating point, absolute, and on every source node | the first step kicks cpr from 0.351 to 0.64 V and the regulation's tail node cpt from 0.48 to 0.22 V; Icp falls to 2 uA at 5 ns and is within 1% from about 24 ns (112.24 uA at 26 ns against 112.64 uA in the pump bench) |
| the same, with each node's first-step kick taken off its .ic | cpr starts near its value, but cpn and cpt do not, and Icp falls as before |
| power-up, every node at zero and a 100 ps supply ramp | the regulation settles in about 12 ns, but the pump's servo leaves the main source off, and Icp is 4 to 6 uA after 30 ns at tt and at ff |

The kick comes from the devices' internal drain nodes. ngspice reads .ic before the devices make those nodes, so they take no .ic and start at zero. An operating point of the whole core from nodesets on every node, as a way round uic, failed through gmin and source stepping. The core therefore starts from the first row, and the ring of the closed run starts at 26 ns. The open-loop run starts its ring at 3 ns: the ring's period held at 248.23 ps from its second cycle to the end of a 7 ns run while Icp rose from 2.8 to 32 uA, so the ring does not wait on the regulation.

**Icp now starts settled, and the cost went up.** The tt loop bench at commit fa91603 (`signoff sim`, transistors) gave Icp of 112.66 uA at the first reference edge and 112.84 uA at the end of the ten-cycle run, against 112.64 uA from the pump bench's operating point at 0.3409 V, with count_error 0, locked 1 and power_mw 4.393. It took 62.2 core-minutes, against 57.1 in the whole signoff run of 076dc92, and 40 minutes of wall time with the settling run beside the core chain, where the same runs one after another would take about 62. Each lever against the slower way, at tt:

| lever | before | after |
|---|---|---|
| one open-loop run, ring 7 ns | one run of 13.4 ns, 350 s | 254 s (10 ns, ring from 3 ns) |
| 5 ps maximum step | 3 ps | not taken, 5 ps stops the run |
| reference from a one-cycle balance, settling run in its own thread | settling run then core chain, about 60 minutes of wall time | balance 53 s, 40 minutes of wall time, same CPU |
| ring started at 26 ns for a settled Icp | ten-cycle run 1263 s, 15,200 points | 1612 s, 23,237 points, 8,682 of them before the ring starts |

The settling run took 1649 s of the 62.2 core-minutes. The open-loop run now stops 4 ns after its ring starts.

**ff and ss chains outside the bench.** The ff loop bench could not finish by the time the runs had to stop, so the core chain (`ten_cycles` of bench/loop.py at commit 47251c9) was run by hand at ff and ss on the whole signoff run's netlists, with the model's lock vctrl taken from the bench logs (0.3770 V at ff, 0.3255 V at ss) and no fit. At ss (3 ps), Icp was 89.03 uA at the first reference edge and 89.14 uA at the end against 89.03 uA from the pump bench, every period held 16 counts, the loop corrected the step, power was 3.503 mW, and the chain took 29.2 core-minutes (ten-cycle run 1541 s, open-loop run 167 s). At ff (2 ps, after 3 ps stopped the open-loop run at 6.0 ns in the bench), Icp was 146.85 uA at the first reference edge, 0.97% under the pump bench's 148.29 uA and so only just inside the 1% check, and 148.95 uA at the end; every period held 16 counts, the loop corrected the step, power was 6.116 mW, and the chain took 46.1 core-minutes (ten-cycle run 2454 s for 34,731 points). At ff, vctrl fell from 0.3768 V to 0.3751 V between the start and the first reference edge, against 0.3267 to 0.3263 V at ss. These runs give no locked figure, because the bench's settling run and figures were not part of them.

**A start from a held operating point.** The fourth start removes the 26 ns wait. A short run of the core from uic with the ring off (0.5 ns, 11.2 s of CPU at tt) gives every node's voltage, the bias, pump and detector nodes are replaced by their own operating point, and the run proper starts without uic, with .ic on all 1,221 nodes. ngspice then solves the operating point with those nodes held, so the internal drain nodes start where they belong and nothing kicks the regulation. In the tt loop bench at commit 02dbfa8 (`signoff sim`, transistors, before the shorter settling run and the new comparison were merged) Icp read 112.65 uA at the open-loop run's ring start and at its end, and 112.65 and 112.76 uA at the ten-cycle run's first reference edge and end, against 112.64 uA in the pump bench. The ring now starts at 0.3 ns in both runs. The open-loop run took 135 s (1,461 points) against 254 s, and the ten-cycle run 1,298 s (14,661 points) against 1,612 s (23,237). The bench read count_error 0, power_mw 4.393, locked 1 and 56.4 core-minutes, 28.4 of them in the former settling run. At ff the open-loop run went through at 3 ps with Icp at 148.29 and 148.31 uA, but the ten-cycle run stopped on its time step at 2.59 ns, just after the first pump pulse, so the bench runs the open-loop run again at 2 ps and the closed run at the same step.

**The step with the held start.** Against the open-loop run at 1 ps from the same start at tt (4,426 points), the ring runs 0.12% slow at 3 ps (1,495 points), 0.21% slow at 4 ps (1,127) and 0.31% slow at 5 ps (908), and the first fb edge comes 3.5, 5.9 and 8.4 ps late. At 6 ps the open-loop run stops. The ten-cycle run at 5 ps stopped at 2.0 ns. At 4 ps it went through (11,201 points against 14,696 at 3 ps), but with vctrl trimmed at 3 ps its errors drift 13.6 ps from the 3 ps run's over ten cycles, which the ring's slower frequency at 4 ps gives, so 4 ps would need its own open-loop trim and a hold against a 1 ps closed run (about 90 core-minutes), which was not run. The core runs stay at 3 ps.

## Offset bench cost

The budget gives the offset bench 70 core-minutes for three corners. The whole signoff run of 5769ed6 took 31.9, 30.6 and 36.6 core-minutes at tt, ss and ff. At tt, 101 one-cycle balance runs of 13 to 15 s each took about 1,360 core-seconds of the 1,914, the 20 TDC characterisations 238 s, the twelve idle operating points of the part without mismatch 84 s, the corner's band search, tuning and reset runs 132 s, and the 40 operating points of the seeds 10 s.

**Parse and setup are not where the time goes.** One balance run of seed 1 at 0.20 V, code 0 and an fb offset of 0.5 ps, by hand on that run's netlist at tt (bench/balance.sp in a pipe session with `rusage`, transistors): loading, expanding and parsing the deck took 0.05 s, the operating point 9 Newton iterations, and the transient 1,826 iterations over 595 time points (133 of them rejected), 8.8 s of the run's 9.0 s, of which 8.0 s evaluated the devices. The bench already runs one ngspice process for each seed and moves between codes with alterparam and reset, so the lever of one process a seed is in place and has nothing left to save.

**Each run's numerics move the charge.** The same deck at an fb offset of -7.58 ps, where it gave a charge of -0.380 ps of offset in 1,919 iterations, with one option changed (by hand as above, transistors):

| option | charge moved by | iterations |
|---|---|---|
| chgtol 1e-18 | +0.039 ps | 2,658 |
| chgtol 1e-16 | -0.321 ps | 1,220 |
| trap in place of gear | +0.538 ps | 1,276 |
| abstol 1e-8 | -0.210 ps | 1,462 |
| reltol 2e-3 | -0.139 ps | 1,484 |
| maximum step 100 ps | -0.001 ps | 1,888 |

Only the longer maximum step keeps the charge, and it saves 3% of the iterations while moving the Fourier sums by up to 2.5%, so every option stays as it was. Moving the detector's enable from 0.1 ns to 1 ps or 0.3 ns saved no iterations (1,610 and 1,603 against 1,609) and moved the charge by up to 0.005 ps, and measuring the last plates at tone in place of the mark's crossing saved 1.6%. Neither was taken.

**The clocks' falls cost a seventh of a one-cycle run.** A one-cycle run ends before the second cycle, but the clocks fell at 2.5 ns in it. With the falls placed after the run's end, six runs (seeds 1 to 3 at their code-0 zeros and at their first codes, tt, by hand as above) took 1,595 to 1,685 iterations in place of 1,858 to 1,994, and every charge and Fourier sum agreed to four significant digits. Two-cycle runs still fall at 2.5 ns, and the loop bench's static offset, which takes one-cycle runs of the same deck, gets the shorter run. Its balance of the part without mismatch at 0.3409 V and tt, run by hand through the balance session with either deck, reads -4.7831 ps.

**The part's own operating points started from nothing.** The twelve idle operating points of the part without mismatch each took 6 to 8 s of gmin stepping. Started from the nodesets of the same code and sign at another vctrl, one solves in 0.2 s with the same currents to their six printed digits and node voltages within 0.07 mV. From another code or sign it falls back to gmin stepping (6.6 to 8.4 s). The four settings at the middle vctrl now start from nothing and the other eight from them, and the nominal slopes read the same to 0.01 uA. The seeds' own 40 operating points already start from these nodesets and take 0.2 to 0.3 s each, so holding a seed's two in one process would save under 10 s a corner, and they stay as they are.

**Band search.** Each search run now goes to the band where the bands already run put the target, with one band taken as 4% slower than the next for the first step. It finds the band of the binary search. At tt it ran bands 7, 3 and 4 in place of 7, 3, 5 and 4, and at ss 7, 0, 1 and 2 in place of 7, 3, 1 and 2.

**Ripple from the runs already made.** The final setting took one more run at its zero, whose Fourier sums were interpolated with the last run's to zero net charge. The sums are linear in the run's residual charge, with nearly the same slope at every code, so the last run's sums, less its residual charge times the slope between the seed's two code-0 runs, give the same. Over the seeds of the whole signoff run of 5769ed6 that had both (15 at tt, 15 at ss, 14 at ff, from the runs in its logs), the slope of code 0 lay within 3% of the final setting's own for the cosine sum and within 0.4% for the others, and the ripple read within 0.06 uV of the interpolated one at tt, 0.09 uV at ss and 0.34 uV at ff (seed 18, 12.31 against 11.97 uV, 2.6 ps from its zero). A run within 0.05 ps of its zero is still taken as it is, a setting with two runs of its own takes their slope, and a seed with one run at code 0 still takes a run at the zero (3 seeds at tt).

**Held against the bench before the change.** The offset bench on seeds 1 to 3 at tt (3 workers, the netlist of the whole signoff run of 5769ed6, detector and pump on transistors) gave the same offsets before and after trim, codes, steps, sign steps and TDC readings before and after each change. Seed 1 ended at -0.18 ps in place of -0.17 ps after the clocks' change, its code-4 charge 0.007 ps apart, and the ripples read 3.04 and 1.60 uV in place of 3.04 and 1.58 uV from the runs already made. The bench took 6.7 core-minutes before, 4.8 with the falls, the nominal starts and the search, and 5.6 with the ripple as well, with 13 balance runs in place of 15. The last figure is higher only because the machine was busier: the same balance run took 9.0 to 14.1 s of CPU over the morning, and the same 20 characterisations took 238 s in the whole signoff run and 184 s in the second tt run below. Count runs and iterations to compare two ways, not CPU.

**Whole corners.** `signoff sim` of the offset bench (4 workers, transistors, 20 seeds):

| figure | tt before | tt | ss before | ss | ff before | ff |
|---|---|---|---|---|---|---|
| before_trim_ps | -17.35 | -17.35 | -23.87 | -23.87 | 14.04 | 14.04 |
| after_trim_ps | 0.99 | 0.99 | -0.83 | -0.83 | -0.71 | -0.71 |
| cal_steps | 3 | 3 | 2 | 2 | 3 | 3 |
| failed_seeds | 6 | 6 | 0 | 0 | 2 | 2 |
| sign_step_ps | 0.03 | 0.02 | 0.09 | 0.09 | -0.03 | 0.01 |
| tdc_zero_ps | 0.36 | 0.36 | 0.34 | 0.34 | 0.19 | 0.19 |
| spur_dbc | -76.2 | -76.2 | -75.3 | -75.3 | -76.2 | -76.2 |
| balance runs | 101 | 86 | 109 | 94 | 104 | 90 |
| band search runs | 4 | 3 | 4 | 4 | 4 | 2 |
| core-minutes | 31.9 | 20.5 | 30.6 | 20.9 | 36.6 | 26.5 |
| wall, s | 1735 | 374 | 1692 | 337 | 1730 | 457 |

The "before" columns are the whole signoff run of 5769ed6, and the others `signoff sim` at commit 67624a9 (tt, ss and ff one after another). Every other row printed the same, and no seed changed its codes or steps. Seeds moved their offsets by 0.01 ps at most and their ripples by up to 0.34 uV (ff, seed 18). The three corners took 67.9 core-minutes against 70. The machine was quieter than in a whole signoff run, where 4 workers share it with the other benches. The same characterisations took 184 to 214 s here against 237 to 258 s there, so expect the whole run to show 10 to 30% more than these figures.

**A balance run's charge depends on the run before it.** At ff, seed 10's second code-0 run (at -9.72 ps) gave -8.2165e-17 C in the whole signoff run, -8.4375e-17 C here after the same first run, and -8.3715e-17 C in a fresh ngspice process with either deck. The cause was not traced. A fresh process gave the same charge, to five digits, with and without the clocks' falls. The charges therefore carry about 0.015 ps of noise from the run before, which moved seed 10's sign step from -0.03 to -0.01 ps and the worst sign step at ff from -0.03 to +0.01 ps.

**What is left.** A seed now takes four or five balance runs (two for code 0, one for the sign step, one for each code that the logic asks for, and one more where the ripple cannot be taken from the runs already made) and one TDC characterisation. The trim unit that places the first run at a new code is the 1.65 ps of tt at every corner, against about 1.8 ps at ss and 1.3 ps at ff (the seeds' own units in the whole signoff run of 5769ed6). At ff four seeds whose first code lay seven to eleven units out therefore needed a second run there, and one seed at ss. A unit guess for each corner in the balance session would save those runs.

## TDC and small benches cost

The runs in this section were made by hand on the corner headers and netlists of the whole signoff run of 7f6d2fd, and with `signoff sim` at commit 3884ce1, all on transistors and at tt unless a corner is named. CPU time depends on what else the machine runs. The runs of the tdc bench that did not change took 619 core-seconds at tt against 697 in the whole signoff run, so point counts are given where they show a change better than CPU time does.

**The restart runs are set by their step.** A restart run of 2.5 ns takes 1,258 points at 2 ps, 633 at 4 ps and 508 at 5 ps. The points at 5 ps need more iterations, and the four tt runs cost 47 core-seconds at either step. At 4 ps every run at the conditions that the bench runs reads within 1 ps of its 2 ps run in the whole signoff run, which prints each run to 1 ps, and restart_ns moves by 0.6 ps at most (restart runs alone):

| condition | restart_ns at 2 ps | four runs at 4 ps | restart_ns at 4 ps |
|---|---|---|---|
| tt | 0.7919 ns | 0.3157, 0.3811, 0.6363, 0.7921 ns | 0.7921 ns |
| ss | 0.8699 ns | 0.3842, 0.5045, 0.7159, 0.8700 ns | 0.8700 ns |
| ss, -40 C | 0.9835 ns | 0.3619, 0.4378, 0.8136, 0.9839 ns | 0.9839 ns |
| ff, 125 C, 0.665 V | 0.5864 ns | 0.2877, 0.3569, 0.5097, 0.5867 ns | 0.5867 ns |
| ff, 125 C, 0.735 V | 0.6196 ns | 0.2764, 0.3372, 0.4804, 0.6200 ns | 0.6200 ns |
| ff | 0.5594 ns | stops, 0.3237, stops, 0.5600 ns | |

The runs are listed as band 0 even-high, band 0 odd-high, band 15 even-high and band 15 odd-high. At ff the two even-high runs stop on a too-small step at vctrl (0.14 and 0.49 ns). At 3 ps, and with gear at 4 ps, those two run through and read 0.273 and 0.482 ns, but they cost 17 to 22 core-seconds, as much as at 2 ps. The restart runs now take 4 ps, and a run whose log shows a too-small step is run again at 2 ps. In the range bench at tt the four runs took 46 core-seconds against 89, restart_ns read 0.7921 ns against 0.7919 ns, and every other figure was unchanged. At ff (-40 C, 0.735 V) the two even-high runs stopped and ran again, so the four took 101 core-seconds against 93, and restart_ns read 0.560 ns against 0.5594 ns. A run shorter than 2.5 ns would cost less in proportion, but the ring_restart row's description gives a 2.5 ns run, so the length is kept.

**The crossbar deck at a 0.2 ns period.** The crossbar deck placed its reference edges 0.4 ns apart (0.5 ns at ss) from 0.7 ns. Its gates settle well inside 0.2 ns, so the edges now come 0.2 ns apart from 0.3 ns, which cuts a run from 2,169 points to 1,069 (2,519 at ss). Run alone for the 20 seeds at tt, ss and ff, every seed read within 0.0006 ps of its reading in the whole signoff run, which prints 0.001 ps, the worst stayed seed 17 (+0.2499, +0.3560 and +0.1905 ps against +0.250, +0.356 and +0.191 ps) and sigma stayed 0.115, 0.168 and 0.082 ps. In the tdc bench at tt the 20 runs took 25 core-seconds against 66, with the same figures in every row.

**No other step for the 64-window runs.** The 64-window run at 3 ps has 10,429 points, 7,866 of them with the window closed, and the full-period hold run has 18,071, of which 17,537 are closed. A step that grows only between windows would halve these runs, but ngspice has one largest step for a whole run, so a longer step was tried for the whole run (seed 1 at its offset of -29.720 ps, where the 3 ps runs count 380 and 624):

| setting | normal order | swapped order |
|---|---|---|
| trap, 3 ps (whole signoff run) | 380, mean window 94.61 ps | 624, mean window 154.27 ps |
| trap, 3.5 ps | 379, 94.48 ps, 9,240 points | 624, 154.51 ps |
| trap, 4.5 ps | 379, 94.80 ps, 7,266 points | stops at 0.89 ns (ref_mid) |
| trap, 6 ps | 377, 94.39 ps, 5,943 points | stops at 7.3 ns (clr) |
| trap, 20 ps, trtol 1 or chgtol 1e-16, rshunt 1e12 | stops at 66 and 72 ps (ref_mid) | not run |
| gear, 6 ps | stops at 2.04 ns (clr) | not run |
| trap or gear, 10 or 20 ps, rshunt 1e12, breakpoints every 3 ps over the supply ramp | stops at 0.717 ns, on the first reference edge (ref_mid) | stops there too (trap, 20 ps) |

The windows move by up to 0.2 ps either way with the step, about one count in 64 windows, so no other step gives the same counts except by chance. Every setting with a step of 4.5 ps or more stopped in at least one run. The node that ngspice names (ref_mid or clr) is only the first of its list that fails to converge, so it tells little. The 64-window runs keep 3 ps. The hold runs keep 3 ps for the reasons given under TDC crossbar and hold (6 and 10 ps stop, and 4.5 ps moves hold_ps from 0.809 to 0.567 ps).

**Runs in one process save nothing.** ngspice starts a run with the kit models in 0.01 s of CPU, and the cost of a run grows with its devices times its points, so joining runs into one process or one deck saves only start-up. The two hold runs must each start from the clear, so that their windows end on the same stages. A shorter hold run with fewer windows gives the same losses for the windows it keeps, since a transient does not depend on what follows it. Over the first eleven of the twelve windows the whole signoff run's hold_ps and hold_hot_ps would be unchanged at every corner (0.809, 0.577, 0.254 and 1.250 ps), and over the first ten as well, but ten ends that step back 0.8 stage a window cover all eight stages only while the step stays above 0.78 stage, and the windows' loss moves it by about 0.06 stage. One window fewer would save about 7% of the hold runs, about 36 core-seconds of a whole signoff run, so the hold runs are unchanged.

**The divider runs are set by their charge tolerance.** The divider's own-N runs at a 6 ps largest step cost 12.4 to 15.1 core-seconds against 11 to 15 at 4 ps, N 14 stopped on its step and ran again at 3 ps (38 core-seconds), and the N 16 delay read 74.34 ps against 74.5 ps. At chgtol 1e-16 and 1e-15 several runs took 6.6 to 8 core-seconds, but the N 16 delay read 75.67 and 75.79 ps, and at 1e-16 three of the seven runs stopped and ran again at 2 ps. The band 0 run at 4 ps read 5.718 GHz against 5.720 GHz and cost 85 core-seconds against 75. Seven dividers in one deck would carry each divider through the others' edges. The divider bench is unchanged, and its tt run at 3884ce1 read wrong_ratios 0, band0_top_ghz 5.720 and divider_delay_ps 74.5 in 148 core-seconds (166 in the whole signoff run).

**What the benches cost now.** Each figure of the tdc bench at tt, ss and ff and of the range and divider benches at tt and ff is the same as in the whole signoff run of 7f6d2fd, except restart_ns, which moved by 0.2 and 0.6 ps at tt and ff, and crossbar_worst_ps at ff, which read 0.190 against 0.191 ps (`signoff sim` at 3884ce1, transistors):

| bench and corner | before | after | of which changed |
|---|---|---|---|
| tdc, tt | 12.72 core-minutes | 10.73 | crossbar runs 66 to 25 s |
| tdc, ss | 13.92 | 12.67 | crossbar runs 71 to 40 s |
| tdc, ff | 13.56 | 13.25 | crossbar runs 63 to 29 s |
| range, tt | 252 core-seconds | 179 | restart runs 89 to 46 s |
| range, ff | 319 | 267 | restart runs 93 to 101 s |
| divider, tt | 166 | 148 | none |
| divider, ff | 202 | 181 | none |

The tdc runs that did not change cost 11% and 6% less at tt and ss and 2% more at ff than in the whole signoff run, because the machine carried a different load. From the runs above, the two changes save 31 to 41 core-seconds at each corner of the tdc bench and 31 to 50 at each condition of the range bench but ff, where the restart runs cost 8 core-seconds more, about 5 core-minutes of a whole signoff run. The tdc bench still took 36.65 core-minutes for three corners in these runs against its 25, because its 64-window and hold runs keep the 3 ps step. The pump bench was not changed or run.

## Loop bench cost

The loop bench's time goes into device evaluation, about 9.6 us per BSIM-CMG device per Newton iteration, so the two levers below cut the device count of its runs without changing a cell. In the whole signoff run of 7f6d2fd the bench took 36.4, 31.3 and 56.3 core-minutes at tt, ss and ff (124 in all) against the 45 that the architecture gives it.

**Trim units folded.** In every loop-bench run the trim code is fixed and no device is seeded, so the units whose enables sit at one level are exact parallel copies. mesaclk/fold.py finds each unit from the netlist's structure (the elements reached from its trim port through nodes that no other unit reaches), checks that every unit is a copy of unit 0 with its index changed, and replaces each group of equal gate level by its first unit, with m= on each kit device and the unit's wire capacitors scaled by the group's size. It raises on a unit that differs (a seeded device, another size, another node), on a garbled netlist and on a code out of range, so a planted fault in the units cannot be folded away. At code 0 the pump's 506 devices become 206 instances, the settling deck's 707 become 407 and the core's 1,946 become 1,646. The pump state, settling and core runs use the folded pump, and the bench log says so. The pump_dc runs do not, because their deck prints every unit's current by name, and neither does the balance (the next note).

Against the unfolded pump, in operating points of bench/pump_state.sp at tt and 0.34 V (tests/test_fold.py, transistors), every node voltage agreed within 10 uV and the supply current to 1e-7 of its value, at code 0 and at code 7 on either sign (supply 463.4197 uA at code 0, 471.1695 uA at code 7 up, 463.1111 uA at code 7 down, in both netlists). Ten uV is where Newton stops at the deck's tolerances; with reltol at 1e-6 or tighter the deck found no operating point (about 160 s of CPU each), and at 1e-5 it had not finished after 120 s, so 1e-6 relative on every node could not be shown. The sum of the trim lines' gate currents agreed to 1e-6, since a folded group's gates all hang on its first trim line.

**The idle TDC in the core runs.** In the open-loop and ten-cycle runs the TDC is held in reset (arm low, clr high). Only its front end toggles with ref and fb: the swap crossbar, the stop delay and the two window flip-flops (Xxbar, Xd1 to Xd8, Xfa and Xfb in tdc_front, 116 devices). fold.idle_tdc keeps these as transistors, found from the netlist as everything reached from ref and fb up to and including the flip-flops, ties the flip-flops' reset inputs to the rail at which the whole TDC holds them in reset (rst to vdd, rstb to vss), and puts a current source from vdd to vss in place of the other 648 devices. The bench measures that current in its own runs of bench/core.sp with tdconly set: the TDC alone in reset with ref and fb low, whole and then as its front end, each a 2 ns run from uic whose supply current is averaged over its last 0.5 ns (Newton finds no operating point of the whole TDC from scratch). At tt the whole TDC draws 15.074 uA and its front end 0.013 uA, so 15.061 uA stands in for the rest (13.5 s of CPU). The bench log lists the parts of the core runs that are transistors and the stand-in.

The stand-in was held at tt against the whole TDC in the open-loop run, each from its own held start with the loop bench's fit of 7f6d2fd at 0.3409 V (driver runs of `core_cells`, `core_state` and `free_run` of bench/loop.py on that run's netlist, transistors, 3 ps maximum step):

| open-loop run | unfolded pump, whole TDC (7f6d2fd) | folded pump, whole TDC | folded pump, TDC stand-in |
|---|---|---|---|
| ring period after its first nanosecond | 250.3456 ps | 250.3456 ps | 250.3456 ps |
| first fb edge | 2.44561 ns | 2.44561 ns | 2.44561 ns |
| Icp at the ring's start and at the end | 112.6458, 112.6451 uA | 112.6457, 112.6451 uA | 112.6457, 112.6451 uA |
| mean supply current | 6.26961 mA | 6.26958 mA | 6.26962 mA |
| points, CPU | 1,461, 109 s | 1,461, 100 s | 1,461, 51 s |

The start run's state holds 1,221 nodes unfolded, 981 folded and 653 with the stand-in.

**The tt loop bench with both levers.** `signoff sim signoff/mesaclk.toml loop --corner tt` at this branch took 17.8 core-minutes against 36.4 in the whole signoff run of 7f6d2fd. Every figure that the bench prints came out as before except the settling run's hold, which moved by 0.3 ps, within the spread that step-control changes gave in the notes above (1.3 ps in the phase errors).

| run or figure (tt) | 7f6d2fd | this branch |
|---|---|---|
| balance | 47.3 s, offset -4.78 ps | 22.6 s, offset -4.79 ps |
| TDC reset runs | none | 13.5 s |
| pump state, start | 5.8 s, 9.4 s | 2.4 s, 4.7 s |
| open-loop run | 109 s | 51 s, same ring, fb edge and Icp |
| settling run | 583 s, 18,143 points | 272 s, 18,219 points |
| settled at cycle, of cycles run | 20 of 50 | 20 of 50 |
| hold_pp_ps | 2.68 | 3.00 |
| ten-cycle run | 1241 s, 14,661 points | 544 s, 14,661 points |
| phase errors (ps) | -58.0 -51.9 -43.4 -34.7 -27.0 -20.1 -14.5 -9.6 -5.8 -2.9 -0.4 | the same |
| Icp at the start and end | 112.65, 112.76 uA | 112.65, 112.76 uA |
| count_error, power_mw, locked, model_error_pct | 0, 4.393, 1, 8.0 | 0, 4.393, 1, 8.0 |
| core-minutes | 36.4 | 17.8 |

**The balance stays unfolded.** In the ff loop bench with the folded pump, the balance deck's operating point failed gmin and source stepping in both of its runs, and ngspice's transient op took over. The static offset came out at -3.91 ps against -4.27 ps unfolded (whole signoff run of 7f6d2fd), and the run took 93.6 s against 52.8 s. At tt and ss the folded balance found its operating point as before and gave -4.79 and -5.72 ps against -4.78 and -5.72 ps. The balance reads a charge difference of a few attocoulombs, so it runs on the unfolded pump again (47 s at tt). The tt and ss bench runs in the table below were made with the folded balance, so at this branch they take about 25 s and 6 s more.

**The ff ten-cycle run at 3 ps still stops.** With both levers, the ff ten-cycle run stopped on its time step at 2.590 ns at 3 ps, as before (37 to 55 s of CPU), just after the first pump pulse, and the bench ran the open-loop and ten-cycle runs again at 2 ps. The same deck run by hand with its reference and loop enable 2 ps earlier, where the 2 ps open-loop run places them, went through at 3 ps, so the stop depends on where the edges fall and not on the device count. The fallback to 2 ps stays.

**Three corners against 45 core-minutes.** The loop bench was run once at each corner at this branch (`signoff sim signoff/mesaclk.toml loop --corner tt`, then ss, then ff, two cores, transistors), the ff run after the balance went back to the unfolded pump. Every corner read locked 1 and count_error 0, with the same power and Icp checks as in the whole signoff run of 7f6d2fd.

| corner | core-minutes, 7f6d2fd | core-minutes here | settling run | ten-cycle run | hold_pp_ps | model_error_pct |
|---|---|---|---|---|---|---|
| tt | 36.4 | 17.8 (folded balance 22.6 s) | 272 s | 544 s at 3 ps | 3.00 (2.68) | 8.0 (8.0) |
| ss | 31.3 | 17.6 (folded balance 29.4 s) | 221 s | 575 s at 3 ps | 2.71 (2.85) | 7.3 (7.3) |
| ff | 56.3 | 35.3 | 41 s at 1 nA, then 565 s at 1 pA | 37 s stopped at 3 ps, then 984 s at 2 ps | 2.63 (2.28) | 3.9 (3.9) |

The figures in parentheses are those of 7f6d2fd. At every corner the ten-cycle run's phase errors match that run's to the 0.1 ps printed, and power_mw is 4.393, 3.504 and 6.116 mW as before. The three corners take about 71 core-minutes with the balance unfolded, against 124 before and 45 in the budget, so the budget is still not met. At ff the settling run at 1 nA still gives up and runs again at 1 pA, and the ten-cycle run still runs at 2 ps. Those two runs take 26 of ff's 35 core-minutes. In the ff run the model's block runs took 22 to 23 s a band against 16 to 19 s in the first ff run here (32.4 core-minutes, folded balance), because another bench shared the machine's cores at its start.

**Not tried.** The model bench's block runs inside the loop bench (band search about 16 s a band, band tuning 57 to 92 s) and the settling run's 20 held cycles were left as they are, because no change to them could be held against the slower way in the time that was left.

## Pump servos after standby

The wake bench (bench/wake.sp, run by bench/wake.py) starts the bias, pump and filter in standby, with en low and hold high, and wakes them at 20 ns by raising en and preset and dropping hold. The trim code is 12 up and the detector stays in reset. Because the standby operating point does not solve, the run starts from uic with both plates at vdd/2, the hold divider's level, and with vbp and tg at the levels that standby leaves on Cservo and Ctg. The bench prints tdummy - vctrl and dummy - vctrl at the release, 330 ns after wake, and the time after wake from which each stays within 3 mV of its level at the end of the run. A servo counts as settled only if it settles before the release and its error moves by less than 1 mV over the 50 ns after it. You can run it with `signoff sim signoff/mesaclk.toml wake --corner tt`. Every figure below is from transistors, the bias, pump and filter at schematic level. Note that the ss corner runs at 125 C and the ff corner at -40 C.

**Servos parked at the rails.** In standby Noffp parks vbp at vdd and Nofft parks tg at vss. On wake the main servo slews 1 pF of Cservo with its 1.8 uA tails, and the trim servo slews 2 pF of Ctg with its 1.8 uA tails while the 64 uA standing source (Nbhs) comes up at once. Until tg reaches its level the bulk sink takes none of that current, so tdummy sits near vdd, and the loop's pulses would carry that difference onto vctrl through the trim switches. At tt the dummy settled 79 ns after wake, and tdummy was still 282 mV above vctrl 180 ns after wake. At ss and -40 C tdummy was 127 mV above vctrl at the release. The runs below used the wake bench of commit e1372b1 on the pump of commit deac1cd.

| condition | tdummy - vctrl at release | tdummy settled | dummy - vctrl at release | dummy settled | ngspice CPU |
|---|---|---|---|---|---|
| tt | +0.09 mV | 221 ns | +3.01 mV | 79 ns | 26.0 s |
| ss | -3.66 mV | no (moves 3.5 mV after the release) | +3.59 mV | 100 ns | 19.5 s |
| ff | +0.09 mV | 146 ns | +2.81 mV | 66 ns | 24.4 s |
| ss, -40 C | +127.3 mV | no (moves 127 mV after the release) | +0.97 mV | 157 ns | 30.4 s |

**Fix.** A catch path now raises tg from the standing source's own surplus. A PMOS (Ntgk1, 8 lvt fins) with its gate on vctrl and its source on tdummy feeds Ctg through a regular-Vt NMOS diode (Ntgk2, 8 fins). It conducts only while tdummy sits more than a threshold above vctrl, which happens on wake and not in operation, and it is off once tdummy follows vctrl. The diode stops current from flowing back from tg into tdummy when vctrl is below tg. The parking devices stay, so the wake starts from the same state after a standby of any length. With the pump off, the path also takes the standing source's leakage from tdummy into the parked tg, so the pump's off current at ss fell from 45.0 to 4.9 nA.

**Isolated capacitors, not taken.** Isolating Ctg and Cservo in standby keeps their levels only as long as the isolating switch's leakage allows. An off lvt NMOS of one fin with 0.3 V across it passes 0.09 nA at tt and 25 C and 3.8 nA at ff and 125 C (single-device operating points, run by hand). Into 2 pF that is 0.045 mV/us and 1.9 mV/us, so a 0.35 V plate would reach the rail within about 8 ms at tt and 0.2 ms at ff and 125 C, and the wake would then start as it does now.

**Catch sizes.** The first pair, a 16-fin lvt PMOS with an 8-fin super-low-Vt diode, settled tdummy 145 ns after wake at ss and -40 C, but in operation its leakage moved the idle tdummy by up to 1.8 mV at ss and 125 C (-1.07 to +0.75 mV at vctrl = 0.20 V with code 31 down). The sizes kept move it by at most 0.76 mV at ss and 0.81 mV at ff, 125 C and 0.665 V, at vdd - 0.20 V. An all regular-Vt pair settled 229 ns after wake at ss and -40 C, with less margin to the release. These figures come from operating points of the pump_dc deck and wake runs on copies of the cells, run by hand.

**Main servo catch, not taken.** A matching pair for vbp (an 8-fin lvt NMOS from the dummy with its gate on vctrl, and an 8-fin super-low-Vt PMOS diode from vbp) settled the dummy 80 ns after wake at ss and -40 C, against 157 ns. Its leakage moved the dummy's idle tracking by 0.35 mV at ss and 125 C at vctrl = 0.20 V, and the main servo already settles before the release at every condition, so it was left out (runs on copies of the cells, by hand).

**After the fix.** The runs below are the wake bench of commit e1372b1 (`signoff sim signoff/mesaclk.toml wake --corner tt`, then ss, ff and `--corner ss --at temp=-40`). At ss and -40 C the first attempt stopped on its time step at the wake edge and the bench ran it again with gear, as it did before the fix, and the CPU includes both attempts.

| condition | tdummy - vctrl at release | tdummy settled | dummy - vctrl at release | dummy settled | ngspice CPU |
|---|---|---|---|---|---|
| tt | +0.09 mV | 88 ns | +3.01 mV | 79 ns | 24.7 s |
| ss | -0.19 mV | 124 ns | +3.59 mV | 100 ns | 18.6 s |
| ff | +0.09 mV | 65 ns | +2.81 mV | 66 ns | 24.6 s |
| ss, -40 C | +0.38 mV | 188 ns | +0.97 mV | 157 ns | 29.1 s |

At the leakiest crossing, ff, 125 C and 0.665 V, the bench on commit 47f8457 (`signoff sim signoff/mesaclk.toml wake --corner ff --at temp=125 --at vdd=0.665`, 19.7 core-seconds, after the fix only) read tdummy 0.26 mV below vctrl at the release, settled 52 ns after wake, and the dummy 5.08 mV above it, settled 43 ns after wake. The same bench at tt on that commit repeated the figures above.

At ss and -40 C tdummy starts to rise only about 45 ns after wake, because the bias takes that long to bring up the pump's tails, and that delay is part of each settling time there.

The bench runs code 12 up. With code 31 up, where the up units add the most to the surplus, tdummy at ss and -40 C was 159.8 mV above vctrl at the release before the fix and 0.54 mV after it, settled 203 ns after wake (the same decks with code 31 and gear, run by hand, 25 and 32 core-seconds).

**Rows with the fix.** The pump and bias benches were run at tt, ss and ff on commit deac1cd and on commit e1372b1 (`signoff sim signoff/mesaclk.toml pump --corner tt`, and so on), and the offset bench at tt on the pump of each commit. Every figure is from transistors. The pump's rows, currents and units agree to within one count of the last printed digit. The idle tdummy at code 31 moved by up to 0.76 mV at ss (-1.14 to -1.90 mV at vdd - 0.20 V), from the catch pair's leakage at 125 C. The bias bench's figures at tt and ss are the same on both commits, since the bias is unchanged. At ff it stops in its settling run on both commits, because Icp starts about 18 ns after en there and has not settled when that 20 ns run ends, so it gave no figures at ff.

| row | limit | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|---|
| reset_pulse | 120 to 230 ps | 163.2 | 163.2 | 200.7 | 200.7 | 133.7 | 133.7 |
| pump_mismatch | -10 to 10% | 0.859 | 0.859 | 0.717 | 0.717 | 1.067 | 1.067 |
| trim_unit | -30 to 30% | -6.495 | -6.494 | -11.63 | -11.62 | 9.625 | 9.624 |
| offset_ps_low, reported | | -3.593 | -3.594 | -5.519 | -5.524 | -2.489 | -2.489 |
| offset_ps_mid, reported | | -4.866 | -4.866 | -5.773 | -5.772 | -4.261 | -4.263 |
| offset_ps_high, reported | | -5.466 | -5.466 | -6.802 | -6.754 | -4.629 | -4.631 |
| off_na, reported | | 0.785 | 0.785 | 45.02 | 4.886 | 0.982 | 0.982 |

The offset bench at tt (20 seeds, 4 workers on two cores) gave the rows below, in 20.5 core-minutes before the fix and 20.4 after it. cal_steps and cal_failed_seeds stay missed as before, for the reason given under Offset bench and TDC zero measurement above.

| row | limit | tt before | tt after |
|---|---|---|---|
| offset_after_trim | -10 to 10 ps | +0.99 | +1.01 |
| offset_before_trim, reported | | -17.35 | -17.35 |
| offset_seeds | 20 or more | 20 | 20 |
| cal_steps | 2 or fewer | 3 | 3 |
| cal_failed_seeds | 0 | 6 | 6 |
| ref_spur | -35 dBc or less | -76.2 | -76.2 |
| icp_spread | 5% or less | 2.23 | 2.23 |
| trim_sign_step | -0.2 to 0.2 ps | +0.02 | -0.01 |
| tdc_zero | -1 to 1 ps | 0.36 | 0.36 |

The pump bench took 102, 73 and 138 s of run time before the fix and 90, 67 and 109 core-seconds after it at tt, ss and ff. The bias bench's ngspice runs took 170 and 198 core-seconds at tt and ss before and 133 and 137 after. The loop, model, range and divider benches, which also hold the pump, were not run with the fix.

## Loop bench with the whole TDC

**The stand-in left the TDC unchecked in lock.** The core runs kept only the TDC's front end as transistors and drew a measured 15.061 uA from vdd in place of the other 648 devices. A fault in the reset or enable path that let the gated ring or its counters run during lock would then have moved neither the loop nor power_mw. The core runs now hold the whole TDC (764 devices), the stand-in and its two reset runs are gone, and the bench refuses a core in which any element under a block is a source. Its log lists every block of the core with its device count (32 blocks, 1,946 kit devices as 1,646 instances with the trim units folded).

**The whole TDC costs about 5.4 core-minutes at tt.** In reset the TDC's devices barely move, but ngspice evaluates every BSIM-CMG instance at every Newton iteration, so the cost follows the instance count (1,646 against 998 with the stand-in) and not the activity. Both benches were run at tt at the same time with `signoff sim signoff/mesaclk.toml loop --corner tt`, the stand-in from a clean copy of deac1cd and the whole TDC at 85c6e72, together with the two runs at N = 12 and 18 below, all four sharing three cores (transistors, 3 ps maximum step).

| run or figure (tt, N = 16) | stand-in (deac1cd) | whole TDC (85c6e72) |
|---|---|---|
| balance | 43.2 s | 43.4 s |
| TDC reset runs | 13.4 s | none |
| start run | 653 nodes, 5.1 s | 981 nodes, 8.3 s |
| open-loop run | 4.0 ns, 1,461 points, 62 s | 5.0 ns, 1,794 points, 127 s |
| settling run | 315 s | 308 s |
| ten-cycle run | 14,661 points, 505 s | 14,661 points, 787 s |
| phase errors (ps) | -58.0 -51.9 -43.4 -34.7 -27.0 -20.1 -14.5 -9.6 -5.8 -2.9 -0.4 | -58.0 -51.9 -43.3 -34.5 -26.9 -19.9 -14.3 -9.5 -5.7 -2.7 -0.3 |
| Icp at the start and end | 112.65, 112.76 uA | 112.65, 112.77 uA |
| hold_pp_ps, count_error, power_mw, locked | 3.00, 0, 4.393, 1 | 3.00, 0, 4.393, 1 |
| model_error_pct | 8.0 | 7.7 |
| bench | 18.7 core-minutes | 24.1 core-minutes |

The power does not move, because the stand-in drew the TDC's own reset current. The open-loop run is longer at this branch (next note), so its cost is not a like-for-like figure. Each deck of the table was also run again by hand, one at a time with ngspice -b, while the ss and ff benches took the other cores. The stand-in's open-loop deck took 54.3 s, the whole TDC's 85.0 s, and the ten-cycle decks 493.5 s and 768.5 s (14,696 points each), so the ten-cycle run costs 56% more with the whole TDC. The same open-loop deck took 127 s inside the bench and 85 s alone, so CPU seconds taken on a loaded machine read up to half again high, and only figures from one table are compared.

**No device bypass.** The open-loop deck of the whole TDC with `.options bypass=1` took 88.3 s against 85.0 s with bypass=0, on the same 1,829 points. The OSDI devices are evaluated at every iteration whatever the option says, so the static TDC cannot be skipped this way.

**N = 12 stopped in the open-loop run.** The open-loop run lasted a fixed 4 ns after the ring's start and read the ring's frequency from at least ten edges after its first nanosecond. At N = 12 the ring runs at 3.0 GHz, so those 3 ns hold nine edges. Main's bench at deac1cd, set to N = 12 in a scratch copy and run with the same command at tt, stopped with "only 9 ring edges after 1.30 ns" before the ten-cycle run (496 s of CPU, the settling run included). The open-loop run is now sized from the model's ring period at the lock vctrl. It lasts the longer of 1 ns plus twelve ring periods, which the frequency needs, and the divider's release delay of 0.5 ns plus N + 2 ring periods, which holds the first fb edge. The divider's term is the longer at every N (5.17 ns at N = 12, 5.00 ns at 16 and 4.94 ns at 18). The ten-cycle run was already sized from the reference period, ten and a quarter periods after its first reference edge. The bench takes N from `--n` or from `--at loop_n=N` under signoff sim, and `make loop-ends` runs tt at N = 12 and then 18 with their output in build/loop-ends.

**Both ends of N lock at tt.** The runs at N = 12 and 18 are those of the make target's two commands, run side by side at 85c6e72 (transistors, whole TDC, 3 ps maximum step).

| figure (tt) | N = 12 | N = 16 | N = 18 |
|---|---|---|---|
| band, lock vctrl | 11, 0.3457 V | 3, 0.3409 V | 1, 0.3676 V |
| bandwidth_mhz, phase_margin_deg (model) | 7.959, 56.98 | 7.917, 57.01 | 7.776, 57.09 |
| open-loop ring, off the model's curve | 2.9982 GHz, -0.059% | 3.9945 GHz, -0.137% | 4.4964 GHz, -0.081% |
| static offset at code 0 | -4.80 ps | -4.78 ps | -4.96 ps |
| settled at cycle, hold_pp_ps | 21, 2.45 | 20, 3.00 | 21, 2.55 |
| first and last phase error | -56.5, +0.1 ps | -58.0, -0.3 ps | -56.9, -1.1 ps |
| count_error, locked | 0, 1 | 0, 1 | 0, 1 |
| power_mw | 4.385 | 4.393 | 4.525 |
| model_error_pct | 6.6 | 7.7 | 8.3 |
| open-loop and ten-cycle runs | 127 s, 763 s | 127 s, 787 s | 121 s, 768 s |
| bench | 24.0 core-minutes | 24.1 core-minutes | 24.3 core-minutes |

**Three corners with the whole TDC.** The loop bench was run at N = 16 at ss and then at ff at 85c6e72 (`signoff sim signoff/mesaclk.toml loop --corner ss`, then ff, transistors), and the stand-in at deac1cd with the same commands, all on the same three cores beside other runs of this work. Every run read locked 1 and count_error 0. At each corner the whole TDC's phase errors agree with the stand-in's within 0.2 ps, and power_mw is 4.393, 3.504 and 6.116 mW in both.

| corner | stand-in (deac1cd) | whole TDC (85c6e72) | ten-cycle run, stand-in and whole | hold_pp_ps | model_error_pct, stand-in and whole |
|---|---|---|---|---|---|
| tt | 18.7 core-minutes | 24.1 core-minutes | 505 s, 787 s at 3 ps | 3.00 | 8.0, 7.7 |
| ss | 14.8 core-minutes | 19.5 core-minutes | 482 s, 755 s at 3 ps | 2.71 | 7.3, 7.2 |
| ff | 26.4 core-minutes | 39.4 core-minutes | 660 s, 1,175 s at 2 ps | 2.63 | 3.9, 4.1 |

At ff both ten-cycle runs stopped on their time step at 3 ps, the stand-in's at 2.590 ns after 38 s and the whole TDC's at 10.608 ns after 227 s, and each bench ran its open-loop run again at 2 ps (73 s and 157 s) and its ten-cycle run at 2 ps (21,874 points each). In both, the settling run gave up at 1 nA and ran again at 1 pA (484 s and 497 s in all). The three corners take 83.0 core-minutes with the whole TDC against 59.9 with the stand-in on the same machine, and 45 in the budget, so the budget is not met. Nearly all of the TDC's cost is in the ten-cycle run, which takes 56% more at tt and 57% more at ss at 3 ps, and 78% more at ff at 2 ps. The bypass option above is the only lever tried here that keeps every device of the core a transistor.

**The ff closed run at 3 ps stops wherever the options are set.** The ten-cycle deck of the ff loop bench run at c8ff482 (`signoff sim signoff/mesaclk.toml loop --corner ff`, transistors, whole TDC), copied and run by hand to 13 ns, stopped at 10.608 ns on a step of 3.75e-24 s with ngspice reporting trouble at node ref, 165 ps after the reference edge, with the bench's options, with `itl4=40` and with an abstol of 0.1 nA. The bench now starts the ff core runs at 2 ps, so it no longer spends about 330 s of CPU on an open-loop and a closed run at 3 ps that it cannot use. In that run the bench took 36.5 core-minutes at ff: 1,080 s in the ten-cycle run at 2 ps (21,873 points), 456 s in the settling run, 101 s and 227 s in the two 3 ps runs and 134 s in the 2 ps open-loop run.

**Settling at ff with a middle abstol.** The ff settling run gave up on its step at 1 nA (26.77 ns in, on an fb edge, trouble at node ref, also with `itl4=40`) and the bench ran it again at 1 pA, 456 s in all. Run by hand from the same deck, it went through at 0.1 nA in 366 s and at 0.3 nA in 350 s and settled at cycle 30 and 29 against 30, but the hold moved from 2.87 ps to 2.58 and 2.54 ps. The saving is about 100 s at one corner for a figure that moves by 0.3 ps, so the retry stays at 1 pA.

**CPU per run depends on the load.** Eight copies of the 47 s settling run above run together on the 8 cores took 50.6 to 54.9 s each, 12% more than one alone. The tdc bench at tt took 7.8 core-minutes in a `signoff sim` run at c8ff482 with about two other processes running, against 10.2 and 11.6 core-minutes in the whole signoff runs of 61bffb4 and 6b73e25, where up to 19 processes shared the cores. The offset bench therefore runs its seeds in two workers by default in place of four.

## Logic in the model through d_cosim

**Output bits above 31 lost.** The Verilator shim of ngspice-45 tests each output bit with an int mask, (1 << i). With the 48-bit out_vec a probe module that toggled bits 47, 33, 15 and 0 showed bit 47 following bit 15 and bit 33 never moving (ngspice -b on a four-line deck). make cosim copies the installed shim into build/model/cosim, mends the masks to 1ULL, and vlnggen builds that copy, after which the probe showed all four bits.

**Event times read 0.** The same shim keeps its VerilatedContext in a unique_ptr inside the setup function, so the context is freed as soon as the model is set up. The small probe still read the right time, but in mesaclk_model every event printed t=0 while the writes came on the right reference edges. The mended copy keeps the context for the whole run.

**Library did not load.** vlnggen links verilated.o, verilated_threads.o and verilated_timing.o but leaves out verilated_probdist.o, which holds the $dist_normal of the TDC plant's window jitter. ngspice printed "undefined symbol: _Z14VL_DIST_NORMALRjjj", ran the deck without the logic and exited 0. make cosim links the library again with every runtime object and -Wl,--no-undefined, and mesaclk/cosim.py fails a log that shows a library that did not load or that holds no event.

**Outputs 1 ns late.** d_cosim delays every output by its delay parameter, 1 ns by default. The decks set delay=1p, and the cosim top launches fb that much ahead (output_delay in model.txt), so fb reaches the detector the divider delay after the ring edge.

**Host lines read as malformed.** Verilator 5.046's $sscanf returns -1 when a line ends before its format, so a good line such as `10 0 61` read against `%d %d %d %s` looked malformed. host.txt and model.txt are now split into words by hand and each word is checked.

**Time rounded in a product.** In Verilator 5.046, `$realtime * 1.0` gave 1011.0 where `$realtime` itself printed 1011.500 (timescale 1ps/1fs), while `$realtime - 1000.0` gave 11.5. The cosim top prints `$realtime` in ps with an e-12 suffix, and the TDC plant uses only differences of `$realtime`.

**Bridges skewed ref against the ring.** An adc_bridge takes an edge at the first time point past its threshold. At a threshold of vdd/2 and a 5 ps maximum step, the TDC plant read 271 and 627 for a -45 ps offset against 265 and 633 from its formula, about 1.5 ps of skew between the ref and ring inputs, while the +30 ps case agreed exactly. The write deck takes a threshold parameter, and set near vdd every rising edge is taken at the end of its source's ramp, where ngspice puts a time point. Both cases then agree with the formula to the count.

**The logic bench's plant had the same rounding.** tb/logic_loop.sv placed each fb edge at a delay computed from $realtime inside a product, so an edge could land up to 1 ps off its time. It now copies the time first. `signoff sim signoff/mesaclk.toml logic` after the change gave 0 failures in 40 cases and the two listed tracking misses at 3.47 and 3.764 ps, as before (behavioural plant).

## Model deck

**Edge bounds rejected their own steps.** The ring model first bounded the step to the exact time left to its next edge. ngspice rejects a point whose bound is under 0.9 of the step that reached it, so every step that a breakpoint or the maximum step cut short of an edge was thrown away and taken again, and one point in five was rejected. The ring model and the ref edge points now cut the way to each edge into equal steps of the maximum step or less, which halved the rejections at a 50 ps maximum step.

**OpenVAF crashed on ceil.** openvaf panicked on `ceil()` in a bound expression. The models take `floor(x - 1e-6) + 1` instead.

**A long output delay slowed the run.** With d_cosim's delay at 250 ps, and ref held back as much to match, a run slowed down after about 1.2 us and its memory grew (a d_fdiv divider in place of the logic showed the same, and ran to the end without the edge points, so d_cosim is not the cause). At 1 ps it ran to the end. The deck keeps 1 ps.

**Cold start lost an fb edge.** With d_cosim's delay at 1 ps, the cold start at N = 16 with the tt defaults locked in band 3 at 1.914 us, but the fb edge due at that ref edge never reached the detector, on the edge at which locked rose. The phase error jumped by a reference period and the loop pulled back in 0.8 us. A like jump followed the first trim write at 2.93 us, and the lock detector took it as a slip (lol, cal_fail, a new band search). The log held 1,721 warnings from d_cosim that XSPICE's time was behind the co-simulation's, and the TDC read 440 and 449 where the plant gives equal counts at zero offset. With the delay at 10 ps no edge was lost in that run and calibration ended at 2.920 us in one step, but with a static offset of 5 ps (q_offset of 0.56 fC) the fb edge on the first trim write was lost again and the calibration failed twice. d_cosim posts its outputs through one function that sets each bit's changed flag, and when it posts fb and then, in the same call, a registered output, the second posting clears fb's flag. The logic launches fb early by the output delay, and with that delay longer than the bridge's 40 ps the fb edge is posted at the time point that lands on ref's edge, a call ahead of the refd event at which the registered outputs change. With 50 ps both signs of the 5 ps offset calibrated in two steps by 3.928 us and the log held no warning (runs of the commit that adds this note, bench/model.sp through mesaclk/modeldeck.py, model at the deck's defaults).

**Preset held on after a wake.** With the 50 ps delay the relock at N = 16 woke, counted its band and entered ACQUIRE, but vctrl stayed at 0.3500 V for the whole 2 us, as if preset were still driven, so lock never came and the sequencer went to REPRESET. d_cosim replays every input event of a time step in one call, and an output posted later in that call clears the changed flag of an output posted earlier. The deck now gives the logic's inputs (refd and ringd) a dac_bridge each, whose breakpoints put a time point at every input event. The relock then took 0.652 us, but a reference cycle costs 233 to 268 points and 20 to 25 ms of CPU, against 161 to 204 points and 11 to 17 ms without them (runs of the commit that adds this note).

**The detector stayed in reset after a wake.** With the fitted figures at tt the relock at N = 16 woke, checked its band and reported lock 0.65 us after the standby clear, but the phase error then ran away at 12.8 ps a cycle (`signoff sim` of the model bench at tt, model with the logic). Probes of the run by hand showed preset, hold and the bias's enable right and loop_en high, but the detector's outputs never rose after the wake. Standby had cleared loop_en in the middle of a reset pulse, and the reset delay line's pending rise landed after both outputs had fallen, so the clear stayed high with nothing left to lower it. The delayed reset now counts only while both outputs are high (an AND of the delay line and both outputs, 1 ps, taken out of the line's delay so that the reset pulse keeps its fitted width). The relock then took 0.668 us, with the final phase at -0.37 ps (run by hand on the fitted figures of that run).

## Whole run over its time

**300.9 core-minutes with the model's logic.** The whole signoff run of 3104976 took 300.9 core-minutes against 240 (the datasheet, Bench time). The model bench added about 12 core-minutes and its planted pump fault reran it at tt, but most of the rise came from the load: signoff ran eight bench runs at once on 8 cores, the loop, offset and tdc benches run two processes each, and every bench then took 25 to 55% more CPU than alone. `make check` now runs signoff on half the cores. The same run failed on two pending rows (relock and model_cal_steps) that every corner met, because signoff fails a pending row under which nothing fails, so those rows came off the list.

## Range with the passives against the devices

**The range missed at the reversed crossings (the original fault).** The corners put R and C at +20% with ss and at -20% with ff, and the range benches ran only those and the temperature crossings. The ring's starving current is set by resistors (the V-to-I's 826 Ohm Rs and the threshold share's 3410 Ohm Rc), so at a fixed vctrl f goes nearly as 1/R, and band 15's capacitors follow cspread. Band 0 ran only 1.6 to 1.8 times as fast as band 15 at the same vctrl, and the threshold share makes the ring run about 18% faster with ss devices than with ff devices at the same passives, so the spreads add when the passives go the other way. On the ring of f8efb6e band 15 at 0.20 V ran at 3.266 GHz at ss with R and C at 0.8, and band 0 at 0.535 V at 4.226 GHz at ff with both at 1.2, against 3.0 and 4.5 GHz, so no band reached N = 12 and 13 or N = 17 and 18 (`signoff sim` of the range bench at both crossings, transistors). The range, overlap and restart rows now also run there.

**Sizing runs.** Runs of the range bench's deck made outside signoff, with headers like signoff's, stepped bands 0 and 15 over both ends of vctrl at both crossings (about 10 core-seconds each, transistors). 1/f follows a + b x code within 0.6% over the 16 codes, with a fixed node capacitance of 20 to 24 bank units. A bank 1.6 times larger took band 15 at 0.20 V at ss to 2.651 GHz and left band 0 where it was. Switches 1.6 times wider as well slowed band 0 by 1.5% and band 15 by 1.4%, so they add nothing to the span. A tenth more current copied into the starving reference raised band 0 at the top at ff to 4.609 GHz (+9.2%) and every other band about as much.

**Fix: a wider bank and a 9:8 starving copy (attempt 1).** The bank units are 8, 16, 32 and 64 fF on the former switches, and Npm and Ncv copy the tuning current and the threshold share 9:8 into the starving reference (90 and 360 fins). Kvco stays the same share of f, and the V-to-I and its replica in the bias are unchanged, so vpre is too. In `signoff sim` of the range bench at f61539e (transistors) band 15 at 0.20 V runs at 2.792 GHz at ss with the passives at 0.8 and band 0 at 0.535 V at 4.703 GHz at ff with the passives at 1.2, with least overlaps of 73.4% and 77.1%. Every range row holds at tt, ss, ff, ss at -40 C and ff at 125 C. The price is a wider step after band 0 or 1 (5.1% before, up to 8.6% at ff with the passives at 1.2), which takes 1 to 3 points from the room on either side of vpre (least 4.5%, below vpre at ss and -40 C), about 11% more ring power near 4 GHz (4.36 mW at tt), and a faster band 0, which the divider counts right at 6.978 GHz at ff and 7.876 GHz at ss with the passives at 0.8 (divider bench, transistors). The loop bandwidth at tt is 8.043 MHz (model bench), and the loop bench locks at tt, ss and ff with 4.986, 3.882 and 6.671 mW of active power, against 4.393, 3.504 and 6.116 mW before (`signoff sim` at f61539e, transistors).

**The logic bench's wake cases moved with the bands.** With the plant's band table taken from the new range run, the wake cases that drift the kept band by one and by two steps failed: a drift of -3% left band 3 where it was, and -8.5% moved it by one step in place of a new search. They drift the bands by -7.5% and -14% now, about one and two of the wider steps at N = 16, and the logic bench passes (`signoff sim` of the logic bench at 0643e63, behavioural plant).

**Restart from the odd-high latch at ss with the passives at 0.8 (open).** Band 0 at 0.465 V stays in the odd-high latch at ss with the passives at 0.8, so restart_ns reads the run's 2.5 ns, on the ring of f8efb6e and at f61539e alike. The other three restart runs there take 0.35 to 0.71 ns. It is the case of the keeper bypass's first attempt (Ring restart and movement), now at the largest starving current of any crossing, where p4's main footer holds against the keeper. It is listed.

## Up/down servo offset

A fixed part carries offsets on the up/down servo's 21 devices alone, each in units of its own sigma (bench/servo_part.toml), and the offset bench calibrates it beside its seeds at ss and vctrl = vdd - 0.20 V (own row offset_servo_part). Its largest offsets are 2.4 and 2.0 sigma, on the diode Nslb and the mirror diode Nsmd, both in the NMOS pair's path, so it is an ordinary draw.

**The servo's offset moved the up source out of saturation.** On the pump of commit f8efb6e the part balanced at -93.25 ps at code 0, the logic took code 31 on the down sign in both steps and set cal_range, and the part ended at -26.16 ps against 10 ps (`signoff sim` of the offset bench at ss, commit 5323c29, transistors with the logic). The servo's loads and mirrors were two-fin devices in weak inversion (17.7 mV sigma), whose offsets refer to the servo's input almost one to one, and they held the dummy node 73.5 mV above vctrl, against 3.4 mV on the nominal part. The up source's drain rose with the dummy to 0.616 V, 49 mV from vdd, so the servo pulled vbp from 0.430 to 0.387 V to match the currents there, and at vctrl the up source then gave more than the sink (operating points of bench/offset_dc.sp at ss, 0.465 V and code 0, transistors). At 0.20 V the same part balanced at -29.91 ps (balance run of the pump alone at ss, transistors).

**Stacked mirrors.** Each of the servo's mirror devices is now a four-high stack of 16-fin devices, as in the trim servo, and the input pairs have 32 fins. Each device of a stack carries the figure of the device that it replaced, so the part's offsets in volts fell by the root of the fin ratio and not by the stack's averaging. The part holds the dummy 22.8 mV above vctrl and balances at -19.66 ps at code 0, the logic takes code 10 on the down sign, and the part ends at -0.67 ps (offset bench at ss on the work that became commit 81d8a1e). At 0.20 V it balances at -14.53 ps. Over the bench's 20 seeds the worst offset before trim fell from -17.35, -23.87 and +14.04 ps to -11.71, -13.85 and -10.25 ps at tt, ss and ff, and the seeds that end more than half a unit from zero from 6, 1 and 2 to 1, 1 and 1 (offset bench at each corner, commits f8efb6e and 81d8a1e).

Balance runs of the pump alone on the part at ss and 0.465 V (transistors) compared other sizes. Stacks of 32-fin devices held the dummy 16.6 mV above vctrl and balanced at -15.13 ps, and stacks of 64-fin devices with 64-fin pairs 11.8 mV and -11.83 ps, but each doubling of the mirrors' gate load cost phase margin at ff. Output switches of 32 fins in place of 16 gave the up source 40 mV more headroom and moved the 16-fin stacks' -19.65 ps to -16.20 ps. They were left out, because the switches' charge sets the code-0 balance of both signs.

**Servo loop margin.** The loop gain was measured in AC runs of the pump alone with the loop broken at the up source's gate (transistors, code 0, at 0.20 V, vdd/2 and vdd - 0.20 V, and at 0.15 V at ff). Before the change it crossed over at 19 to 271 MHz with the least phase margin, 48.1 degrees, at ff and 0.20 V. The stacks with Cservo at 1.5 pF left 46.7 degrees there. With Cservo at 2 pF the loop crosses over at 10 to 164 MHz with 54.3 degrees at ff and 0.20 V and 66 to 87 degrees elsewhere. In the wake bench the dummy node now settles 277 ns after wake at ss and -40 C (157 ns before), within the 330 ns to the release, and sits 0.25 to 0.75 mV from vctrl at the release at tt, ss, ff and ss at -40 C (`signoff sim` of the wake bench, commit 81d8a1e, transistors).

**Rows after the change.** On the work that became commit 81d8a1e (`signoff sim`, transistors unless the model is named) the pump bench gave an up/down mismatch of 0.66%, -0.63% and 0.84% and a dummy tracking error of 0.79, 0.63 and 0.75 mV at tt, ss and ff, against 3.1, 4.3 and 3.1 mV before. The model bench gave 7.896, 7.378 and 8.424 MHz with 57.02, 56.62 and 54.62 degrees (model), and the loop bench at tt locked with the model within 6.3% of the ten-cycle run and 4.393 mW, its pump folded to 244 instances of 544 devices. The planted trim fault still failed trim_unit at every corner (-99.88%, -97.95% and -99.96%), and the planted model fault took bandwidth_typical to 4.309 MHz at tt.
