* mesaclk model deck, behavioural loop around the logic
*
* Fitted figures, each one .param line below:
*   v0, f0_0..f0_15, kv_0..kv_15, k2_0..k2_15    tuning of the 16 bands (Hz, Hz/V, Hz/V^2)
*   i_up, i_down                                 pump currents (A)
*   i_unit_up, i_unit_down                       one trim unit in each branch (A)
*   q_offset                                     static offset, charge a cycle drawn from
*                                                vctrl (C), positive where fb lags ref in
*                                                the part's balance
*   reset_pulse                                  detector's reset pulse (s)
*   r, c1, c2, rspread, cspread                  filter
*   vpre, r_preset                               preset level (V) and resistance (Ohm)
*   r_hold, i_leak                               standby divider to vdd/2 (Ohm) and the current
*                                                into each plate beside it in standby (A)
*   f0_cold, kv_cold, k2_cold and the same for hot, vlow and vhigh
*                                                tuning of the operating band at -40 C,
*                                                125 C, 0.665 V and 0.735 V, for the drift ramps
* Run settings: vdd, fref, ratio, first, release, tstop, maxstep, vstart, the operating
* band's own tuning (f0_room, kv_room, k2_room), temp_start, temp_end, vdd_start, vdd_end,
* ramp_start and ramp_time.
*
* The defaults stand in for the fits. They come from the datasheet's tt figures (Icp, trim
* unit, reset pulse, preset resistance) and the plan's filter, with the bands spaced as a
* binary capacitor bank from band 0 at 5.445 GHz at 0.50 V to band 15 at 2.216 GHz at 0.20 V.
*
* Run it from a folder that holds vco.osdi, edges.osdi, lpf.osdi and mesaclk_model.so from
* make build, and the logic's host.txt and model.txt. The divider delay and the TDC's figures
* are in model.txt, whose output_delay must equal cosim_delay.

* supply and run
.param vdd=0.70
.param fref=250meg
.param ratio=16
.param first=2n
.param release=10.5n
.param tstop=2u
.param stop_done=0
.param maxstep=50p
.param vstart=0

* bridges and edge points
* Every bridge event is placed bridge after a time point that lands lag after its edge.
* The logic's outputs wait cosim_delay, which must exceed bridge. d_cosim drops an fb edge
* that it posts in the same call as another output, and the logic launches fb cosim_delay
* early, so that edge must be posted at the time point that lands on ref's edge, ahead of
* the refd event at which the registered outputs change.
.param bridge=40p
.param lag=0.1p
.param cosim_delay=50p

* ring
.param v0=0.35
.param f0_0=4.6200g
.param kv_0=5.4863g
.param k2_0=0
.param f0_1=4.4109g
.param kv_1=5.2380g
.param k2_1=0
.param f0_2=4.2199g
.param kv_2=5.0112g
.param k2_2=0
.param f0_3=4.0448g
.param kv_3=4.8032g
.param k2_3=0
.param f0_4=3.8837g
.param kv_4=4.6118g
.param k2_4=0
.param f0_5=3.7348g
.param kv_5=4.4351g
.param k2_5=0
.param f0_6=3.5970g
.param kv_6=4.2714g
.param k2_6=0
.param f0_7=3.4690g
.param kv_7=4.1194g
.param k2_7=0
.param f0_8=3.3498g
.param kv_8=3.9778g
.param k2_8=0
.param f0_9=3.2385g
.param kv_9=3.8457g
.param k2_9=0
.param f0_10=3.1343g
.param kv_10=3.7220g
.param k2_10=0
.param f0_11=3.0367g
.param kv_11=3.6061g
.param k2_11=0
.param f0_12=2.9449g
.param kv_12=3.4971g
.param k2_12=0
.param f0_13=2.8586g
.param kv_13=3.3945g
.param k2_13=0
.param f0_14=2.7771g
.param kv_14=3.2978g
.param k2_14=0
.param f0_15=2.7002g
.param kv_15=3.2065g
.param k2_15=0

* pump and detector
.param i_up=112.65u
.param i_down=112.65u
.param i_unit_up=1.05u
.param i_unit_down=1.05u
.param q_offset=0
.param reset_pulse=163.2p

* filter
.param r=1.57k
.param c1=51.0p
.param c2=3.19p
.param rspread=1
.param cspread=1

* bias
.param vpre=0.35
.param r_preset=115
.param r_hold=25k
.param i_leak=0

* drift ramps and the operating band's tuning at their ends
.param temp_start=25
.param temp_end=25
.param vdd_start=0.70
.param vdd_end=0.70
.param ramp_start=1
.param ramp_time=1u
.param f0_room=4.0448g
.param kv_room=4.8032g
.param k2_room=0
.param f0_cold=4.0448g
.param kv_cold=4.8032g
.param k2_cold=0
.param f0_hot=4.0448g
.param kv_hot=4.8032g
.param k2_hot=0
.param f0_vlow=4.0448g
.param kv_vlow=4.8032g
.param k2_vlow=0
.param f0_vhigh=4.0448g
.param kv_vhigh=4.8032g
.param k2_vhigh=0

