* TSPC 2/3 prescaler
.subckt prescaler clk mc out vdd vss

* Two positive-edge TSPC flip-flops with the logic merged into their first
* stage. Each stores the complement of its input (o1 = q1 bar, o2 = q2 bar).
* q1' = nor(q1, q2) and q2' = q1 and mc, so the state runs 10, 01, 00 with
* mc = 1 (divide by 3) and 10, 00 with mc = 0 (divide by 2).
* out rises when q1 falls. That edge is the modulus decision, so mc loaded on
* an out edge has at least two clock cycles to settle before it is sampled.

* first flip-flop, input nand(o1, o2)
Nmp1a s1 o1 vdd vdd pmos_lvt nfin=3 $ parallel pull-up, two in series with the clock gate
Nmp1b s1 o2 vdd vdd pmos_lvt nfin=3 $ parallel pull-up
Nmp1c x1 clk s1 vdd pmos_lvt nfin=3 $ clock gate next to x1, so s1 cannot share charge into x1 while clk is high
Nmn1a x1 o1 t1 vss nmos_lvt nfin=3 $ series pull-down of two
Nmn1b t1 o2 vss vss nmos_lvt nfin=3 $ series pull-down of two
Nmp1y y1 clk vdd vdd pmos_lvt nfin=2 $ precharge, one device
Nmn1x y1 x1 u1 vss nmos_lvt nfin=3 $ evaluate stack, must discharge y1 within half a cycle at 6 GHz ss
Nmn1k u1 clk vss vss nmos_lvt nfin=3 $ evaluate stack
Nmp1o o1 y1 vdd vdd pmos_lvt nfin=3 $ output pull-up, drives o1, o2 gates and the buffer
Nmn1o o1 clk w1 vss nmos_lvt nfin=3 $ output stack
Nmn1y w1 y1 vss vss nmos_lvt nfin=3 $ output stack

* second flip-flop, input nand(q1, mc)
Nmp2a s2 q1 vdd vdd pmos_lvt nfin=3 $ parallel pull-up
Nmp2b s2 mc vdd vdd pmos_lvt nfin=3 $ parallel pull-up
Nmp2c x2 clk s2 vdd pmos_lvt nfin=3 $ clock gate next to x2, as the first flip-flop
Nmn2a x2 q1 t2 vss nmos_lvt nfin=3 $ series pull-down of two
Nmn2b t2 mc vss vss nmos_lvt nfin=3 $ series pull-down of two
Nmp2y y2 clk vdd vdd pmos_lvt nfin=2 $ precharge
Nmn2x y2 x2 u2 vss nmos_lvt nfin=3 $ evaluate stack
Nmn2k u2 clk vss vss nmos_lvt nfin=3 $ evaluate stack
Nmp2o o2 y2 vdd vdd pmos_lvt nfin=2 $ output drives two gates of the first flip-flop only
Nmn2o o2 clk w2 vss nmos_lvt nfin=2 $ output stack
Nmn2y w2 y2 vss vss nmos_lvt nfin=2 $ output stack

* restore q1 and buffer the output
Nmpa q1 o1 vdd vdd pmos_lvt nfin=2 $ feeds the second flip-flop and the output inverter
Nmna q1 o1 vss vss nmos_lvt nfin=2 $ feeds the second flip-flop and the output inverter
Nmpb out q1 vdd vdd pmos_lvt nfin=4 $ drives the counter's clock buffer
Nmnb out q1 vss vss nmos_lvt nfin=3 $ drives the counter's clock buffer

* wire load
Cw_s1 s1 vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_t1 t1 vss {cwire}
Cw_y1 y1 vss {cwire}
Cw_u1 u1 vss {cwire}
Cw_o1 o1 vss {cwire}
Cw_w1 w1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_t2 t2 vss {cwire}
Cw_y2 y2 vss {cwire}
Cw_u2 u2 vss {cwire}
Cw_o2 o2 vss {cwire}
Cw_w2 w2 vss {cwire}
Cw_q1 q1 vss {cwire}
.ends prescaler
