* pulse-swallow counter

* Static flip-flops of clocked inverters, rising edge, with ck and ckb from the
* counter's clock buffer. Pass gates are avoided, because they stalled the time
* step above 1 ps. Every D input is taken two or more stages after ck, so that
* a new D cannot race through a master that ckb, one stage behind ck, still
* holds open.

* flip-flop with asynchronous reset, q = d and not rst
.subckt swallow_dffr ck ckb d rst q qb vdd vss
Nip1 ip d vdd vdd pmos_rvt nfin=1 $ master input, minimum
Nip2 m1 ck ip vdd pmos_rvt nfin=1 $ master input, minimum
Nin2 m1 ckb in vss nmos_rvt nfin=1 $ master input, minimum
Nin1 in d vss vss nmos_rvt nfin=1 $ master input, minimum
Nap1 ap m1 vdd vdd pmos_rvt nfin=1 $ master NOR with reset, minimum
Nap2 m2 rst ap vdd pmos_rvt nfin=1 $ master NOR with reset, minimum
Nan1 m2 m1 vss vss nmos_rvt nfin=1 $ master NOR with reset, minimum
Nan2 m2 rst vss vss nmos_rvt nfin=1 $ master NOR with reset, minimum
Nkp1 kp m2 vdd vdd pmos_rvt nfin=1 $ master keeper, minimum
Nkp2 m1 ckb kp vdd pmos_rvt nfin=1 $ master keeper, minimum
Nkn2 m1 ck kn vss nmos_rvt nfin=1 $ master keeper, minimum
Nkn1 kn m2 vss vss nmos_rvt nfin=1 $ master keeper, minimum
Nsp1 sp m2 vdd vdd pmos_rvt nfin=1 $ slave input, minimum
Nsp2 qb ckb sp vdd pmos_rvt nfin=1 $ slave input, minimum
Nsn2 qb ck sn vss nmos_rvt nfin=1 $ slave input, minimum
Nsn1 sn m2 vss vss nmos_rvt nfin=1 $ slave input, minimum
Nop1 op qb vdd vdd pmos_rvt nfin=3 $ output NOR, two in series sized for the three-fin y0n inverter that f0 drives
Nop2 q rst op vdd pmos_rvt nfin=3 $ output NOR, two in series
Non1 q qb vss vss nmos_rvt nfin=2 $ output NOR, matches the stacked pull-up
Non2 q rst vss vss nmos_rvt nfin=1 $ reset pull-down, not timed
Ngp1 gp q vdd vdd pmos_rvt nfin=1 $ slave keeper, minimum
Ngp2 qb ck gp vdd pmos_rvt nfin=1 $ slave keeper, minimum
Ngn2 qb ckb gn vss nmos_rvt nfin=1 $ slave keeper, minimum
Ngn1 gn q vss vss nmos_rvt nfin=1 $ slave keeper, minimum
Cw_ip ip vss {cwire}
Cw_in in vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_ap ap vss {cwire}
Cw_m2 m2 vss {cwire}
Cw_kp kp vss {cwire}
Cw_kn kn vss {cwire}
Cw_sp sp vss {cwire}
Cw_sn sn vss {cwire}
Cw_op op vss {cwire}
Cw_gp gp vss {cwire}
Cw_gn gn vss {cwire}
.ends swallow_dffr

