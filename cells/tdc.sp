* gated-ring-oscillator TDC

* The ring holds its phase between windows, so the part-stage left at each
* window end carries into the next. Every half of a ring stage has rail
* switches of its own, and its keeper sits on those gated rails, so that
* nothing can finish or undo a transition while the ring is stopped. Each
* ring node is read through a Schmitt trigger, which keeps the counters and
* the phase outputs at logic levels while a node is held between the rails.
* The free-running stage delay is 15.66 ps at tt, 21.48 ps at ss and 12.07 ps
* at ff, and the enable window at zero offset, the stop delay less the start
* path, 124.4, 176.1 and 91.6 ps (tdc bench, seed 1, transistors). With the
* 167 ps reset pulse at tt, K = 1.28 x 167 ps / 15.66 ps is 13.7.

.subckt tdc_inv in out vdd vss
Np out in vdd vdd pmos_rvt nfin=1 $ minimum, logic level only
Nn out in vss vss nmos_rvt nfin=1 $ minimum, logic level only
.ends tdc_inv

.subckt tdc_inv2 in out vdd vss
Np out in vdd vdd pmos_rvt nfin=2 $ drives a wide gate or a clock
Nn out in vss vss nmos_rvt nfin=2 $ drives a wide gate or a clock
.ends tdc_inv2

.subckt tdc_nor4 a b out vdd vss
Npa mid a vdd vdd pmos_rvt nfin=4 $ stacked pull-up, as fast as the pull-down
Npb out b mid vdd pmos_rvt nfin=4 $ stacked pull-up, as fast as the pull-down
Nna out a vss vss nmos_rvt nfin=2 $ drives the enable buffers
Nnb out b vss vss nmos_rvt nfin=2 $ drives the enable buffers
Cw_mid mid vss {cwire}
.ends tdc_nor4

.subckt tdc_nor a b out vdd vss
Npa mid a vdd vdd pmos_rvt nfin=2 $ stacked pull-up, two fins
Npb out b mid vdd pmos_rvt nfin=2 $ stacked pull-up, two fins
Nna out a vss vss nmos_rvt nfin=1 $ minimum pull-down
Nnb out b vss vss nmos_rvt nfin=1 $ minimum pull-down
Cw_mid mid vss {cwire}
.ends tdc_nor

* stacked inverter, about 15 ps at tt
.subckt tdc_slow in out vdd vss
Np1 out in pmid vdd pmos_rvt nfin=1 $ two-high stack for delay
Np2 pmid in vdd vdd pmos_rvt nfin=1 $ two-high stack for delay
Nn1 out in nmid vss nmos_rvt nfin=1 $ two-high stack for delay
Nn2 nmid in vss vss nmos_rvt nfin=1 $ two-high stack for delay
Cw_pmid pmid vss {cwire}
Cw_nmid nmid vss {cwire}
.ends tdc_slow

* ring node buffer
.subckt tdc_nbuf in out vdd vss
Np out in vdd vdd pmos_rvt nfin=1 $ minimum
Nn out in vss vss nmos_rvt nfin=2 $ second fin loads the node, sets the stage near 15 ps at tt
.ends tdc_nbuf

* inverting Schmitt trigger
* A held ring node can sit between the rails for the whole off-time. The
* hysteresis keeps the output at its last level until the node moves on.
.subckt tdc_schmitt in out vdd vss
Np1 ps in vdd vdd pmos_rvt nfin=1 $ minimum, logic level only
Np2 out in ps vdd pmos_rvt nfin=1 $ minimum, logic level only
Nn1 ns in vss vss nmos_rvt nfin=1 $ minimum, logic level only
Nn2 out in ns vss nmos_rvt nfin=1 $ minimum, logic level only
Npf ps out vss vdd pmos_rvt nfin=1 $ feedback, about 0.28 V of hysteresis at tt
Nnf ns out vdd vss nmos_rvt nfin=1 $ feedback, about 0.28 V of hysteresis at tt
Cw_ps ps vss {cwire}
Cw_ns ns vss {cwire}
.ends tdc_schmitt

