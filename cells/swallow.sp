* pulse-swallow counter
.subckt swallow pin s0 s1 s2 rst_n fb mc vdd vss

* Program and swallow counts share one mod-6 Johnson counter (P = 6) clocked by
* the prescaler. mc is registered and asks for divide by 3 in the first S of
* the six prescaler cycles, so one fb period is 3S + 2(6 - S) = 12 + S input
* cycles. Each out edge of the prescaler is its modulus decision, so the mc
* loaded on one edge sets the length of the cycle after the next edge, and
* the decode looks two states ahead.
*
* The Johnson state y0 y1 y2 runs 001 000 100 110 111 011 (index j = 0 to 5
* of the cycle that it selects). fb is y0 and rises as the state enters 100.
* The three flip-flops form a ring of three inversions, so the stored bits
* are y0, not y1 and y2.

* clock buffer
Xck vss vdd pin ck BUFx4_ASAP7_75t_R $ one prescaler output drives five flip-flop clocks

* reset release
* rst_n is taken in by a flip-flop on the counter clock, so the counter leaves
* reset just after a clock edge and every bit meets recovery on the next one.
* Assertion stays asynchronous.
Xsync vss vdd ck vdd rst_n vdd syncn DFFASRHQNx1_ASAP7_75t_R
Xrel vss vdd syncn rel INVx1_ASAP7_75t_R

* Johnson counter, held at index 0 (y = 001)
* fb then rises on the third prescaler edge after release (the first one takes
* in rst_n), so the delay from release varies only with the phase of release
* within one prescaler cycle.
Xf0 vss vdd ck qn2 rel vdd qn0 DFFASRHQNx1_ASAP7_75t_R
Xf1 vss vdd ck qn0 vdd rel qn1 DFFASRHQNx1_ASAP7_75t_R
Xf2 vss vdd ck qn1 vdd rel qn2 DFFASRHQNx1_ASAP7_75t_R

* feedback output
Xfb vss vdd qn0 fb INVx3_ASAP7_75t_R $ drives the detector clock and the TDC input

* run decodes, r_m true for j < m
Xy1n vss vdd qn1 y1n INVx1_ASAP7_75t_R
Xr1 vss vdd qn2 qn1 r1 NOR2xp33_ASAP7_75t_R
Xr2 vss vdd y1n qn0 r2 AND2x2_ASAP7_75t_R
Xr4 vss vdd qn2 y1n r4 OR2x2_ASAP7_75t_R
Xr5 vss vdd qn1 qn0 r5 NAND2xp33_ASAP7_75t_R

* swallow count, one-hot
* S = 7 decodes as 6, so a code beyond the range divides by 18.
Xs0n vss vdd s0 s0n INVx1_ASAP7_75t_R
Xs1n vss vdd s1 s1n INVx1_ASAP7_75t_R
Xs2n vss vdd s2 s2n INVx1_ASAP7_75t_R
Xsel1 vss vdd s2n s1n s0 sel1 AND3x1_ASAP7_75t_R
Xsel2 vss vdd s2n s1 s0n sel2 AND3x1_ASAP7_75t_R
Xsel3 vss vdd s2n s1 s0 sel3 AND3x1_ASAP7_75t_R
Xsel4 vss vdd s2 s1n s0n sel4 AND3x1_ASAP7_75t_R
Xsel5 vss vdd s2 s1n s0 sel5 AND3x1_ASAP7_75t_R
Xsel6 vss vdd s1 s2 sel6 AND2x2_ASAP7_75t_R

* modulus select, j < S
Xa vss vdd sel1 r1 r2 sel2 terma AO22x1_ASAP7_75t_R
Xb vss vdd sel3 y1n r4 sel4 termb AO22x1_ASAP7_75t_R
Xc vss vdd sel5 r5 sel6 termc AO21x1_ASAP7_75t_R
Xd vss vdd termc termb terma dmc NOR3x1_ASAP7_75t_R
Xmc vss vdd ck dmc mc DFFHQNx1_ASAP7_75t_R

* wire load
Cw_ck ck vss {cwire}
Cw_syncn syncn vss {cwire}
Cw_rel rel vss {cwire}
Cw_qn0 qn0 vss {cwire}
Cw_qn1 qn1 vss {cwire}
Cw_qn2 qn2 vss {cwire}
Cw_y1n y1n vss {cwire}
Cw_r1 r1 vss {cwire}
Cw_r2 r2 vss {cwire}
Cw_r4 r4 vss {cwire}
Cw_r5 r5 vss {cwire}
Cw_s0n s0n vss {cwire}
Cw_s1n s1n vss {cwire}
Cw_s2n s2n vss {cwire}
Cw_sel1 sel1 vss {cwire}
Cw_sel2 sel2 vss {cwire}
Cw_sel3 sel3 vss {cwire}
Cw_sel4 sel4 vss {cwire}
Cw_sel5 sel5 vss {cwire}
Cw_sel6 sel6 vss {cwire}
Cw_terma terma vss {cwire}
Cw_termb termb vss {cwire}
Cw_termc termc vss {cwire}
Cw_dmc dmc vss {cwire}
.ends swallow
