* pump balance: net charge of one or two reference cycles at given fb offsets
.param vset=0.35
.param code=0
.param sign=1
.param early=-10p
.param late=10p
.param cycles=2
.param maxstep=50p
.param tone=3.5n
.include header.sp
.include cells.sp
* nodesets that follow the code and sign, or a line that skips the plain Newton attempt
.include balance_start.sp

* supply, filter plates start at vset
Vdd vdd 0 {vdd}
Xlpf vctrl vc1 0 lpf
.ic v(vctrl)={vset} v(vc1)={vset}

* bias, enabled, with the ring's input diode on ivco
Xbias vdd 0 0 vctrl vc1 ibias ivco vdd vdd 0 bias
Nvload ivco ivco vdd vdd pmos_lvt nfin=20 $ ring input diode
Cw_ibias ibias 0 {cwire}
Cw_ivco ivco 0 {cwire}

* detector leaves reset 0.35 ns ahead of the first edge
* Each cycle's fb edge lags its ref edge by early, then late (negative leads).
* The clocks fall only ahead of a second cycle. A one-cycle run places its falls after its end,
* because they moved no charge and cost about a seventh of the run.
.param fall={cycles > 1 ? 2.485n : 4n}
Vpen pen 0 pwl(0 0 0.1n 0 0.13n {vdd})
Vsref sref 0 pwl(0 0 0.485n 0 0.515n {vdd} {fall} {vdd} {fall+30p} 0 4.485n 0 4.515n {vdd})
Vsfb sfb 0 pwl(0 0 {0.485n+early} 0 {0.515n+early} {vdd} {fall+early} {vdd} {fall+30p+early} 0
+ {4.485n+late} 0 {4.515n+late} {vdd})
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

* pump enable, trim code and sign
Ven en 0 {vdd}
Vsign tsign 0 {vdd*sign}
Vt0 trim0 0 {vdd*(code>0)}
Vt1 trim1 0 {vdd*(code>1)}
Vt2 trim2 0 {vdd*(code>2)}
Vt3 trim3 0 {vdd*(code>3)}
Vt4 trim4 0 {vdd*(code>4)}
Vt5 trim5 0 {vdd*(code>5)}
Vt6 trim6 0 {vdd*(code>6)}
Vt7 trim7 0 {vdd*(code>7)}
Vt8 trim8 0 {vdd*(code>8)}
Vt9 trim9 0 {vdd*(code>9)}
Vt10 trim10 0 {vdd*(code>10)}
Vt11 trim11 0 {vdd*(code>11)}
Vt12 trim12 0 {vdd*(code>12)}
Vt13 trim13 0 {vdd*(code>13)}
Vt14 trim14 0 {vdd*(code>14)}
Vt15 trim15 0 {vdd*(code>15)}
Vt16 trim16 0 {vdd*(code>16)}
Vt17 trim17 0 {vdd*(code>17)}
Vt18 trim18 0 {vdd*(code>18)}
Vt19 trim19 0 {vdd*(code>19)}
Vt20 trim20 0 {vdd*(code>20)}
Vt21 trim21 0 {vdd*(code>21)}
Vt22 trim22 0 {vdd*(code>22)}
Vt23 trim23 0 {vdd*(code>23)}
Vt24 trim24 0 {vdd*(code>24)}
Vt25 trim25 0 {vdd*(code>25)}
Vt26 trim26 0 {vdd*(code>26)}
Vt27 trim27 0 {vdd*(code>27)}
Vt28 trim28 0 {vdd*(code>28)}
Vt29 trim29 0 {vdd*(code>29)}
Vt30 trim30 0 {vdd*(code>30)}

Xpfd ref fb pen up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb en tsign
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15
+ trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30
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

* Every node has 10 GOhm to ground, as in the operating-point deck. At ff and -40 C the idle
* nodes of enabled trim units otherwise leave no operating point for any code above 0.
* Where the plain Newton attempt fails, gmin steps by 3 rather than 10, which took 646
* iterations in place of 943 at code 12 and tt.
.options method=gear abstol=1e-9 chgtol=1e-17 rshunt=1e10 gminfactor=3
.param tlast={cycles > 1 ? 6.4n : tone}
.tran 1p {tlast+50p} 0 {maxstep}

* marks the last quiet instant for the measures below
Vmark mark 0 pwl(0 0 {tlast-1p} 0 {tlast} 1)

* both plates at quiet instants, less vset so that the printed digits resolve 0.01 ps of
* charge: before the first edge, 1 ns before the second, and 1.9 ns after it, once the pump
* has settled and before the clocks fall. With one cycle the last instant is at tone, before
* the clocks fall, and the second cycle's charge reads zero.
.meas tran va0 find par('v(vctrl)-vset') at=0.4n
.meas tran vb0 find par('v(vc1)-vset') at=0.4n
.meas tran va1 find par('v(vctrl)-vset') at={cycles > 1 ? 3.5n : tlast}
.meas tran vb1 find par('v(vc1)-vset') at={cycles > 1 ? 3.5n : tlast}
.meas tran va2 find par('v(vctrl)-vset') when v(mark)=0.5 rise=1
.meas tran vb2 find par('v(vc1)-vset') when v(mark)=0.5 rise=1

* Fourier sums of vctrl at the reference frequency from the quiet instant before the first
* edge to the last one. vset is taken out first, so the sums carry only the ripple and drift.
.meas tran ripple_cos integ par('(v(vctrl)-vset)*cos(6.283185307e9/4*(time-0.4n))') from=0.4n to={tlast}
.meas tran ripple_sin integ par('(v(vctrl)-vset)*sin(6.283185307e9/4*(time-0.4n))') from=0.4n to={tlast}
.end