* enable buffer stages with a cross-coupled pair between the two outputs
.subckt tdc_xbuf in out other vdd vss
Np out in vdd vdd pmos_rvt nfin=2 $ drives the last stage
Nn out in vss vss nmos_rvt nfin=2 $ drives the last stage
Nkp out other vdd vdd pmos_rvt nfin=2 $ pulls the pair together, cuts the one-inverter skew
Nkn out other vss vss nmos_rvt nfin=2 $ pulls the pair together, cuts the one-inverter skew
.ends tdc_xbuf

.subckt tdc_xdrv in out other vdd vss
Np out in vdd vdd pmos_rvt nfin=6 $ drives 40 fins of switch and dummy gates
Nn out in vss vss nmos_rvt nfin=6 $ drives 40 fins of switch and dummy gates
Nkp out other vdd vdd pmos_rvt nfin=2 $ holds en and enb within 1 ps of each other
Nkn out other vss vss nmos_rvt nfin=2 $ holds en and enb within 1 ps of each other
.ends tdc_xdrv

* half of a ring stage, driver and keeper on rails of its own
* A switch that opens kicks its floating rail by its gate overlap, and the
* kick would push a held node along. The dummy beside each switch, gated by
* the opposite enable, takes that charge back.
.subckt tdc_half in out other en enb vdd vss
Np out in vh vdd pmos_lvt nfin=1 $ ring driver, sets the stage delay
Nn out in vl vss nmos_lvt nfin=1 $ ring driver, sets the stage delay
Nkp out other vh vdd pmos_rvt nfin=1 $ keeper, makes the stage differential
Nkn out other vl vss nmos_rvt nfin=1 $ keeper, makes the stage differential
Nhead vh enb vdd vdd pmos_rvt nfin=3 $ rail switch, regular Vt for the hold
Nfoot vl en vss vss nmos_rvt nfin=3 $ rail switch, regular Vt for the hold
Ndh vh en vh vdd pmos_rvt nfin=2 $ dummy, cancels the head switch's kick
Ndl vl enb vl vss nmos_rvt nfin=2 $ dummy, cancels the foot switch's kick
Cw_vh vh vss {cwire}
Cw_vl vl vss {cwire}
.ends tdc_half

* pseudo-differential ring stage
.subckt tdc_stage inp inn outp outn en enb vdd vss
Xp inp outp outn en enb vdd vss tdc_half
Xn inn outn outp en enb vdd vss tdc_half
.ends tdc_stage

* TSPC toggle stage with clear, q toggles on each rising clk
.subckt tdc_tspc clk clr clrb q qn vdd vss
Np1 x q vdd vdd pmos_rvt nfin=1 $ minimum, dynamic stage
Np2 a clk x vdd pmos_rvt nfin=1 $ minimum, dynamic stage
Nn1 a q vss vss nmos_rvt nfin=1 $ minimum, dynamic stage
Np3 b clk vdd vdd pmos_rvt nfin=1 $ precharge
Nn2 b a y vss nmos_rvt nfin=1 $ evaluate
Nn3 y clk vss vss nmos_rvt nfin=1 $ evaluate
Np4 q b vdd vdd pmos_rvt nfin=1 $ output stage
Nn4 q b z vss nmos_rvt nfin=1 $ output stage
Nn5 z clk vss vss nmos_rvt nfin=1 $ output stage
Nra a clr vss vss nmos_rvt nfin=2 $ clear, overrides the one-fin stack
Nrb b clrb vdd vdd pmos_rvt nfin=2 $ clear, overrides the one-fin stack
Nrq q clr vss vss nmos_rvt nfin=2 $ clear, overrides the one-fin stack
Xqn q qn vdd vss tdc_inv
Cw_x x vss {cwire}
Cw_a a vss {cwire}
Cw_b b vss {cwire}
Cw_y y vss {cwire}
Cw_z z vss {cwire}
.ends tdc_tspc

