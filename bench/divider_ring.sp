* feedback divider, two ratios from the loaded ring at the top of band 0
.param ratio0=12
.param ratio4=18
.param fguess=4.5g
.param release=0.25n
.param maxstep=3p
.param abstol=1n
.param chgtol=1e-16
.param periods=1

* run length
* ratio4 must be the longer ratio. The run stops one guessed cycle after fb4
* has risen periods + 1 times, and tstop bounds it at a frequency below the
* one expected.
.param tstop={release + (12 + periods*ratio4 + 2)/fguess}
.param margin={1/fguess}

* swallow count bits of both dividers
.param extra0={ratio0 - 12}
.param extra4={ratio4 - 12}
.param bit00={extra0 - 2*floor(extra0/2)}
.param bit01={floor(extra0/2) - 2*floor(extra0/4)}
.param bit02={floor(extra0/4)}
.param bit40={extra4 - 2*floor(extra4/2)}
.param bit41={floor(extra4/2) - 2*floor(extra4/4)}
.param bit42={floor(extra4/4)}

.include header.spice
.include cells.spice

* ring in band 0 with vctrl at the top of its range, kicked into oscillation
* The bench writes ring.spice from the range bench's loaded ring.
.include ring.spice

* swallow counts and reset release
Vs00 s00 0 {bit00*vdd}
Vs01 s01 0 {bit01*vdd}
Vs02 s02 0 {bit02*vdd}
Vs40 s40 0 {bit40*vdd}
Vs41 s41 0 {bit41*vdd}
Vs42 s42 0 {bit42*vdd}
Vrst rstsrc 0 PWL(0 0 {release} 0 {release + 20p} {vdd})
Rrst rstsrc rst_n 1k

* dividers on the taps of p0 and p4
* Each tap keeps the ring's 1.5 fF stand-in for the prescaler beside the real
* prescaler, so its clock edge is a little slower than in the core.
Xpre0 tout0 mc0 pout0 vdd 0 prescaler
Xswl0 pout0 s00 s01 s02 rst_n fb0 mc0 vdd 0 swallow
Xpre4 tout4 mc4 pout4 vdd 0 prescaler
Xswl4 pout4 s40 s41 s42 rst_n fb4 mc4 vdd 0 swallow

* fb loads, as in the sine-driven deck
Nld0p pfdck0 fb0 vdd vdd pmos_rvt nfin=3 $ detector flip-flop clock input
Nld0n pfdck0 fb0 0 0 nmos_rvt nfin=3 $ detector flip-flop clock input
Nlt01p tdc01 fb0 vdd vdd pmos_rvt nfin=2 $ TDC crossbar input
Nlt01n tdc01 fb0 0 0 nmos_rvt nfin=2 $ TDC crossbar input
Nlt02p tdc02 fb0 vdd vdd pmos_rvt nfin=2 $ TDC crossbar input
Nlt02n tdc02 fb0 0 0 nmos_rvt nfin=2 $ TDC crossbar input
Nld4p pfdck4 fb4 vdd vdd pmos_rvt nfin=3 $ detector flip-flop clock input
Nld4n pfdck4 fb4 0 0 nmos_rvt nfin=3 $ detector flip-flop clock input
Nlt41p tdc41 fb4 vdd vdd pmos_rvt nfin=2 $ TDC crossbar input
Nlt41n tdc41 fb4 0 0 nmos_rvt nfin=2 $ TDC crossbar input
Nlt42p tdc42 fb4 vdd vdd pmos_rvt nfin=2 $ TDC crossbar input
Nlt42n tdc42 fb4 0 0 nmos_rvt nfin=2 $ TDC crossbar input

* wire load
Cw_rst_n rst_n 0 {cwire}
Cw_pout0 pout0 0 {cwire}
Cw_mc0 mc0 0 {cwire}
Cw_fb0 fb0 0 {cwire}
Cw_pfdck0 pfdck0 0 {cwire}
Cw_tdc01 tdc01 0 {cwire}
Cw_tdc02 tdc02 0 {cwire}
Cw_pout4 pout4 0 {cwire}
Cw_mc4 mc4 0 {cwire}
Cw_fb4 fb4 0 {cwire}
Cw_pfdck4 pfdck4 0 {cwire}
Cw_tdc41 tdc41 0 {cwire}
Cw_tdc42 tdc42 0 {cwire}

* chgtol far below its default lets the step control see the 0.15 fF wire
* loads, so the step shortens on fast edges. With the default every step ran at
* maxstep, and at -40 C Newton sometimes failed on an edge taken in one step,
* after which ngspice cut the step to nothing. rshunt gives the nodes that only
* leakage holds a path to ground, and the ring's kicked nodes a solution
* at the first step.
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

* count fb4 rising edges
* A resume after the run has reached tstop would start a new run, so every
* resume is checked.
let finished = 0
let rises = 0
while rises <= periods
  delete all
  stop when v(fb4) > $&half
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
  stop when v(fb4) < $&half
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
wrdata divider.txt v(p0) v(p4) v(tout0) v(tout4) v(pout0) v(pout4) v(fb0) v(fb4)
.endc
.end