* flip-flop with asynchronous set, q = d or not setb
.subckt swallow_dffs ck ckb d setb q qb vdd vss
Nip1 ip d vdd vdd pmos_rvt nfin=1 $ master input, minimum
Nip2 m1 ck ip vdd pmos_rvt nfin=1 $ master input, minimum
Nin2 m1 ckb in vss nmos_rvt nfin=1 $ master input, minimum
Nin1 in d vss vss nmos_rvt nfin=1 $ master input, minimum
Nap1 m2 m1 vdd vdd pmos_rvt nfin=1 $ master NAND with set, minimum
Nap2 m2 setb vdd vdd pmos_rvt nfin=1 $ master NAND with set, minimum
Nan1 m2 m1 an vss nmos_rvt nfin=1 $ master NAND with set, minimum
Nan2 an setb vss vss nmos_rvt nfin=1 $ master NAND with set, minimum
Nkp1 kp m2 vdd vdd pmos_rvt nfin=1 $ master keeper, minimum
Nkp2 m1 ckb kp vdd pmos_rvt nfin=1 $ master keeper, minimum
Nkn2 m1 ck kn vss nmos_rvt nfin=1 $ master keeper, minimum
Nkn1 kn m2 vss vss nmos_rvt nfin=1 $ master keeper, minimum
Nsp1 sp m2 vdd vdd pmos_rvt nfin=1 $ slave input, minimum
Nsp2 qb ckb sp vdd pmos_rvt nfin=1 $ slave input, minimum
Nsn2 qb ck sn vss nmos_rvt nfin=1 $ slave input, minimum
Nsn1 sn m2 vss vss nmos_rvt nfin=1 $ slave input, minimum
Nop1 q qb vdd vdd pmos_rvt nfin=1 $ output NAND, drives a few one-fin gates
Nop2 q setb vdd vdd pmos_rvt nfin=1 $ set pull-up, not timed
Non1 q qb on vss nmos_rvt nfin=2 $ output NAND, two in series
Non2 on setb vss vss nmos_rvt nfin=2 $ output NAND, two in series
Ngp1 gp q vdd vdd pmos_rvt nfin=1 $ slave keeper, minimum
Ngp2 qb ck gp vdd pmos_rvt nfin=1 $ slave keeper, minimum
Ngn2 qb ckb gn vss nmos_rvt nfin=1 $ slave keeper, minimum
Ngn1 gn q vss vss nmos_rvt nfin=1 $ slave keeper, minimum
Cw_ip ip vss {cwire}
Cw_in in vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_m2 m2 vss {cwire}
Cw_an an vss {cwire}
Cw_kp kp vss {cwire}
Cw_kn kn vss {cwire}
Cw_sp sp vss {cwire}
Cw_sn sn vss {cwire}
Cw_on on vss {cwire}
Cw_gp gp vss {cwire}
Cw_gn gn vss {cwire}
.ends swallow_dffs

* flip-flop without reset
.subckt swallow_dff ck ckb d q vdd vss
Nip1 ip d vdd vdd pmos_rvt nfin=1 $ master input, minimum
Nip2 m1 ck ip vdd pmos_rvt nfin=1 $ master input, minimum
Nin2 m1 ckb in vss nmos_rvt nfin=1 $ master input, minimum
Nin1 in d vss vss nmos_rvt nfin=1 $ master input, minimum
Nap m2 m1 vdd vdd pmos_rvt nfin=1 $ master inverter, minimum
Nan m2 m1 vss vss nmos_rvt nfin=1 $ master inverter, minimum
Nkp1 kp m2 vdd vdd pmos_rvt nfin=1 $ master keeper, minimum
Nkp2 m1 ckb kp vdd pmos_rvt nfin=1 $ master keeper, minimum
Nkn2 m1 ck kn vss nmos_rvt nfin=1 $ master keeper, minimum
Nkn1 kn m2 vss vss nmos_rvt nfin=1 $ master keeper, minimum
Nsp1 sp m2 vdd vdd pmos_rvt nfin=1 $ slave input, minimum
Nsp2 qb ckb sp vdd pmos_rvt nfin=1 $ slave input, minimum
Nsn2 qb ck sn vss nmos_rvt nfin=1 $ slave input, minimum
Nsn1 sn m2 vss vss nmos_rvt nfin=1 $ slave input, minimum
Nop q qb vdd vdd pmos_rvt nfin=2 $ output, drives the prescaler's two three-fin mc gates
Non q qb vss vss nmos_rvt nfin=2 $ output, drives the prescaler's two three-fin mc gates
Ngp1 gp q vdd vdd pmos_rvt nfin=1 $ slave keeper, minimum
Ngp2 qb ck gp vdd pmos_rvt nfin=1 $ slave keeper, minimum
Ngn2 qb ckb gn vss nmos_rvt nfin=1 $ slave keeper, minimum
Ngn1 gn q vss vss nmos_rvt nfin=1 $ slave keeper, minimum
Cw_ip ip vss {cwire}
Cw_in in vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_m2 m2 vss {cwire}
Cw_kp kp vss {cwire}
Cw_kn kn vss {cwire}
Cw_sp sp vss {cwire}
Cw_sn sn vss {cwire}
Cw_qb qb vss {cwire}
Cw_gp gp vss {cwire}
Cw_gn gn vss {cwire}
.ends swallow_dff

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
* The flip-flops store y0, not y1 and not y2, so the ring has one inversion
* (y0 takes not y2, not y1 takes not y0 through the fb chain, not y2 takes
* not y1).