* static flip-flop with clear, q samples d on the rising clk
* Clocked inverters stand in for pass gates, which stalled the time step at
* steps above 1 ps.
.subckt tdc_dff clk d rst rstb q qn vdd vss
Xck clk ckb vdd vss tdc_inv
Ndp1 dp d vdd vdd pmos_rvt nfin=1 $ master input, minimum
Ndp2 m1 clk dp vdd pmos_rvt nfin=1 $ master input, minimum
Ndn2 m1 ckb dn vss nmos_rvt nfin=1 $ master input, minimum
Ndn1 dn d vss vss nmos_rvt nfin=1 $ master input, minimum
Nmp1 mp m1 vdd vdd pmos_rvt nfin=1 $ master NOR with clear, minimum
Nmp2 m2 rst mp vdd pmos_rvt nfin=1 $ master NOR with clear, minimum
Nmn1 m2 m1 vss vss nmos_rvt nfin=1 $ master NOR with clear, minimum
Nmn2 m2 rst vss vss nmos_rvt nfin=1 $ master NOR with clear, minimum
Nfp1 fp m2 vdd vdd pmos_rvt nfin=1 $ master keeper, minimum
Nfp2 m1 ckb fp vdd pmos_rvt nfin=1 $ master keeper, minimum
Nfn2 m1 clk fn vss nmos_rvt nfin=1 $ master keeper, minimum
Nfn1 fn m2 vss vss nmos_rvt nfin=1 $ master keeper, minimum
Nep1 ep m2 vdd vdd pmos_rvt nfin=1 $ slave input, minimum
Nep2 s1 ckb ep vdd pmos_rvt nfin=1 $ slave input, minimum
Nen2 s1 clk en vss nmos_rvt nfin=1 $ slave input, minimum
Nen1 en m2 vss vss nmos_rvt nfin=1 $ slave input, minimum
Nsp1 sp s1 vdd vdd pmos_rvt nfin=1 $ slave NOR with clear, minimum
Nsp2 q rst sp vdd pmos_rvt nfin=1 $ slave NOR with clear, minimum
Nsn1 q s1 vss vss nmos_rvt nfin=1 $ slave NOR with clear, minimum
Nsn2 q rst vss vss nmos_rvt nfin=1 $ slave NOR with clear, minimum
Ngp1 gp q vdd vdd pmos_rvt nfin=1 $ slave keeper, minimum
Ngp2 s1 clk gp vdd pmos_rvt nfin=1 $ slave keeper, minimum
Ngn2 s1 ckb gn vss nmos_rvt nfin=1 $ slave keeper, minimum
Ngn1 gn q vss vss nmos_rvt nfin=1 $ slave keeper, minimum
Xqn q qn vdd vss tdc_inv
Cw_ckb ckb vss {cwire}
Cw_dp dp vss {cwire}
Cw_dn dn vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_mp mp vss {cwire}
Cw_m2 m2 vss {cwire}
Cw_fp fp vss {cwire}
Cw_fn fn vss {cwire}
Cw_ep ep vss {cwire}
Cw_en en vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_sp sp vss {cwire}
Cw_gp gp vss {cwire}
Cw_gn gn vss {cwire}
.ends tdc_dff

* 7-bit ripple count, two TSPC stages then static flip-flops
.subckt tdc_count clk clr clrb nq0 nq1 nq2 nq3 nq4 nq5 nq6 vdd vss
X0 clk clr clrb q0 nq0 vdd vss tdc_tspc
X1 nq0 clr clrb q1 nq1 vdd vss tdc_tspc
X2 nq1 nq2 clr clrb q2 nq2 vdd vss tdc_dff
X3 nq2 nq3 clr clrb q3 nq3 vdd vss tdc_dff
X4 nq3 nq4 clr clrb q4 nq4 vdd vss tdc_dff
X5 nq4 nq5 clr clrb q5 nq5 vdd vss tdc_dff
X6 nq5 nq6 clr clrb q6 nq6 vdd vss tdc_dff
Cw_q0 q0 vss {cwire}
Cw_q1 q1 vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_q3 q3 vss {cwire}
Cw_q4 q4 vss {cwire}
Cw_q5 q5 vss {cwire}
Cw_q6 q6 vss {cwire}
.ends tdc_count

