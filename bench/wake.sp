* pump servos waking from standby
.param code=12
.param sign=1
.param twake=20n
.param release=330n
.param tstop=400n
.param maxstep=0.5n
.include header.sp
.include cells.sp

* servo capacitor levels kept through standby
.param vbp_stored={vdd}
.param tg_stored=0

* supply
Vdd vdd 0 {vdd}

* standby until twake, then en and preset rise and hold falls
Ven en 0 pwl(0 0 {twake} 0 {twake+20p} {vdd})
Vpreset preset 0 pwl(0 0 {twake} 0 {twake+20p} {vdd})
Vhold hold 0 pwl(0 {vdd} {twake} {vdd} {twake+20p} 0)

* bias and filter, with the ring's input diode on ivco
Xbias en preset hold vctrl vc1 ibias ivco vdd vdd 0 bias
Nvload ivco ivco vdd vdd pmos_lvt nfin=20 $ ring input diode
Xlpf vctrl vc1 0 lpf
Cw_ibias ibias 0 {cwire}
Cw_ivco ivco 0 {cwire}

* trim code and sign, kept through standby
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

* detector held in reset, outputs idle
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}

Xcp up upb dn dnb en tsign
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15
+ trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30
+ ibias vctrl vdd 0 cp

* standby levels
* The operating point in standby does not solve, so the run starts from these levels with
* uic. The plates sit at the hold divider's vdd/2, and the servo capacitors at their stored
* levels. Every other node starts at 0 V, and the driven ones reach their standby levels
* well before twake.
.ic v(vdd)={vdd} v(vctrl)={vdd/2} v(vc1)={vdd/2}
.ic v(xcp.vbp)={vbp_stored} v(xcp.tg)={tg_stored}
.ic v(xcp.enb)={vdd} v(xbias.enb)={vdd} v(xbias.vbp)={vdd} v(xbias.cpg)={vdd}

.options abstol=1e-9
.tran 10p {tstop} 0 {maxstep} uic

* errors at the release, 0.33 us after wake
.meas tran tdummy_offset_mv find par('(v(xcp.tdummy)-v(vctrl))*1000') at={twake+release}
.meas tran dummy_offset_mv find par('(v(xcp.dummy)-v(vctrl))*1000') at={twake+release}

.control
set wr_singlescale
set wr_vecnames
run
wrdata wake.txt v(vctrl) v(vc1) v(xcp.dummy) v(xcp.tdummy) v(xcp.vbp) v(xcp.tg)
.endc
.end
