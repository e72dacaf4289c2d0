* detector reset pulse with ref and fb coincident
.param vset=0.35
.param half={vdd/2}
.param maxstep=50p
.include header.sp
.include cells.sp

* supply and held output
Vdd vdd 0 {vdd}
Vout vctrl 0 {vset}
Rplate vc1 vctrl 1k

* bias, enabled, with the ring's input diode on ivco
Xbias vdd 0 0 vctrl vc1 ibias ivco vdd vdd 0 bias
Nvload ivco ivco vdd vdd pmos_lvt nfin=20 $ ring input diode
Cw_ibias ibias 0 {cwire}
Cw_ivco ivco 0 {cwire}

* detector leaves reset 0.35 ns ahead of the edges
Vpen pen 0 pwl(0 0 0.1n 0 0.13n {vdd})
Vsref sref 0 pwl(0 0 0.485n 0 0.515n {vdd})
Vsfb sfb 0 pwl(0 0 0.485n 0 0.515n {vdd})
* reference and feedback through two inverters each, for real edges
Nr1p rm sref vdd vdd pmos_lvt nfin=2 $ driver
Nr1n rm sref 0 0 nmos_lvt nfin=2 $ driver
Nr2p ref rm vdd vdd pmos_lvt nfin=4 $ driver
Nr2n ref rm 0 0 nmos_lvt nfin=4 $ driver
Nf1p fm sfb vdd vdd pmos_lvt nfin=2 $ driver
Nf1n fm sfb 0 0 nmos_lvt nfin=2 $ driver
Nf2p fb fm vdd vdd pmos_lvt nfin=4 $ driver
Nf2n fb fm 0 0 nmos_lvt nfin=4 $ driver
Cw_rm rm 0 {cwire}
Cw_fm fm 0 {cwire}
Cw_ref ref 0 {cwire}
Cw_fb fb 0 {cwire}

* detector and pump, trims off
Ven en 0 {vdd}
Vsign tsign 0 {vdd}
Vtrim trim 0 0
Xpfd ref fb pen up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb en tsign
+ trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim
+ trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim
+ ibias vctrl vdd 0 cp
Cw_up up 0 {cwire}
Cw_upb upb 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_dnb dnb 0 {cwire}

* detector held in reset with its clocks low, so the operating point has one solution
.ic v(xpfd.rst)={vdd} v(xpfd.qu)=0 v(xpfd.qd)=0 v(xpfd.both)={vdd}
.ic v(xpfd.xffu.ckb)={vdd} v(xpfd.xffu.m1)=0 v(xpfd.xffu.m2)=0 v(xpfd.xffu.s1)={vdd}
.ic v(xpfd.xffd.ckb)={vdd} v(xpfd.xffd.m1)=0 v(xpfd.xffd.m2)=0 v(xpfd.xffd.s1)={vdd}
.ic v(xpfd.d1)=0 v(xpfd.r1)=0 v(xpfd.l1)={vdd} v(xpfd.d2)={vdd} v(xpfd.d3)=0
.ic v(xpfd.d4)={vdd} v(xpfd.r4)={vdd} v(xpfd.l4)=0 v(xpfd.d5)=0 v(xpfd.d6)={vdd}
.ic v(xpfd.d7)=0 v(xpfd.r7)=0 v(xpfd.l7)={vdd} v(xpfd.d8)={vdd} v(xpfd.d9)=0 v(xpfd.d10)={vdd}
.ic v(xpfd.ub1)={vdd} v(xpfd.uc1)={vdd} v(xpfd.uc2)=0 v(xpfd.db1)={vdd} v(xpfd.dc1)={vdd} v(xpfd.dc2)=0
.ic v(up)=0 v(upb)={vdd} v(dn)=0 v(dnb)={vdd}

* gmin stepped by 3 for the operating point, as in the balance deck
* Every node has 10 GOhm to ground, as in the other pump decks, so that a node that only
* leakage holds cannot leave the operating point without a solution.
.options method=gear abstol=1e-9 chgtol=1e-17 rshunt=1e10 noopiter gminfactor=3
.tran 1p 1n 0 {maxstep}

* crossings of the one pulse
.meas tran uprise when v(up)=half rise=1
.meas tran upfall when v(up)=half fall=1
.meas tran dnrise when v(dn)=half rise=1
.meas tran dnfall when v(dn)=half fall=1
.end