* output bit, out = sel qa + selb qb + ovf from inverted counts
.subckt tdc_pick sel selb nqa nqb ovfb out vdd vss
Nn1 out selb m1 vss nmos_rvt nfin=1 $ logic output, minimum
Nn2 out nqa m1 vss nmos_rvt nfin=1 $ logic output, minimum
Nn3 m1 sel m2 vss nmos_rvt nfin=1 $ logic output, minimum
Nn4 m1 nqb m2 vss nmos_rvt nfin=1 $ logic output, minimum
Nn5 m2 ovfb vss vss nmos_rvt nfin=1 $ logic output, minimum
Np1 p1 selb vdd vdd pmos_rvt nfin=1 $ logic output, minimum
Np2 out nqa p1 vdd pmos_rvt nfin=1 $ logic output, minimum
Np3 p2 sel vdd vdd pmos_rvt nfin=1 $ logic output, minimum
Np4 out nqb p2 vdd pmos_rvt nfin=1 $ logic output, minimum
Np5 out ovfb vdd vdd pmos_rvt nfin=1 $ logic output, minimum
Cw_m1 m1 vss {cwire}
Cw_m2 m2 vss {cwire}
Cw_p1 p1 vss {cwire}
Cw_p2 p2 vss {cwire}
.ends tdc_pick

* crossbar gate, timing input at the top of the stack
.subckt tdc_xnand in sel out vdd vss
Npa out in vdd vdd pmos_rvt nfin=8 $ idle edge only, half the pull-down to save input load
Npb out sel vdd vdd pmos_rvt nfin=4 $ holds the unselected output high
Nna out in mid vss nmos_rvt nfin=16 $ timing edge, eight times the first gate's fins for its mismatch
Nnb mid sel vss vss nmos_rvt nfin=16 $ static select, in the timing path's stack so sized alike
Cw_mid mid vss {cwire}
.ends tdc_xnand

* merge gate, whose pull-ups carry the timing edge
.subckt tdc_mnand a b out vdd vss
Npa out a vdd vdd pmos_rvt nfin=16 $ timing edge of one order, sized for its mismatch
Npb out b vdd vdd pmos_rvt nfin=16 $ timing edge of the other order, sized for its mismatch
Nna out a mid vss nmos_rvt nfin=8 $ idle edge only
Nnb mid b vss vss nmos_rvt nfin=8 $ idle edge only
Cw_mid mid vss {cwire}
.ends tdc_mnand

* select driver
.subckt tdc_inv6 in out vdd vss
Np out in vdd vdd pmos_rvt nfin=6 $ drives the crossbar's selects, set before the next edge
Nn out in vss vss nmos_rvt nfin=6 $ drives the crossbar's selects, set before the next edge
.ends tdc_inv6

* swap crossbar and merge gates
* With swap low, ref starts the window through Xg1 and fb stops it through Xg3,
* and both enter their merge gates on the upper input (a). With swap high, fb
* starts it through Xg2 and ref stops it through Xg4, both on the lower input
* (b). The merge gates' input skew is therefore common to start and stop in
* each order and cancels in the window, and the swap cancels the rest of what
* start and stop have in common. The mismatch between the four paths stays,
* so the gates are large. With the divider's nine-fin output stage driving ref
* and fb, 20 seeds gave a zero-offset reading of 0.81 ps sigma with two-fin
* gates and 0.17 ps with these (crossbar deck at ss, transistors).
* Each of ref and fb sees 48 fins of gate here against 8 with two-fin gates,
* 1.75 fF against 0.31 fF (small signal at 1 GHz, tt, either input level), so
* the TDC adds 1.44 fF more to each of the detector's inputs, the same on both.
.subckt tdc_xbar ref fb swap start stop vdd vss
Xswapn swap swapn vdd vss tdc_inv2
Xswapt swapn swapt vdd vss tdc_inv6
Xswapb swapt swapb vdd vss tdc_inv6
Xg1 ref swapb ref_start vdd vss tdc_xnand
Xg2 fb swapt fb_start vdd vss tdc_xnand
Xg3 fb swapb fb_stop vdd vss tdc_xnand
Xg4 ref swapt ref_stop vdd vss tdc_xnand
Xstart ref_start fb_start start vdd vss tdc_mnand
Xstop fb_stop ref_stop stop vdd vss tdc_mnand
Cw_swapn swapn vss {cwire}
Cw_swapt swapt vss {cwire}
Cw_swapb swapb vss {cwire}
Cw_ref_start ref_start vss {cwire}
Cw_fb_start fb_start vss {cwire}
Cw_fb_stop fb_stop vss {cwire}
Cw_ref_stop ref_stop vss {cwire}
.ends tdc_xbar

