* TDC, armed reference windows on the whole cell
.param windows=4
.param period=0.4n
.param offset=25p
.param swap0=0
.param swap1=0
.param swapat=1
.param blank=0
.param maxstep=3p

* timing
* The first reference edge starts the first window. arm rises before it and
* falls halfway between the last stop edge and the next start edge, in either
* order, and the run ends tail after the last window's reference edge, once
* the counts have settled. With blank=1 the first fb pulse is left out, so the first window
* lasts one more period. swap goes from swap0 to swap1 at swapat.
.param first=0.7n
.param edge=20p
.param release={first - 0.5n}
.param armup={first - 0.4n}
.param armdown={first + (windows - 1)*period + (period + offset + 130p)/2}
.param tail=0.5n
.param tstop={first + (windows - 1)*period + tail}
.param width={period/2 - edge}
.param load=0.5f

.include header.spice
.include cells.spice

* supply, ramped from the all-zero uic state
Vdd vdd 0 pwl(0 0 100p {vdd})

* reference and feedback through copies of the divider's output stages
Vref ref_src 0 pulse(0 {vdd} {first - edge/2} {edge} {edge} {width} {period})
Vfb fb_src 0 pulse(0 {vdd} {first + blank*period + offset - edge/2} {edge} {edge} {width} {period})
Nr1p ref_mid ref_src vdd vdd pmos_rvt nfin=3 $ as the divider's y0n
Nr1n ref_mid ref_src 0 0 nmos_rvt nfin=3 $ as the divider's y0n
Nr2p ref ref_mid vdd vdd pmos_rvt nfin=9 $ as the divider's fb driver
Nr2n ref ref_mid 0 0 nmos_rvt nfin=9 $ as the divider's fb driver
Nf1p fb_mid fb_src vdd vdd pmos_rvt nfin=3 $ as the divider's y0n
Nf1n fb_mid fb_src 0 0 nmos_rvt nfin=3 $ as the divider's y0n
Nf2p fb fb_mid vdd vdd pmos_rvt nfin=9 $ as the divider's fb driver
Nf2n fb fb_mid 0 0 nmos_rvt nfin=9 $ as the divider's fb driver

* controls, each through one inverter
Vswap swap_src 0 pwl(0 {(1 - swap0)*vdd} {swapat} {(1 - swap0)*vdd} {swapat + edge} {(1 - swap1)*vdd})
Varm arm_src 0 pwl(0 {vdd} {armup} {vdd} {armup + edge} 0 {armdown} 0 {armdown + edge} {vdd})
Vclr clr_src 0 pwl(0 0 {release} 0 {release + edge} {vdd})
Xs swap_src swap vdd 0 tdc_inv
Xa arm_src arm vdd 0 tdc_inv
Xc clr_src clr vdd 0 tdc_inv

Xtdc ref fb swap arm clr cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 ovf ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 tdc

* wires, and the logic's input gates as loads
Cw_ref_mid ref_mid 0 {cwire}
Cw_fb_mid fb_mid 0 {cwire}
Cw_ref ref 0 {cwire}
Cw_fb fb 0 {cwire}
Cw_swap swap 0 {cwire}
Cw_arm arm 0 {cwire}
Cw_clr clr 0 {cwire}
Cl_cnt0 cnt0 0 {load}
Cl_cnt1 cnt1 0 {load}
Cl_cnt2 cnt2 0 {load}
Cl_cnt3 cnt3 0 {load}
Cl_cnt4 cnt4 0 {load}
Cl_cnt5 cnt5 0 {load}
Cl_cnt6 cnt6 0 {load}
Cl_ovf ovf 0 {load}
Cl_ph0 ph0 0 {load}
Cl_ph1 ph1 0 {load}
Cl_ph2 ph2 0 {load}
Cl_ph3 ph3 0 {load}
Cl_ph4 ph4 0 {load}
Cl_ph5 ph5 0 {load}
Cl_ph6 ph6 0 {load}
Cl_ph7 ph7 0 {load}

.options method=trap klu
.tran 0.1p {tstop} 0 {maxstep} uic

.control
save time v(ref) v(fb) v(xtdc.en) v(xtdc.xring.n0) v(xtdc.xring.n1) v(xtdc.xring.n2) v(xtdc.xring.n3) v(cnt0) v(cnt1) v(cnt2) v(cnt3) v(cnt4) v(cnt5) v(cnt6) v(ovf) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(xtdc.na0) v(xtdc.na1) v(xtdc.na2) v(xtdc.na3) v(xtdc.na4) v(xtdc.na5) v(xtdc.na6) v(xtdc.nb0) v(xtdc.nb1) v(xtdc.nb2) v(xtdc.nb3) v(xtdc.nb4) v(xtdc.nb5) v(xtdc.nb6)
run
set wr_singlescale
set wr_vecnames
wrdata tdc.txt v(ref) v(fb) v(xtdc.en) v(xtdc.xring.n0) v(xtdc.xring.n1) v(xtdc.xring.n2) v(xtdc.xring.n3) v(cnt0) v(cnt1) v(cnt2) v(cnt3) v(cnt4) v(cnt5) v(cnt6) v(ovf) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(xtdc.na0) v(xtdc.na1) v(xtdc.na2) v(xtdc.na3) v(xtdc.na4) v(xtdc.na5) v(xtdc.na6) v(xtdc.nb0) v(xtdc.nb1) v(xtdc.nb2) v(xtdc.nb3) v(xtdc.nb4) v(xtdc.nb5) v(xtdc.nb6)
.endc
.end