* clock buffer
Nckn_p ckn pin vdd vdd pmos_rvt nfin=2 $ input stage, two fins, the load that the prescaler output is sized for
Nckn_n ckn pin vss vss nmos_rvt nfin=2 $ input stage, two fins, the load that the prescaler output is sized for
Nck_p ck ckn vdd vdd pmos_rvt nfin=4 $ 20 one-fin clock gates and the ckb inverter
Nck_n ck ckn vss vss nmos_rvt nfin=4 $ 20 one-fin clock gates and the ckb inverter
Nckb_p ckb ck vdd vdd pmos_rvt nfin=4 $ 20 one-fin clock gates, kept fast because its lag is the hold window
Nckb_n ckb ck vss vss nmos_rvt nfin=4 $ 20 one-fin clock gates, kept fast because its lag is the hold window

* reset release
* rst_n is taken in by a flip-flop on the counter clock, so the counter leaves
* reset just after a clock edge and every bit meets recovery on the next one.
* Assertion stays asynchronous. rel is the slave node of that flip-flop, which
* is low whenever syncn is high in either clock phase.
Xsync ck ckb vss rst_n syncn rel vdd vss swallow_dffs

* Johnson counter, held at index 0 (y = 001)
* fb then rises on the third prescaler edge after release (the first one takes
* in rst_n), so the delay from release varies only with the phase of release
* within one prescaler cycle.
Xf0 ck ckb y2n syncn y0 y0s vdd vss swallow_dffr
Xf1 ck ckb y0n rel y1n y1 vdd vss swallow_dffs
Xf2 ck ckb y1n syncn y2n y2 vdd vss swallow_dffr

* feedback output
Ny0n_p y0n y0 vdd vdd pmos_rvt nfin=3 $ drives the nine-fin fb inverter, f1 and the decode
Ny0n_n y0n y0 vss vss nmos_rvt nfin=3 $ drives the nine-fin fb inverter, f1 and the decode
Nfb_p fb y0n vdd vdd pmos_rvt nfin=9 $ drives the detector clock and the TDC input, as the kit INVx3 did
Nfb_n fb y0n vss vss nmos_rvt nfin=9 $ drives the detector clock and the TDC input, as the kit INVx3 did