* derived
.param tref={1/fref}
.param half={vdd/2}
.param gate_delay=10p
.param clear_delay=1p
.param flop_reset=10p
.param held_delay=1p
.param reset_wait={reset_pulse - gate_delay - held_delay - clear_delay - flop_reset}
.param temp_cold=-40
.param temp_room=25
.param temp_hot=125
.param vdd_low=0.665
.param vdd_nominal=0.70
.param vdd_high=0.735

* reset, reference and their bridges
* ref and ring share one bridge model, so that ref and fb reach the detector alike.
Vrst rst_n 0 pwl(0 0 {release} 0 {release + 20p} {vdd})
Vref ref 0 pulse(0 {vdd} {first} 20p 20p {tref/2 - 20p} {tref})
Nrefedges ref 0 refedges
.model refedges edge_points (period={tref} first={first + 10p} high={tref/2} lag={lag} max_step={maxstep})
.model bridge adc_bridge (in_low={half} in_high={half} rise_delay={bridge} fall_delay={bridge})
Arst [rst_n] [rst_nd] bridge
Aref [ref] [refd] bridge
Aring [ring] [ringd] bridge

* time points at the logic's input events
* d_cosim replays every input of a time step in one call, and a later output in that call
* clears the changed flag of an earlier one, which lost fb edges and once held preset on
* after a wake. A bridge on refd and ringd puts a time point at each of their events.
Aevents [refd ringd] [refe ringe] unit

* logic, divider and TDC
Alogic [rst_nd refd ringd] [fb ring_en loop_en bias_en preset hold locked cal_done cal_fail
+ tsign trim4 trim3 trim2 trim1 trim0 band3 band2 band1 band0
+ spare28 spare27 spare26 spare25 spare24 spare23 spare22 spare21 spare20 spare19 spare18 spare17 spare16 spare15 spare14 spare13 spare12 spare11 spare10 spare9 spare8 spare7 spare6 spare5 spare4 spare3 spare2 spare1 spare0] logicmodel
.model logicmodel d_cosim simulation="./mesaclk_model.so" delay={cosim_delay}

