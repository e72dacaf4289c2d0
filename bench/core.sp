* whole transistor core, open loop or closed with a reference
.param band=3
.param ratio=16
.param sign=1
.param vstart=0.341
.param ringon=3n
.param release=3.5n
.param refon=0
.param reffirst=4n
.param loopon=0
.param loopat=20n
.param period=4n
.param tstop=10n
.param maxstep=3p
.param prerun=0
.param tstart=0

* band and swallow count bits
.param extra={ratio - 12}
.param band_bit0={band - 2*floor(band/2)}
.param band_bit1={floor(band/2) - 2*floor(band/4)}
.param band_bit2={floor(band/4) - 2*floor(band/8)}
.param band_bit3={floor(band/8)}
.param count_bit0={extra - 2*floor(extra/2)}
.param count_bit1={floor(extra/2) - 2*floor(extra/4)}
.param count_bit2={floor(extra/4)}

* cells.sp holds the leaf cells and the core. core_state.sp holds .ic lines: for the short
* run from uic, every node of the bias, pump and detector from an operating point of the pump
* and bias alone at vstart with the detector in reset (bench/pump_state.sp), and for the run
* proper every node of the core (see the start state below). The loop bench writes all three
* into each run's folder, beside its copy of this deck.
.include header.sp
.include cells.sp

* abstol of 1 nA cuts the Newton iterations a point from twelve to four; the smallest
* current that matters is a 1 uA trim unit. Gear in place of trap, because trap's
* point-to-point ringing stopped the run on its time step at ff and -40 C. Trap with
* xmu=0.4 ran through but put the ring 0.7% fast, where gear puts it 0.1% slow (tt).
.options method=gear reltol=1e-3 abstol=1e-9 rshunt=1e12 klu

* supply and static logic levels, trim code 0
* The supply is at vdd from the start, so that the bias and pump start near their .ic state.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbias_en bias_en 0 {vdd}
Vpreset preset 0 0
Vhold hold 0 0
Vtsign tsign 0 {vdd*sign}
Vswap swap 0 0
Varm arm 0 0
Vclr clr 0 {vdd}
Vband0 band0 0 {vdd*band_bit0}
Vband1 band1 0 {vdd*band_bit1}
Vband2 band2 0 {vdd*band_bit2}
Vband3 band3 0 {vdd*band_bit3}
Vs0 s0 0 {vdd*count_bit0}
Vs1 s1 0 {vdd*count_bit1}
Vs2 s2 0 {vdd*count_bit2}
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Vt3 trim3 0 0
Vt4 trim4 0 0
Vt5 trim5 0 0
Vt6 trim6 0 0
Vt7 trim7 0 0
Vt8 trim8 0 0
Vt9 trim9 0 0
Vt10 trim10 0 0
Vt11 trim11 0 0
Vt12 trim12 0 0
Vt13 trim13 0 0
Vt14 trim14 0 0
Vt15 trim15 0 0
Vt16 trim16 0 0
Vt17 trim17 0 0
Vt18 trim18 0 0
Vt19 trim19 0 0
Vt20 trim20 0 0
Vt21 trim21 0 0
Vt22 trim22 0 0
Vt23 trim23 0 0
Vt24 trim24 0 0
Vt25 trim25 0 0
Vt26 trim26 0 0
Vt27 trim27 0 0
Vt28 trim28 0 0
Vt29 trim29 0 0
Vt30 trim30 0 0

* ring enable, divider release and loop enable
Ven en 0 pwl(0 0 {ringon} 0 {ringon+20p} {vdd})
Vrst_n rst_n 0 pwl(0 0 {release} 0 {release+20p} {vdd})
Vloop_en loop_en 0 pwl(0 0 {loopat} 0 {loopat+20p} {vdd*loopon})

* reference through 200 Ohm, held low when refon is 0
Vrefsrc refsrc 0 pulse(0 {vdd*refon} {reffirst-15p} 30p 30p {period/2-30p} {period})
Rref refsrc ref 200

* core
Xcore ref fb en loop_en bias_en preset hold band0 band1 band2 band3 tsign
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15
+ trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30
+ s0 s1 s2 rst_n swap arm clr cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 ovf tph0 tph1 tph2 tph3 tph4 tph5 tph6 tph7
+ vctrl vc1 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vdd vss core
.include core_state.sp

* start state
* The core has no operating point that Newton finds from scratch (dividers and GRO), so a
* short run from uic comes first (prerun=1), with the ring off and only the sources' nodes
* and the bias, pump and detector set. Its end state, with the bias, pump and detector nodes
* taken from their own operating point, goes into core_state.sp as .ic on every node, and
* the run proper solves its operating point with those nodes held. The devices' internal
* drain nodes take no .ic, so a run from uic alone kicks the Icp regulation at its first
* step, and it takes about 24 ns to settle again.
.ic v(vdd)={vdd} v(bias_en)={vdd} v(clr)={vdd} v(tsign)={vdd*sign}
.ic v(band0)={vdd*band_bit0} v(band1)={vdd*band_bit1} v(band2)={vdd*band_bit2} v(band3)={vdd*band_bit3}
.ic v(s0)={vdd*count_bit0} v(s1)={vdd*count_bit1} v(s2)={vdd*count_bit2}
.ic v(vctrl)={vstart} v(vc1)={vstart} v(xcore.ivco)={vdd}
.csparam prerun={prerun}
.csparam tstop={tstop}
.csparam tstart={tstart}
.csparam maxstep={maxstep}

.control
set wr_singlescale
set wr_vecnames
if prerun
  tran 1p $&tstop $&tstart $&maxstep uic
  wrdata start.txt all
else
  save v(xcore.p0) v(fb) v(ref) v(vctrl) v(vc1) vdd#branch @n.xcore.xcp.npsrc[ids] @n.xcore.xcp.nsk8[ids]
  tran 1p $&tstop 0 $&maxstep
  wrdata core.txt v(xcore.p0) v(fb) v(ref) v(vctrl) v(vc1) vdd#branch @n.xcore.xcp.npsrc[ids] @n.xcore.xcp.nsk8[ids]
end
.endc
.end