* start and stop, window latch and enable drivers
.subckt tdc_front ref fb swap arm clr en enb vdd vss

* swap crossbar and merge gates
Xxbar ref fb swap start stop vdd vss tdc_xbar

* stop delay, seven stacked inverters and one plain
Xd1 stop d1 vdd vss tdc_slow
Xd2 d1 d2 vdd vss tdc_slow
Xd3 d2 d3 vdd vss tdc_slow
Xd4 d3 d4 vdd vss tdc_slow
Xd5 d4 d5 vdd vss tdc_slow
Xd6 d5 d6 vdd vss tdc_slow
Xd7 d6 d7 vdd vss tdc_slow
Xd8 d7 stopd vdd vss tdc_inv

* window latch
* Both flip-flops sample arm, so an unarmed cycle leaves neither set. The
* reset runs through two stacked inverters so that it lasts until both
* masters have flipped, else a flip-flop whose clock is still high sets again.
Xfa start arm rst rstb qa qna vdd vss tdc_dff
Xfb stopd arm rst rstb qb qnb vdd vss tdc_dff
Xboth qna qnb both vdd vss tdc_nor
Xboth1 both both1 vdd vss tdc_slow
Xboth2 both1 both2 vdd vss tdc_slow
Xrstb both2 clr rstb vdd vss tdc_nor
Xrst rstb rst vdd vss tdc_inv

* window gate
* Each flip-flop output is buffered before the gate, and the gate is sized to
* drive the enable path, because a slow rise of win cut short by its fall
* shortened windows under about 80 ps by up to 2 ps more than long ones.
Xqab qa qab vdd vss tdc_inv2
Xqbb qb qbb vdd vss tdc_inv2
Xqbc qbb qbc vdd vss tdc_inv2
Xwin qab qbc win vdd vss tdc_nor4

* enable drivers
* The dummies in the ring cancel the switches' kicks only if en and enb
* switch together, so both come from one cross-coupled pair.
Xwinb win winb vdd vss tdc_inv
X1p winb s1p s1n vdd vss tdc_xbuf
X1n win s1n s1p vdd vss tdc_xbuf
X2p s1p enb en vdd vss tdc_xdrv
X2n s1n en enb vdd vss tdc_xdrv

Cw_start start vss {cwire}
Cw_stop stop vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_d3 d3 vss {cwire}
Cw_d4 d4 vss {cwire}
Cw_d5 d5 vss {cwire}
Cw_d6 d6 vss {cwire}
Cw_d7 d7 vss {cwire}
Cw_stopd stopd vss {cwire}
Cw_qa qa vss {cwire}
Cw_qna qna vss {cwire}
Cw_qb qb vss {cwire}
Cw_qnb qnb vss {cwire}
Cw_both both vss {cwire}
Cw_both1 both1 vss {cwire}
Cw_both2 both2 vss {cwire}
Cw_rstb rstb vss {cwire}
Cw_rst rst vss {cwire}
Cw_qab qab vss {cwire}
Cw_qbb qbb vss {cwire}
Cw_qbc qbc vss {cwire}
Cw_win win vss {cwire}
Cw_winb winb vss {cwire}
Cw_s1p s1p vss {cwire}
Cw_s1n s1n vss {cwire}
.ends tdc_front

* gated ring with its clear and node buffers
.subckt tdc_ring en enb clr clrb b0 b1 b2 b3 b4 b5 b6 b7 vdd vss
Xs1 n7 n3 n0 n4 en enb vdd vss tdc_stage
Xs2 n0 n4 n1 n5 en enb vdd vss tdc_stage
Xs3 n1 n5 n2 n6 en enb vdd vss tdc_stage
Xs4 n2 n6 n3 n7 en enb vdd vss tdc_stage