* controls into the analog blocks
.model level dac_bridge (out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
.model unit dac_bridge (out_low=0 out_high=1 t_rise=20p t_fall=20p)
Abands [band3 band2 band1 band0 ring_en] [bandv3 bandv2 bandv1 bandv0 ringenv] level
Acontrols [bias_en preset hold tsign trim4 trim3 trim2 trim1 trim0]
+ [biasa preseta holda tsigna trima4 trima3 trima2 trima1 trima0] unit

* ring model
* The ring's edges are landed on by the model itself, and ref's by edge_points.
.model ringmodel vco_model (v0={v0}
+ f0_0={f0_0} kv_0={kv_0} k2_0={k2_0} f0_1={f0_1} kv_1={kv_1} k2_1={k2_1}
+ f0_2={f0_2} kv_2={kv_2} k2_2={k2_2} f0_3={f0_3} kv_3={kv_3} k2_3={k2_3}
+ f0_4={f0_4} kv_4={kv_4} k2_4={k2_4} f0_5={f0_5} kv_5={kv_5} k2_5={k2_5}
+ f0_6={f0_6} kv_6={kv_6} k2_6={k2_6} f0_7={f0_7} kv_7={kv_7} k2_7={k2_7}
+ f0_8={f0_8} kv_8={kv_8} k2_8={k2_8} f0_9={f0_9} kv_9={kv_9} k2_9={k2_9}
+ f0_10={f0_10} kv_10={kv_10} k2_10={k2_10} f0_11={f0_11} kv_11={kv_11} k2_11={k2_11}
+ f0_12={f0_12} kv_12={kv_12} k2_12={k2_12} f0_13={f0_13} kv_13={kv_13} k2_13={k2_13}
+ f0_14={f0_14} kv_14={kv_14} k2_14={k2_14} f0_15={f0_15} kv_15={kv_15} k2_15={k2_15}
+ fnom={ratio*fref} n={ratio} vhigh={vdd} vth={half} sharp=200 cdiv=0 ring_edges=1 edge_lag={lag} max_step={maxstep})
Nring vctrl ringenv shift bandv0 bandv1 bandv2 bandv3 ring div 0 ringmodel

* temperature and supply ramps
* The operating band's curve moves by its fitted change at each end, linear between them,
* and the sum of the two moves is the ring's fractional shift.
.func tuning(f0, kv, k2, v) {f0 + kv*(v - v0) + k2*(v - v0)*(v - v0)}
Vtemp temp 0 pwl(0 {temp_start} {ramp_start} {temp_start} {ramp_start + ramp_time} {temp_end})
Vsupply supply 0 pwl(0 {vdd_start} {ramp_start} {vdd_start} {ramp_start + ramp_time} {vdd_end})
Bshift shift 0 v = (v(temp) < temp_room
+ ? (temp_room - v(temp))/(temp_room - temp_cold)*(tuning(f0_cold, kv_cold, k2_cold, v(vctrl))/tuning(f0_room, kv_room, k2_room, v(vctrl)) - 1)
+ : (v(temp) - temp_room)/(temp_hot - temp_room)*(tuning(f0_hot, kv_hot, k2_hot, v(vctrl))/tuning(f0_room, kv_room, k2_room, v(vctrl)) - 1))
+ + (v(supply) < vdd_nominal
+ ? (vdd_nominal - v(supply))/(vdd_nominal - vdd_low)*(tuning(f0_vlow, kv_vlow, k2_vlow, v(vctrl))/tuning(f0_room, kv_room, k2_room, v(vctrl)) - 1)
+ : (v(supply) - vdd_nominal)/(vdd_high - vdd_nominal)*(tuning(f0_vhigh, kv_vhigh, k2_vhigh, v(vctrl))/tuning(f0_room, kv_room, k2_room, v(vctrl)) - 1))

* detector
* The logic launches fb ahead by its own output delay, so that the detector and the TDC
* inside the logic see the same ref and fb edges. loop_en low holds both flops in reset.
Aone one high
.model high d_pullup (load=0)
Aup one refd NULL clear up upn flop
Adn one fb NULL clear dn dnn flop
.model flop d_dff (clk_delay=20p set_delay=10p reset_delay={flop_reset} rise_delay=1p fall_delay=1p)
Aboth [up dn] both gate
.model gate d_and (rise_delay={gate_delay} fall_delay={gate_delay})
Aline both late line
.model line d_buffer (rise_delay={reset_wait} fall_delay=1p)
Aloopoff loop_en loop_off invert
.model invert d_inverter (rise_delay=1p fall_delay=1p)
* The delayed reset counts only while both outputs are high. A loop disabled in the middle
* of a reset pulse otherwise left the delay line's pending rise behind the pulse, and the
* flops stayed in reset after the wake.
Aheld [late both] late_held held
.model held d_and (rise_delay={held_delay} fall_delay={held_delay})
Aclear [late_held loop_off] clear either
.model either d_or (rise_delay={clear_delay} fall_delay={clear_delay})

* pump with its trim and static offset
* The trim code counts the logic's thermometer. Its offset charge flows while both outputs
* are high, for exactly the reset pulse, so the charge a cycle is q_offset at any step.
Apump [up dn both] [upa dna botha] unit
Bcode code 0 v = 16*v(trima4) + 8*v(trima3) + 4*v(trima2) + 2*v(trima1) + v(trima0)
Bpump 0 vctrl i = (i_up + v(tsigna)*v(code)*i_unit_up)*v(upa)
+ - (i_down + (1 - v(tsigna))*v(code)*i_unit_down)*v(dna) - q_offset/reset_pulse*v(botha)

* filter
.model filter lpf_model (r={r} c1={c1} c2={c2} rspread={rspread} cspread={cspread})
Nlpf vctrl vc1 0 filter

* bias preset and standby hold
Bpreset_vctrl 0 vctrl i = v(biasa)*v(preseta)*(vpre - v(vctrl))/r_preset
Bpreset_vc1 0 vc1 i = v(biasa)*v(preseta)*(vpre - v(vc1))/r_preset
Bhold_vctrl 0 vctrl i = v(holda)*((half - v(vctrl))/r_hold + i_leak)
Bhold_vc1 0 vc1 i = v(holda)*((half - v(vc1))/r_hold + i_leak)

* probes
Aprobe [refd fb loop_en locked cal_done] [refv fbv loop_env lockedv caldonev] unit

.ic v(vctrl)={vstart} v(vc1)={vstart}
.options method=trap
.tran 1p {tstop} 0 {maxstep}
.csparam stop_done={stop_done}

.control
pre_osdi vco.osdi
pre_osdi edges.osdi
pre_osdi lpf.osdi
* keep the default trtol, which XSPICE bridges would cut to 1
set xtrtol=7
set wr_singlescale
set wr_vecnames

* end a cold start at cal_done when asked
if stop_done
  stop when v(caldonev) > 0.5
end
run
wrdata model.dat v(vctrl) v(vc1) v(refv) v(fbv) v(loop_env) v(lockedv) v(caldonev)
rusage all
.endc
.end
