* TDC swap crossbar and merge gates, start and stop in both orders
.param edges=3
.param period=0.2n
.param offset=0
.param maxstep=1p

* timing
* edges reference edges in the normal order, swap, then edges in the swapped
* order. swap changes halfway between two reference edges.
.param first=0.3n
.param edge=20p
.param swapat={first + (edges - 0.5)*period}
.param tstop={first + (2*edges - 0.5)*period}
.param width={period/2 - edge}

.include header.spice
.include cells.spice

* supply, ramped from the all-zero uic state
Vdd vdd 0 pwl(0 0 100p {vdd})

* reference and feedback through copies of the divider's output stages
Vref ref_src 0 pulse(0 {vdd} {first - edge/2} {edge} {edge} {width} {period})
Vfb fb_src 0 pulse(0 {vdd} {first + offset - edge/2} {edge} {edge} {width} {period})
Nr1p ref_mid ref_src vdd vdd pmos_rvt nfin=3 $ as the divider's y0n
Nr1n ref_mid ref_src 0 0 nmos_rvt nfin=3 $ as the divider's y0n
Nr2p ref ref_mid vdd vdd pmos_rvt nfin=9 $ as the divider's fb driver
Nr2n ref ref_mid 0 0 nmos_rvt nfin=9 $ as the divider's fb driver
Nf1p fb_mid fb_src vdd vdd pmos_rvt nfin=3 $ as the divider's y0n
Nf1n fb_mid fb_src 0 0 nmos_rvt nfin=3 $ as the divider's y0n
Nf2p fb fb_mid vdd vdd pmos_rvt nfin=9 $ as the divider's fb driver
Nf2n fb fb_mid 0 0 nmos_rvt nfin=9 $ as the divider's fb driver

* swap through one inverter
Vswap swap_src 0 pwl(0 {vdd} {swapat} {vdd} {swapat + edge} 0)
Xs swap_src swap vdd 0 tdc_inv

* the crossbar as instantiated in tdc_front
Xxbar ref fb swap start stop vdd 0 tdc_xbar

* the cell's loads on start and stop: the window flip-flop's clock and the first delay stage
Xfa start vdd 0 vdd qa qna vdd 0 tdc_dff
Xd1 stop d1 vdd 0 tdc_slow

* wires
Cw_ref_mid ref_mid 0 {cwire}
Cw_fb_mid fb_mid 0 {cwire}
Cw_ref ref 0 {cwire}
Cw_fb fb 0 {cwire}
Cw_swap swap 0 {cwire}
Cw_start start 0 {cwire}
Cw_stop stop 0 {cwire}
Cw_d1 d1 0 {cwire}
Cw_qa qa 0 {cwire}
Cw_qna qna 0 {cwire}

.options method=trap klu
.tran 0.1p {tstop} 0 {maxstep} uic

.control
save time v(ref) v(fb) v(start) v(stop)
run
set wr_singlescale
set wr_vecnames
wrdata xbar.txt v(ref) v(fb) v(start) v(stop)
.endc
.end