* modulus select, r = (j < S)
* With the swallow bits static, r is written as two complex gates:
*   T = not y1 and (s2 or s0 (s1 or y2) or s1 not y0), which covers S = 1 to 3
*       and the not y1 part of S = 4 and 5
*   U = s2 and (s1 or not s0 not y2 or s0 y0), which covers S = 6 and 7 and the
*       rest of S = 4 (not y2) and S = 5 (y0)
* r = T or U. S = 7 decodes as 6, so a code beyond the range divides by 18.
Ns0n_p s0n s0 vdd vdd pmos_rvt nfin=1 $ static input, minimum
Ns0n_n s0n s0 vss vss nmos_rvt nfin=1 $ static input, minimum
Ntbn tn y1n ta vss nmos_rvt nfin=1 $ decode, one ck cycle to settle
Nt2n ta s2 vss vss nmos_rvt nfin=1 $ decode, minimum
Nt0n ta s0 tb vss nmos_rvt nfin=1 $ decode, minimum
Nt1n tb s1 vss vss nmos_rvt nfin=1 $ decode, minimum
Nty2n tb y2 vss vss nmos_rvt nfin=1 $ decode, minimum
Nt1an ta s1 tc vss nmos_rvt nfin=1 $ decode, minimum
Nty0n tc y0n vss vss nmos_rvt nfin=1 $ decode, minimum
Ntbp tn y1n vdd vdd pmos_rvt nfin=1 $ decode, minimum
Nt2p tp s2 vdd vdd pmos_rvt nfin=1 $ decode, minimum
Nt0p tq s0 tp vdd pmos_rvt nfin=1 $ decode, minimum
Nt1p tr s1 tp vdd pmos_rvt nfin=1 $ decode, minimum
Nty2p tq y2 tr vdd pmos_rvt nfin=1 $ decode, minimum
Nt1ap tn s1 tq vdd pmos_rvt nfin=1 $ decode, minimum
Nty0p tn y0n tq vdd pmos_rvt nfin=1 $ decode, minimum
Nu2n un s2 ua vss nmos_rvt nfin=1 $ decode, minimum
Nu1n ua s1 vss vss nmos_rvt nfin=1 $ decode, minimum
Nu0nn ua s0n ub vss nmos_rvt nfin=1 $ decode, minimum
Nuy2n ub y2n vss vss nmos_rvt nfin=1 $ decode, minimum
Nu0n ua s0 uc vss nmos_rvt nfin=1 $ decode, minimum
Nuy0n uc y0 vss vss nmos_rvt nfin=1 $ decode, minimum
Nu2p un s2 vdd vdd pmos_rvt nfin=1 $ decode, minimum
Nu1p up s1 vdd vdd pmos_rvt nfin=1 $ decode, minimum
Nu0np uq s0n up vdd pmos_rvt nfin=1 $ decode, minimum
Nuy2p uq y2n up vdd pmos_rvt nfin=1 $ decode, minimum
Nu0p un s0 uq vdd pmos_rvt nfin=1 $ decode, minimum
Nuy0p un y0 uq vdd pmos_rvt nfin=1 $ decode, minimum
Nr1n r tn rn vss nmos_rvt nfin=1 $ NAND of the two terms, minimum
Nr2n rn un vss vss nmos_rvt nfin=1 $ NAND of the two terms, minimum
Nr1p r tn vdd vdd pmos_rvt nfin=1 $ NAND of the two terms, minimum
Nr2p r un vdd vdd pmos_rvt nfin=1 $ NAND of the two terms, minimum
Xmc ck ckb r mc vdd vss swallow_dff

* wire load
Cw_ckn ckn vss {cwire}
Cw_ck ck vss {cwire}
Cw_ckb ckb vss {cwire}
Cw_syncn syncn vss {cwire}
Cw_rel rel vss {cwire}
Cw_y0 y0 vss {cwire}
Cw_y0s y0s vss {cwire}
Cw_y0n y0n vss {cwire}
Cw_y1 y1 vss {cwire}
Cw_y1n y1n vss {cwire}
Cw_y2 y2 vss {cwire}
Cw_y2n y2n vss {cwire}
Cw_s0n s0n vss {cwire}
Cw_tn tn vss {cwire}
Cw_ta ta vss {cwire}
Cw_tb tb vss {cwire}
Cw_tc tc vss {cwire}
Cw_tp tp vss {cwire}
Cw_tq tq vss {cwire}
Cw_tr tr vss {cwire}
Cw_un un vss {cwire}
Cw_ua ua vss {cwire}
Cw_ub ub vss {cwire}
Cw_uc uc vss {cwire}
Cw_up up vss {cwire}
Cw_uq uq vss {cwire}
Cw_r r vss {cwire}
Cw_rn rn vss {cwire}
.ends swallow
