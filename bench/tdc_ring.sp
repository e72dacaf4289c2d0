* TDC timing path, armed reference windows on the crossbar, latch and ring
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

* the cell's timing path, as instantiated in tdc
Xclrb clr clrb vdd 0 tdc_inv
Xfront ref fb swap arm clr en enb vdd 0 tdc_front
Xring en enb clr clrb b0 b1 b2 b3 b4 b5 b6 b7 vdd 0 tdc_ring

* the Schmitt triggers' inputs as loads, two fins of each type on every buffer
Xl0 b0 l0 vdd 0 tdc_inv2
Xl1 b1 l1 vdd 0 tdc_inv2
Xl2 b2 l2 vdd 0 tdc_inv2
Xl3 b3 l3 vdd 0 tdc_inv2
Xl4 b4 l4 vdd 0 tdc_inv2
Xl5 b5 l5 vdd 0 tdc_inv2
Xl6 b6 l6 vdd 0 tdc_inv2
Xl7 b7 l7 vdd 0 tdc_inv2

* wires
Cw_ref_mid ref_mid 0 {cwire}
Cw_fb_mid fb_mid 0 {cwire}
Cw_ref ref 0 {cwire}
Cw_fb fb 0 {cwire}
Cw_swap swap 0 {cwire}
Cw_arm arm 0 {cwire}
Cw_clr clr 0 {cwire}
Cw_clrb clrb 0 {cwire}
Cw_en en 0 {cwire}
Cw_enb enb 0 {cwire}
Cw_b0 b0 0 {cwire}
Cw_b1 b1 0 {cwire}
Cw_b2 b2 0 {cwire}
Cw_b3 b3 0 {cwire}
Cw_b4 b4 0 {cwire}
Cw_b5 b5 0 {cwire}
Cw_b6 b6 0 {cwire}
Cw_b7 b7 0 {cwire}
Cw_l0 l0 0 {cwire}
Cw_l1 l1 0 {cwire}
Cw_l2 l2 0 {cwire}
Cw_l3 l3 0 {cwire}
Cw_l4 l4 0 {cwire}
Cw_l5 l5 0 {cwire}
Cw_l6 l6 0 {cwire}
Cw_l7 l7 0 {cwire}

.options method=trap klu
.tran 0.1p {tstop} 0 {maxstep} uic

.control
save time v(ref) v(fb) v(en) v(enb) v(xring.n0) v(xring.n1) v(xring.n2) v(xring.n3) v(xring.n4) v(xring.n5) v(xring.n6) v(xring.n7)
run
set wr_singlescale
set wr_vecnames
wrdata ring.txt v(ref) v(fb) v(en) v(enb) v(xring.n0) v(xring.n1) v(xring.n2) v(xring.n3) v(xring.n4) v(xring.n5) v(xring.n6) v(xring.n7)
.endc
.end
