* gated-ring-oscillator TDC

* The ring stage is the reference for the PFD's reset delay. Each half of a
* stage is an inverter of one-fin regular-Vt devices (nmos_rvt, pmos_rvt nfin=1)
* behind five-fin rail switches shared by the pair, loaded by the next stage, a
* one-fin cross-coupled keeper pair, a one-fin buffer and a two-fin clear device.
* The free-running stage delay is 15.5 ps at tt (transistors), so
* K = 1.28 x 165 ps / 15.5 ps is 13.7.

.subckt tdc_inv in out vdd vss
Np out in vdd vdd pmos_rvt nfin=1 $ minimum, logic level only
Nn out in vss vss nmos_rvt nfin=1 $ minimum, logic level only
.ends tdc_inv

.subckt tdc_inv2 in out vdd vss
Np out in vdd vdd pmos_rvt nfin=2 $ drives a wide gate or a clock
Nn out in vss vss nmos_rvt nfin=2 $ drives a wide gate or a clock
.ends tdc_inv2

.subckt tdc_nand in other out vdd vss
Npa out in vdd vdd pmos_rvt nfin=2 $ two fins to cut the crossbar's mismatch
Npb out other vdd vdd pmos_rvt nfin=2 $ two fins to cut the crossbar's mismatch
Nna out in mid vss nmos_rvt nfin=2 $ timing input at the top of the stack
Nnb mid other vss vss nmos_rvt nfin=2 $ static select at the bottom
Cw_mid mid vss {cwire}
.ends tdc_nand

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

* pseudo-differential ring stage, drivers on gated rails, keepers on the supplies
* Each stage has rail switches of its own. Shared gated rails would let the
* keepers of the held stages feed the stage due to switch, and the ring would
* creep on between windows.
.subckt tdc_stage inp inn outp outn en enb vdd vss
Nhead vh enb vdd vdd pmos_rvt nfin=5 $ rail switch, sets the stage near 15 ps
Nfoot vl en vss vss nmos_rvt nfin=5 $ rail switch, sets the stage near 15 ps
Npp outp inp vh vdd pmos_rvt nfin=1 $ ring stage, sets the 15 ps unit
Nnp outp inp vl vss nmos_rvt nfin=1 $ ring stage, sets the 15 ps unit
Npn outn inn vh vdd pmos_rvt nfin=1 $ ring stage, sets the 15 ps unit
Nnn outn inn vl vss nmos_rvt nfin=1 $ ring stage, sets the 15 ps unit
Nkpp outp outn vdd vdd pmos_rvt nfin=1 $ keeper, holds the state between windows
Nknp outp outn vss vss nmos_rvt nfin=1 $ keeper, holds the state between windows
Nkpn outn outp vdd vdd pmos_rvt nfin=1 $ keeper, holds the state between windows
Nknn outn outp vss vss nmos_rvt nfin=1 $ keeper, holds the state between windows
Cw_vh vh vss {cwire}
Cw_vl vl vss {cwire}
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

.subckt tdc ref fb swap arm clr cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 ovf ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss

* swap crossbar
* ref and fb each drive two timing inputs. In each order one path enters the
* output gate on its upper input and the other on its lower, so the swapped
* difference also cancels the gates' input skew.
Xswapb swap swapb vdd vss tdc_inv
Xg1 ref swapb ref_start vdd vss tdc_nand
Xg2 fb swap fb_start vdd vss tdc_nand
Xg3 fb swapb fb_stop vdd vss tdc_nand
Xg4 ref swap ref_stop vdd vss tdc_nand
Xstart ref_start fb_start start vdd vss tdc_nand
Xstop fb_stop ref_stop stop vdd vss tdc_nand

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
Xclrb clr clrb vdd vss tdc_inv
Xfa start arm rst rstb qa qna vdd vss tdc_dff
Xfb stopd arm rst rstb qb qnb vdd vss tdc_dff
Xboth qna qnb both vdd vss tdc_nor
Xboth1 both both1 vdd vss tdc_slow
Xboth2 both1 both2 vdd vss tdc_slow
Xrstb both2 clr rstb vdd vss tdc_nor
Xrst rstb rst vdd vss tdc_inv
Xwin qna qb win vdd vss tdc_nor
Xenb win enb vdd vss tdc_inv2
Xen enb en vdd vss tdc_inv2

* gated ring
Xs1 n7 n3 n0 n4 en enb vdd vss tdc_stage
Xs2 n0 n4 n1 n5 en enb vdd vss tdc_stage
Xs3 n1 n5 n2 n6 en enb vdd vss tdc_stage
Xs4 n2 n6 n3 n7 en enb vdd vss tdc_stage

