* charge pump operating point at a held control voltage
.param vset=0.35
.param code=31
.param enable=1
.param sign=1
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

* pump enable, trim code and sign
Ven en 0 {vdd*enable}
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

* detector outputs idle, as the detector holds them between edges
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}

Xcp up upb dn dnb en tsign
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15
+ trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30
+ ibias vctrl vdd 0 cp

* Every node has 10 GOhm to ground. With the pump off, leakage alone defines the idle nodes,
* and at ff and -40 C that left no operating point. It adds under 1 nA to the off current.
* gmin stepped by 3, as in the walk
.options abstol=1e-9 rshunt=1e10 noopiter gminfactor=3

.control
* operating point with the code on the units of the selected sign
op
print v(vctrl) v(xcp.dummy) v(xcp.tdummy) i(vout) @n.xcp.npsrc[ids] @n.xcp.nsk8[ids]
print @n.xcp.nup0b[ids] @n.xcp.nup1b[ids] @n.xcp.nup2b[ids] @n.xcp.nup3b[ids] @n.xcp.nup4b[ids] @n.xcp.nup5b[ids] @n.xcp.nup6b[ids] @n.xcp.nup7b[ids] @n.xcp.nup8b[ids] @n.xcp.nup9b[ids] @n.xcp.nup10b[ids] @n.xcp.nup11b[ids] @n.xcp.nup12b[ids] @n.xcp.nup13b[ids] @n.xcp.nup14b[ids] @n.xcp.nup15b[ids] @n.xcp.nup16b[ids] @n.xcp.nup17b[ids] @n.xcp.nup18b[ids] @n.xcp.nup19b[ids] @n.xcp.nup20b[ids] @n.xcp.nup21b[ids] @n.xcp.nup22b[ids] @n.xcp.nup23b[ids] @n.xcp.nup24b[ids] @n.xcp.nup25b[ids] @n.xcp.nup26b[ids] @n.xcp.nup27b[ids] @n.xcp.nup28b[ids] @n.xcp.nup29b[ids] @n.xcp.nup30b[ids]
print @n.xcp.ndn0b[ids] @n.xcp.ndn1b[ids] @n.xcp.ndn2b[ids] @n.xcp.ndn3b[ids] @n.xcp.ndn4b[ids] @n.xcp.ndn5b[ids] @n.xcp.ndn6b[ids] @n.xcp.ndn7b[ids] @n.xcp.ndn8b[ids] @n.xcp.ndn9b[ids] @n.xcp.ndn10b[ids] @n.xcp.ndn11b[ids] @n.xcp.ndn12b[ids] @n.xcp.ndn13b[ids] @n.xcp.ndn14b[ids] @n.xcp.ndn15b[ids] @n.xcp.ndn16b[ids] @n.xcp.ndn17b[ids] @n.xcp.ndn18b[ids] @n.xcp.ndn19b[ids] @n.xcp.ndn20b[ids] @n.xcp.ndn21b[ids] @n.xcp.ndn22b[ids] @n.xcp.ndn23b[ids] @n.xcp.ndn24b[ids] @n.xcp.ndn25b[ids] @n.xcp.ndn26b[ids] @n.xcp.ndn27b[ids] @n.xcp.ndn28b[ids] @n.xcp.ndn29b[ids] @n.xcp.ndn30b[ids]
.endc
.end