* clear to state 0 (n0 n2 n5 n7 low)
* The rails are off while clr is high, so every node is set by a device of
* its own. Each node carries one clear device of each type, the unused ones
* with their gates off, so that every node sees the same load and leakage.
Nc0 n0 clr vss vss nmos_sram nfin=1 $ clears a floating node, high Vt for the hold
Nc1 n1 vss vss vss nmos_sram nfin=1 $ load and leakage dummy
Nc2 n2 clr vss vss nmos_sram nfin=1 $ clears a floating node, high Vt for the hold
Nc3 n3 vss vss vss nmos_sram nfin=1 $ load and leakage dummy
Nc4 n4 vss vss vss nmos_sram nfin=1 $ load and leakage dummy
Nc5 n5 clr vss vss nmos_sram nfin=1 $ clears a floating node, high Vt for the hold
Nc6 n6 vss vss vss nmos_sram nfin=1 $ load and leakage dummy
Nc7 n7 clr vss vss nmos_sram nfin=1 $ clears a floating node, high Vt for the hold
Nd0 n0 vdd vdd vdd pmos_sram nfin=1 $ load and leakage dummy
Nd1 n1 clrb vdd vdd pmos_sram nfin=1 $ sets a floating node, high Vt for the hold
Nd2 n2 vdd vdd vdd pmos_sram nfin=1 $ load and leakage dummy
Nd3 n3 clrb vdd vdd pmos_sram nfin=1 $ sets a floating node, high Vt for the hold
Nd4 n4 clrb vdd vdd pmos_sram nfin=1 $ sets a floating node, high Vt for the hold
Nd5 n5 vdd vdd vdd pmos_sram nfin=1 $ load and leakage dummy
Nd6 n6 clrb vdd vdd pmos_sram nfin=1 $ sets a floating node, high Vt for the hold
Nd7 n7 vdd vdd vdd pmos_sram nfin=1 $ load and leakage dummy

* node buffers, a light inverter on each node
Xb0 n0 b0 vdd vss tdc_nbuf
Xb1 n1 b1 vdd vss tdc_nbuf
Xb2 n2 b2 vdd vss tdc_nbuf
Xb3 n3 b3 vdd vss tdc_nbuf
Xb4 n4 b4 vdd vss tdc_nbuf
Xb5 n5 b5 vdd vss tdc_nbuf
Xb6 n6 b6 vdd vss tdc_nbuf
Xb7 n7 b7 vdd vss tdc_nbuf

Cw_n0 n0 vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_n3 n3 vss {cwire}
Cw_n4 n4 vss {cwire}
Cw_n5 n5 vss {cwire}
Cw_n6 n6 vss {cwire}
Cw_n7 n7 vss {cwire}
.ends tdc_ring

* Schmitt triggers on the node buffers
.subckt tdc_sense b0 b1 b2 b3 b4 b5 b6 b7 s0 s1 s2 s3 s4 s5 s6 s7 vdd vss
Xt0 b0 s0 vdd vss tdc_schmitt
Xt1 b1 s1 vdd vss tdc_schmitt
Xt2 b2 s2 vdd vss tdc_schmitt
Xt3 b3 s3 vdd vss tdc_schmitt
Xt4 b4 s4 vdd vss tdc_schmitt
Xt5 b5 s5 vdd vss tdc_schmitt
Xt6 b6 s6 vdd vss tdc_schmitt
Xt7 b7 s7 vdd vss tdc_schmitt
.ends tdc_sense

.subckt tdc ref fb swap arm clr cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 ovf ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss
Xclrb clr clrb vdd vss tdc_inv
Xfront ref fb swap arm clr en enb vdd vss tdc_front
Xring en enb clr clrb b0 b1 b2 b3 b4 b5 b6 b7 vdd vss tdc_ring
Xsense b0 b1 b2 b3 b4 b5 b6 b7 s0 s1 s2 s3 s4 s5 s6 s7 vdd vss tdc_sense

