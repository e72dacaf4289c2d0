* mesaclk analog core
.subckt core ref fb en loop_en bias_en preset hold band0 band1 band2 band3 tsign
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30
+ s0 s1 s2 rst_n swap arm clr cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 ovf tph0 tph1 tph2 tph3 tph4 tph5 tph6 tph7
+ vctrl vc1 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vdd vss

* bias and filter
Xbias bias_en preset hold vctrl vc1 icp ivco vdd vdd vss bias $ itdc parked on vdd: this TDC takes no bias current
Xlpf vctrl vc1 vss lpf

* detector and pump
* The pump stays on with the bias, so that its servo keeps its settled state, and loop_en
* starts the loop by releasing the detector.
Xpfd ref fb loop_en up upb dn dnb vdd vss pfd
Xcp up upb dn dnb bias_en tsign
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30
+ icp vctrl vdd vss cp

* ring
Xvco vctrl band0 band1 band2 band3 en ivco p0 p1 p2 p3 p4 p5 p6 p7 vdd vss vco

* phase buffers and lane samplers
Xbuf0 p0 ck0 en vdd vss phbuf
Xbuf1 p1 ck1 en vdd vss phbuf
Xbuf2 p2 ck2 en vdd vss phbuf
Xbuf3 p3 ck3 en vdd vss phbuf
Xbuf4 p4 ck4 en vdd vss phbuf
Xbuf5 p5 ck5 en vdd vss phbuf
Xbuf6 p6 ck6 en vdd vss phbuf
Xbuf7 p7 ck7 en vdd vss phbuf
Xsmp0 ck0 vdd vss sampler
Xsmp1 ck1 vdd vss sampler
Xsmp2 ck2 vdd vss sampler
Xsmp3 ck3 vdd vss sampler
Xsmp4 ck4 vdd vss sampler
Xsmp5 ck5 vdd vss sampler
Xsmp6 ck6 vdd vss sampler
Xsmp7 ck7 vdd vss sampler

* divider taps, p0 feeds the prescaler
Xtap0 p0 pck vdd vss tap
Xtap1 p1 tdum1 vdd vss tap
Xtap2 p2 tdum2 vdd vss tap
Xtap3 p3 tdum3 vdd vss tap
Xtap4 p4 tdum4 vdd vss tap
Xtap5 p5 tdum5 vdd vss tap
Xtap6 p6 tdum6 vdd vss tap
Xtap7 p7 tdum7 vdd vss tap

* dummy tap loads, equal to the prescaler's clock input so that every ring node sees one load
Cdum1 tdum1 vss 1.5f
Cdum2 tdum2 vss 1.5f
Cdum3 tdum3 vss 1.5f
Cdum4 tdum4 vss 1.5f
Cdum5 tdum5 vss 1.5f
Cdum6 tdum6 vss 1.5f
Cdum7 tdum7 vss 1.5f

* feedback divider
Xpre pck mc pout vdd vss prescaler
Xswl pout s0 s1 s2 rst_n fb mc vdd vss swallow

* offset TDC at the detector pins
Xtdc ref fb swap arm clr cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 ovf tph0 tph1 tph2 tph3 tph4 tph5 tph6 tph7 vdd vss tdc

* wire load of core nets
Cw_icp icp vss {cwire}
Cw_ivco ivco vss {cwire}
Cw_up up vss {cwire}
Cw_upb upb vss {cwire}
Cw_dn dn vss {cwire}
Cw_dnb dnb vss {cwire}
Cw_pck pck vss {cwire}
Cw_pout pout vss {cwire}
Cw_mc mc vss {cwire}
Cw_tdum1 tdum1 vss {cwire}
Cw_tdum2 tdum2 vss {cwire}
Cw_tdum3 tdum3 vss {cwire}
Cw_tdum4 tdum4 vss {cwire}
Cw_tdum5 tdum5 vss {cwire}
Cw_tdum6 tdum6 vss {cwire}
Cw_tdum7 tdum7 vss {cwire}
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
.ends core
