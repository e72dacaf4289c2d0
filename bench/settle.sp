* settling run, transistor detector, pump, bias and filter around the oscillator model
* The defaults are the loop bench's fit at tt, started 5 mV and -324 ps off lock.
.param fref=250meg
.param ratio=16
.param first=3n
.param vstart=0.345899
.param trim=0
.param tsign=1

* oscillator model, the fitted operating band
.param v0=0.35
.param f0=4.04347e9
.param kv=4.78845e9
.param k2=1.34881e9
.param phase0=0.349632
.param delay=74.51p

* run length and settling check
* The run stops at the first check at which the last held cycles span `span` at most, peak
* to peak, and the means of their two halves differ by creep at most, and after cycles
* reference cycles at the latest. The span, half the 10 ps band of the settling figure,
* keeps the end of the transient out of the held cycles, and the creep limit holds the
* final phase to a few picoseconds while the filter's slow mode dies away.
.param cycles=64
.param held=20
.param chunk=5
.param span=5p
.param creep=1p

* step control
* The bench starts at an abstol of 1n, which takes about a quarter fewer points, and runs
* again at 1p, where every corner ran, when ngspice gives up on its step.
.param maxstep=100p
.param chgtol=1e-18
.param abstol=1p

* derived
.param tref={1/fref}
.param tstop={first + (cycles - 0.5)*tref + 100p}
.param enable={first - tref/2 + 100p}
.param half={vdd/2}

* corner header and cells as signoff writes them, and vco.osdi from make build, in the run folder
.include header.spice
.include cells.spice

* supplies and static controls
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vpfden pfden 0 pwl(0 0 {enable} 0 {enable + 30p} {vdd})
Vpreset preset 0 0
Vhold hold 0 0
Vtsign tsign 0 {vdd*tsign}

* trim code, a thermometer of 31 units
Vtrim0 trim0 0 {vdd*(trim > 0)}
Vtrim1 trim1 0 {vdd*(trim > 1)}
Vtrim2 trim2 0 {vdd*(trim > 2)}
Vtrim3 trim3 0 {vdd*(trim > 3)}
Vtrim4 trim4 0 {vdd*(trim > 4)}
Vtrim5 trim5 0 {vdd*(trim > 5)}
Vtrim6 trim6 0 {vdd*(trim > 6)}
Vtrim7 trim7 0 {vdd*(trim > 7)}
Vtrim8 trim8 0 {vdd*(trim > 8)}
Vtrim9 trim9 0 {vdd*(trim > 9)}
Vtrim10 trim10 0 {vdd*(trim > 10)}
Vtrim11 trim11 0 {vdd*(trim > 11)}
Vtrim12 trim12 0 {vdd*(trim > 12)}
Vtrim13 trim13 0 {vdd*(trim > 13)}
Vtrim14 trim14 0 {vdd*(trim > 14)}
Vtrim15 trim15 0 {vdd*(trim > 15)}
Vtrim16 trim16 0 {vdd*(trim > 16)}
Vtrim17 trim17 0 {vdd*(trim > 17)}
Vtrim18 trim18 0 {vdd*(trim > 18)}
Vtrim19 trim19 0 {vdd*(trim > 19)}
Vtrim20 trim20 0 {vdd*(trim > 20)}
Vtrim21 trim21 0 {vdd*(trim > 21)}
Vtrim22 trim22 0 {vdd*(trim > 22)}
Vtrim23 trim23 0 {vdd*(trim > 23)}
Vtrim24 trim24 0 {vdd*(trim > 24)}
Vtrim25 trim25 0 {vdd*(trim > 25)}
Vtrim26 trim26 0 {vdd*(trim > 26)}
Vtrim27 trim27 0 {vdd*(trim > 27)}
Vtrim28 trim28 0 {vdd*(trim > 28)}
Vtrim29 trim29 0 {vdd*(trim > 29)}
Vtrim30 trim30 0 {vdd*(trim > 30)}

* reference through an inverter, so the source is inverted
Vsref sref 0 pulse({vdd} 0 {first - 10p} 20p 20p {tref/2 - 20p} {tref})
Nirefp ref sref vdd vdd pmos_rvt nfin=3 $ small inverter, a gate's edge into the detector
Nirefn ref sref 0 0 nmos_rvt nfin=3 $ small inverter, a gate's edge into the detector

* oscillator and divider model, inverted ahead of the fb inverter
* Only the operating band is fitted, so its curve is given as the model's band 0 and the band
* inputs are tied low. sharp gives the divided output a 25 ps (10 to 90) edge. Its edge reaches
* the inverter through a threshold and a 25 ps ramp: driven straight from the smooth output,
* the flip-flop behind the inverter stopped the run (time step too small), while ramps with
* their own breakpoints run clean. The threshold's 5 ps delay is longer than the least step
* that the model allows at its edge, because at 1 ps the run stopped at an fb edge with a time
* step of 1e-22 s.
.model vcomodel vco_model (v0={v0} f0_0={f0} kv_0={kv} k2_0={k2} fnom={ratio*fref} n={ratio}
+ phase0={phase0} delay={delay} vhigh={vdd} vth={vdd/2} sharp={2.2/(2*3.14159265*25p*fref)} rout=3
+ polarity=-1)
Nvco vctrl en 0 0 0 0 0 out div 0 vcomodel
Afbcross [div] [fbcross] fbthreshold
.model fbthreshold adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=5p fall_delay=5p)
Afbramp [fbcross] [fbramp] fbedge
.model fbedge dac_bridge (out_low=0 out_high={vdd} t_rise=25e-12 t_fall=25e-12)
Nifbp fb fbramp vdd vdd pmos_rvt nfin=3 $ as the ref inverter
Nifbn fb fbramp 0 0 nmos_rvt nfin=3 $ as the ref inverter