* phase outputs
* s(k) follows node k, and node k + 4 is its complement, so ph(k) is taken
* from s(k + 4) through one inverter.
Xp0 s4 ph0 vdd vss tdc_inv
Xp1 s5 ph1 vdd vss tdc_inv
Xp2 s6 ph2 vdd vss tdc_inv
Xp3 s7 ph3 vdd vss tdc_inv
Xp4 s0 ph4 vdd vss tdc_inv
Xp5 s1 ph5 vdd vss tdc_inv
Xp6 s2 ph6 vdd vss tdc_inv
Xp7 s3 ph7 vdd vss tdc_inv

* two counts half a ring period apart
* Count A steps on state 7 to 0 (node 3 rising) and count B on state 3 to 4
* (node 7 rising). A rests far from its edge in states 2 to 5 and B in 6, 7, 0
* and 1, so the select (high in states 2 to 5, node 5) picks A there and B
* elsewhere.
Xclka s7 clka vdd vss tdc_inv2
Xclkb s3 clkb vdd vss tdc_inv2
Xca clka clr clrb na0 na1 na2 na3 na4 na5 na6 vdd vss tdc_count
Xcb clkb clr clrb nb0 nb1 nb2 nb3 nb4 nb5 nb6 vdd vss tdc_count

* overflow, set when count B wraps
Xovf nb6 vdd clr clrb ovf ovfb vdd vss tdc_dff

* count outputs, saturated at 127 by ovf
* The logic reads the ring state s from the Johnson code (ph0, not ph1, ph2,
* not ph3), counting 0 to 7 as the ring runs, and takes the total as
* 8 x cnt + s, less 8 when s is 6 or 7 (cnt then holds B, one ahead of A).
* Both select lines come from s5, the trigger that also gives ph1. With s1 as
* the other line, a pair of nodes held mid-transition could leave one trigger
* flipped and not the other, and with both lines high every count bit read 0.
Xselb s5 selb vdd vss tdc_inv2
Xo0 s5 selb na0 nb0 ovfb cnt0 vdd vss tdc_pick
Xo1 s5 selb na1 nb1 ovfb cnt1 vdd vss tdc_pick
Xo2 s5 selb na2 nb2 ovfb cnt2 vdd vss tdc_pick
Xo3 s5 selb na3 nb3 ovfb cnt3 vdd vss tdc_pick
Xo4 s5 selb na4 nb4 ovfb cnt4 vdd vss tdc_pick
Xo5 s5 selb na5 nb5 ovfb cnt5 vdd vss tdc_pick
Xo6 s5 selb na6 nb6 ovfb cnt6 vdd vss tdc_pick

* wire loads
Cw_clrb clrb vss {cwire}
Cw_en en vss {cwire}
Cw_enb enb vss {cwire}
Cw_b0 b0 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_b3 b3 vss {cwire}
Cw_b4 b4 vss {cwire}
Cw_b5 b5 vss {cwire}
Cw_b6 b6 vss {cwire}
Cw_b7 b7 vss {cwire}
Cw_s0 s0 vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_s4 s4 vss {cwire}
Cw_s5 s5 vss {cwire}
Cw_s6 s6 vss {cwire}
Cw_s7 s7 vss {cwire}
Cw_clka clka vss {cwire}
Cw_clkb clkb vss {cwire}
Cw_na0 na0 vss {cwire}
Cw_na1 na1 vss {cwire}
Cw_na2 na2 vss {cwire}
Cw_na3 na3 vss {cwire}
Cw_na4 na4 vss {cwire}
Cw_na5 na5 vss {cwire}
Cw_na6 na6 vss {cwire}
Cw_nb0 nb0 vss {cwire}
Cw_nb1 nb1 vss {cwire}
Cw_nb2 nb2 vss {cwire}
Cw_nb3 nb3 vss {cwire}
Cw_nb4 nb4 vss {cwire}
Cw_nb5 nb5 vss {cwire}
Cw_nb6 nb6 vss {cwire}
Cw_ovfb ovfb vss {cwire}
Cw_selb selb vss {cwire}
.ends tdc