* ring clear to state 0 (n0 n2 n5 n7 low)
* Each node carries one clear device, the unused four with their gates at vss,
* so that every node sees the same load.
Nc0 n0 clr vss vss nmos_rvt nfin=2 $ overrides a one-fin keeper
Nc1 n1 vss vss vss nmos_rvt nfin=2 $ load dummy
Nc2 n2 clr vss vss nmos_rvt nfin=2 $ overrides a one-fin keeper
Nc3 n3 vss vss vss nmos_rvt nfin=2 $ load dummy
Nc4 n4 vss vss vss nmos_rvt nfin=2 $ load dummy
Nc5 n5 clr vss vss nmos_rvt nfin=2 $ overrides a one-fin keeper
Nc6 n6 vss vss vss nmos_rvt nfin=2 $ load dummy
Nc7 n7 clr vss vss nmos_rvt nfin=2 $ overrides a one-fin keeper

* phase outputs, one buffer on every node
Xm0 n0 m0 vdd vss tdc_inv
Xm1 n1 m1 vdd vss tdc_inv
Xm2 n2 m2 vdd vss tdc_inv
Xm3 n3 m3 vdd vss tdc_inv
Xm4 n4 m4 vdd vss tdc_inv
Xm5 n5 m5 vdd vss tdc_inv
Xm6 n6 m6 vdd vss tdc_inv
Xm7 n7 m7 vdd vss tdc_inv
Xp0 m0 ph0 vdd vss tdc_inv
Xp1 m1 ph1 vdd vss tdc_inv
Xp2 m2 ph2 vdd vss tdc_inv
Xp3 m3 ph3 vdd vss tdc_inv
Xp4 m4 ph4 vdd vss tdc_inv
Xp5 m5 ph5 vdd vss tdc_inv
Xp6 m6 ph6 vdd vss tdc_inv
Xp7 m7 ph7 vdd vss tdc_inv

* two counts half a ring period apart
* Count A steps on state 7 to 0 (n3 rising) and count B on state 3 to 4
* (n7 rising). A rests far from its edge in states 2 to 5 and B in 6, 7, 0
* and 1, so m1 (high in states 2 to 5) picks A there and B elsewhere.
Xclka m3 clka vdd vss tdc_inv2
Xclkb m7 clkb vdd vss tdc_inv2
Xca clka clr clrb na0 na1 na2 na3 na4 na5 na6 vdd vss tdc_count
Xcb clkb clr clrb nb0 nb1 nb2 nb3 nb4 nb5 nb6 vdd vss tdc_count

* overflow, set when count B wraps
Xovf nb6 vdd clr clrb ovf ovfb vdd vss tdc_dff

* count outputs, saturated at 127 by ovf
* The logic reads the ring state s from the Johnson code (ph0, not ph1, ph2,
* not ph3), counting 0 to 7 as the ring runs, and takes the total as
* 8 x cnt + s, less 8 when s is 6 or 7 (cnt then holds B, one ahead of A).
Xo0 m1 m5 na0 nb0 ovfb cnt0 vdd vss tdc_pick
Xo1 m1 m5 na1 nb1 ovfb cnt1 vdd vss tdc_pick
Xo2 m1 m5 na2 nb2 ovfb cnt2 vdd vss tdc_pick
Xo3 m1 m5 na3 nb3 ovfb cnt3 vdd vss tdc_pick
Xo4 m1 m5 na4 nb4 ovfb cnt4 vdd vss tdc_pick
Xo5 m1 m5 na5 nb5 ovfb cnt5 vdd vss tdc_pick
Xo6 m1 m5 na6 nb6 ovfb cnt6 vdd vss tdc_pick

* wire loads
Cw_swapb swapb vss {cwire}
Cw_ref_start ref_start vss {cwire}
Cw_fb_start fb_start vss {cwire}
Cw_fb_stop fb_stop vss {cwire}
Cw_ref_stop ref_stop vss {cwire}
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
Cw_clrb clrb vss {cwire}
Cw_qa qa vss {cwire}
Cw_qna qna vss {cwire}
Cw_qb qb vss {cwire}
Cw_qnb qnb vss {cwire}
Cw_both both vss {cwire}
Cw_both1 both1 vss {cwire}
Cw_both2 both2 vss {cwire}
Cw_rstb rstb vss {cwire}
Cw_rst rst vss {cwire}
Cw_win win vss {cwire}
Cw_enb enb vss {cwire}
Cw_en en vss {cwire}
Cw_n0 n0 vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_n3 n3 vss {cwire}
Cw_n4 n4 vss {cwire}
Cw_n5 n5 vss {cwire}
Cw_n6 n6 vss {cwire}
Cw_n7 n7 vss {cwire}
Cw_m0 m0 vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_m2 m2 vss {cwire}
Cw_m3 m3 vss {cwire}
Cw_m4 m4 vss {cwire}
Cw_m5 m5 vss {cwire}
Cw_m6 m6 vss {cwire}
Cw_m7 m7 vss {cwire}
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
.ends tdc