* detector, pump, bias and filter
* The detector starts in reset, so that its flip-flops leave no bistable latch to the
* operating point, and is enabled less than half a period ahead of the first ref edge, so
* that no earlier fb edge counts.
Xpfd ref fb pfden up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb en tsign trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9
+ trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22
+ trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 icp vctrl vdd 0 cp
Xbias en preset hold vctrl vc1 icp ivco vdd vdd 0 bias $ TDC current output to the rail
Nvload ivco ivco vdd vdd pmos_lvt nfin=4 $ as the ring's input diode, 20 uA
Xlpf vctrl vc1 0 lpf

* filter preset
.ic v(vctrl)={vstart} v(vc1)={vstart}

* detector held in reset with both clocks low
.ic v(xpfd.rst)={vdd} v(xpfd.qu)=0 v(xpfd.qd)=0 v(xpfd.both)={vdd}
.ic v(xpfd.xffu.ckb)={vdd} v(xpfd.xffu.m1)=0 v(xpfd.xffu.m2)=0 v(xpfd.xffu.s1)={vdd}
.ic v(xpfd.xffd.ckb)={vdd} v(xpfd.xffd.m1)=0 v(xpfd.xffd.m2)=0 v(xpfd.xffd.s1)={vdd}
.ic v(xpfd.d1)=0 v(xpfd.r1)=0 v(xpfd.l1)={vdd} v(xpfd.d2)={vdd} v(xpfd.d3)=0
.ic v(xpfd.d4)={vdd} v(xpfd.r4)={vdd} v(xpfd.l4)=0 v(xpfd.d5)=0 v(xpfd.d6)={vdd}
.ic v(xpfd.d7)=0 v(xpfd.r7)=0 v(xpfd.l7)={vdd} v(xpfd.d8)={vdd} v(xpfd.d9)=0 v(xpfd.d10)={vdd}
.ic v(xpfd.ub1)={vdd} v(xpfd.uc1)={vdd} v(xpfd.uc2)=0 v(xpfd.db1)={vdd} v(xpfd.dc1)={vdd}
.ic v(xpfd.dc2)=0

* Cell charges sit far below the default chgtol, so the truncation error never shortens the
* step at an edge, and a Newton failure at a long step does not recover. Lower chgtol instead.
* Every node has 10 GOhm to ground, as in the pump's own decks: at ff and -40 C the pump's idle
* nodes otherwise left no operating point.
.options method=trap chgtol={chgtol} abstol={abstol} rshunt=1e10
.tran 1p {tstop} 0 {maxstep}

.csparam tref={tref}
.csparam first={first}
.csparam cycles={cycles}
.csparam held={held}
.csparam chunk={chunk}
.csparam span={span}
.csparam creep={creep}
.csparam tstop={tstop}
.csparam half={half}

.control
pre_osdi vco.osdi
* keep the default trtol, which XSPICE bridges would cut to 1
set xtrtol=7
set wr_singlescale
set wr_vecnames

* run to the first check
let last = held - 1
let split = floor(held/2)
let split1 = split - 1
let done = held
let checks = 0
let settled = 0
* Each check stops the run on the breakpoint where the ref source starts to fall, half a
* period after the last held ref edge. A resume from a stop between breakpoints, with a
* 400 ps step, stopped on a too-small time step. The first stop breaks off run in the
* middle of a Newton step (too many iterations), so it is taken 10 ps in.
stop when time > 10p
run
let tcheck = first + (done - 0.5)*tref - 11p
delete all
stop when time > $&tcheck
resume
if time[length(time) - 1] < tcheck
  let done = cycles + 1
end

* check the last held cycles, then run on by chunk cycles
* Every resume is checked, because a resume after tstop or after an aborted run would start
* a new run. A missing fb edge fails its measure, and the bench reads that as an error.
while done <= cycles
  let checks = checks + 1
  let errors = vector(held)
  let edge = 0
  while edge < held
    let tfrom = first + (done - held + edge - 0.5)*tref
    meas tran tr when v(ref)=$&half rise=1 from=$&tfrom
    let tfrom = tr - tref/2
    meas tran tf when v(fb)=$&half rise=1 from=$&tfrom
    let errors[$&edge] = tf - tr
    let edge = edge + 1
  end
  let centre = mean(errors)
  let spread = vecmax(errors) - vecmin(errors)
  let shift = abs(mean(errors[$&split,$&last]) - mean(errors[0,$&split1]))
  echo "settle_check $&checks cycle $&done mean $&centre spread $&spread shift $&shift"
  if spread <= span & shift <= creep
    let settled = 1
    break
  end
  if done >= cycles
    break
  end
  let done = done + chunk
  if done > cycles
    let done = cycles
  end
  let tcheck = first + (done - 0.5)*tref - 11p
  delete all
  stop when time > $&tcheck
  resume
  if time[length(time) - 1] < tcheck
    break
  end
  if time[length(time) - 1] > tstop - 1e-15
    let done = cycles
  end
end

let tend = time[length(time) - 1]
echo "settle_cycles = $&done"
echo "settle_flag = $&settled"
echo "settle_end = $&tend"
wrdata settle.dat v(ref) v(fb) v(vctrl) v(vc1)
rusage all
.endc
.end
