* feedback divider, one ratio from a sine source
.param ratio=16
.param fclock={ratio*250meg}
.param release=0.25n
.param maxstep=4p
.param abstol=1n
.param chgtol=1e-17
.param periods=1

* run length
* The run stops one clock cycle after fb has risen periods + 1 times, and
* tstop bounds it with three spare cycles before the first edge.
.param tstop={release + (12 + periods*ratio + 2)/fclock}
.param margin={1/fclock}

* swallow count bits
.param extra={ratio - 12}
.param bit0={extra - 2*floor(extra/2)}
.param bit1={floor(extra/2) - 2*floor(extra/4)}
.param bit2={floor(extra/4)}

.include header.spice
.include cells.spice

* supply, ramped from the all-zero uic state
Vdd vdd 0 PWL(0 0 100p {vdd})

* clock and reset
* The tap input takes a sine through a source resistance, as a ring node gives
* it, and rst_n comes through the same resistance.
Vsrc src 0 SIN({vdd/2} {vdd/2} {fclock} 0 0 -90)
Rsrc src ring 1k
Xtap ring clk vdd 0 tap
Vrst rstsrc 0 PWL(0 0 {release} 0 {release + 20p} {vdd})
Rrst rstsrc rst_n 1k

* swallow count
Vs0 s0 0 {bit0*vdd}
Vs1 s1 0 {bit1*vdd}
Vs2 s2 0 {bit2*vdd}

* divider
Xpre clk mc pout vdd 0 prescaler
Xswl pout s0 s1 s2 rst_n fb mc vdd 0 swallow

* fb load
* The detector's clock input is taken as a six-fin inverter, the clock
* inverter and clocked devices of a static flip-flop, and the TDC's as the two
* two-fin crossbar NAND inputs.
Nldp pfdck fb vdd vdd pmos_rvt nfin=3 $ detector flip-flop clock input
Nldn pfdck fb 0 0 nmos_rvt nfin=3 $ detector flip-flop clock input
Nlt1p tdc1 fb vdd vdd pmos_rvt nfin=2 $ TDC crossbar input
Nlt1n tdc1 fb 0 0 nmos_rvt nfin=2 $ TDC crossbar input
Nlt2p tdc2 fb vdd vdd pmos_rvt nfin=2 $ TDC crossbar input
Nlt2n tdc2 fb 0 0 nmos_rvt nfin=2 $ TDC crossbar input

* wire load
Cw_ring ring 0 {cwire}
Cw_clk clk 0 {cwire}
Cw_rst_n rst_n 0 {cwire}
Cw_pout pout 0 {cwire}
Cw_mc mc 0 {cwire}
Cw_fb fb 0 {cwire}
Cw_pfdck pfdck 0 {cwire}
Cw_tdc1 tdc1 0 {cwire}
Cw_tdc2 tdc2 0 {cwire}

* chgtol far below its default lets the step control see the 0.15 fF wire
* loads, so the step shortens on fast edges. With the default every step ran at
* maxstep, and at -40 C Newton sometimes failed on an edge taken in one step,
* after which ngspice cut the step to nothing. rshunt gives the nodes that only
* leakage holds a path to ground.
.options method=trap klu abstol={abstol} chgtol={chgtol} rshunt=1e12
.tran {maxstep} {tstop} 0 {maxstep} uic

.csparam half={vdd/2}
.csparam release={release}
.csparam periods={periods}
.csparam tstop={tstop}
.csparam margin={margin}

.control
set wr_singlescale
set wr_vecnames

* skip the start-up
stop when time > $&release
run

* count fb rising edges
* A resume after the run has reached tstop would start a new run, so every
* resume is checked.
let finished = 0
let rises = 0
while rises <= periods
  delete all
  stop when v(fb) > $&half
  resume
  if time[length(time) - 1] > tstop - 1e-15
    let finished = 1
    break
  end
  let rises = rises + 1
  if rises > periods
    break
  end
  delete all
  stop when v(fb) < $&half
  resume
  if time[length(time) - 1] > tstop - 1e-15
    let finished = 1
    break
  end
end

* run on past the last edge
delete all
if finished = 0
  let tend = time[length(time) - 1] + margin
  if tend < tstop
    stop when time > $&tend
  end
  resume
end

rusage totiter traniter tranpoints
wrdata divider.txt v(clk) v(pout) v(fb)
.endc
.end
