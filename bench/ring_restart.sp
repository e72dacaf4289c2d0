* ring restart, loaded ring started in its latched state
.param tstop=2.5n tmax=2p
.param vtune=0.35
.param odd=0
.param bit0=0
.param bit1=0
.param bit2=0
.param bit3=0
.include header.spice
.include cells.spice
* rshunt lets the operating point solve with the nodes held by .ic, where an off hold device
* otherwise leaves a singular matrix.
.options method=trap rshunt=1e12

* supplies and enable
Vdd vdd 0 {vdd}
Vring vring 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}

* vctrl and band code
Vtune tune 0 {vtune}
Rtune tune vctrl 10
Vb0 band0 0 {bit0*vdd}
Vb1 band1 0 {bit1*vdd}
Vb2 band2 0 {bit2*vdd}
Vb3 band3 0 {bit3*vdd}

* bias, with both plates on vctrl and the pump's input diode, into which it sources Icp
Xbias en 0 0 vctrl vctrl icp ivco vdd vdd vss bias
Xicp icp vss cp_diode
Cw_ivco ivco vss {cwire}
Cw_icp icp vss {cwire}

* ring on its own supply
Xvco vctrl band0 band1 band2 band3 en ivco p0 p1 p2 p3 p4 p5 p6 p7 vring vss vco

* loads of every node: phase buffer and lane sampler, divider tap and prescaler input
Xbuf0 p0 ck0 en vdd vss phbuf
Xsmp0 ck0 vdd vss sampler
Xtap0 p0 tout0 vdd vss tap
Cpre0 tout0 vss 1.5f
Xbuf1 p1 ck1 en vdd vss phbuf
Xsmp1 ck1 vdd vss sampler
Xtap1 p1 tout1 vdd vss tap
Cpre1 tout1 vss 1.5f
Xbuf2 p2 ck2 en vdd vss phbuf
Xsmp2 ck2 vdd vss sampler
Xtap2 p2 tout2 vdd vss tap
Cpre2 tout2 vss 1.5f
Xbuf3 p3 ck3 en vdd vss phbuf
Xsmp3 ck3 vdd vss sampler
Xtap3 p3 tout3 vdd vss tap
Cpre3 tout3 vss 1.5f
Xbuf4 p4 ck4 en vdd vss phbuf
Xsmp4 ck4 vdd vss sampler
Xtap4 p4 tout4 vdd vss tap
Cpre4 tout4 vss 1.5f
Xbuf5 p5 ck5 en vdd vss phbuf
Xsmp5 ck5 vdd vss sampler
Xtap5 p5 tout5 vdd vss tap
Cpre5 tout5 vss 1.5f
Xbuf6 p6 ck6 en vdd vss phbuf
Xsmp6 ck6 vdd vss sampler
Xtap6 p6 tout6 vdd vss tap
Cpre6 tout6 vss 1.5f
Xbuf7 p7 ck7 en vdd vss phbuf
Xsmp7 ck7 vdd vss sampler
Xtap7 p7 tout7 vdd vss tap
Cpre7 tout7 vss 1.5f

* wire load
Cw_vctrl vctrl vss {cwire}
Cw_p0 p0 vss {cwire}
Cw_p1 p1 vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_p3 p3 vss {cwire}
Cw_p4 p4 vss {cwire}
Cw_p5 p5 vss {cwire}
Cw_p6 p6 vss {cwire}
Cw_p7 p7 vss {cwire}
Cw_ck0 ck0 vss {cwire}
Cw_ck1 ck1 vss {cwire}
Cw_ck2 ck2 vss {cwire}
Cw_ck3 ck3 vss {cwire}
Cw_ck4 ck4 vss {cwire}
Cw_ck5 ck5 vss {cwire}
Cw_ck6 ck6 vss {cwire}
Cw_ck7 ck7 vss {cwire}
Cw_tout0 tout0 vss {cwire}
Cw_tout1 tout1 vss {cwire}
Cw_tout2 tout2 vss {cwire}
Cw_tout3 tout3 vss {cwire}
Cw_tout4 tout4 vss {cwire}
Cw_tout5 tout5 vss {cwire}
Cw_tout6 tout6 vss {cwire}
Cw_tout7 tout7 vss {cwire}

* latched state, with the restart detector as it stands in running
* Even nodes high and odd nodes low, so the eight main drivers agree and every keeper loses.
* odd=1 starts the reverse state. The detector's nodes start high, as they stand when a
* disturbance has just latched a running ring, so the run includes the detector's delay.
.ic v(p0)={vdd*(1-odd)} v(p1)={vdd*odd} v(p2)={vdd*(1-odd)} v(p3)={vdd*odd}
.ic v(p4)={vdd*(1-odd)} v(p5)={vdd*odd} v(p6)={vdd*(1-odd)} v(p7)={vdd*odd}
.ic v(xvco.even)={vdd} v(xvco.odd)={vdd} v(xvco.dl)={vdd}

.tran {tmax} {tstop} 0 {tmax}

.control
set wr_singlescale
set wr_vecnames
run
wrdata ring_restart.txt v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7)
rusage all
.endc
.end
