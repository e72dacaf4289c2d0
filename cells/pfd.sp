* phase detector

* edge flip-flop with D tied high and asynchronous clear
* A master-slave pair of clocked inverters and NOR gates like the TDC's flip-flop, less the
* master's data pull-up, which a tied-high D never turns on. Clear wins over the clock.
.subckt pfd_dff clk rst q vdd vss
Nckp ckb clk vdd vdd pmos_lvt nfin=1 $ local clock inverter, minimum
Nckn ckb clk vss vss nmos_lvt nfin=1 $ local clock inverter, minimum
Nmin m1 ckb vss vss nmos_lvt nfin=1 $ master input, D high, minimum
Nmp1 mp m1 vdd vdd pmos_lvt nfin=1 $ master NOR with clear, minimum
Nmp2 m2 rst mp vdd pmos_lvt nfin=1 $ master NOR with clear, minimum
Nmn1 m2 m1 vss vss nmos_lvt nfin=1 $ master NOR with clear, minimum
Nmn2 m2 rst vss vss nmos_lvt nfin=1 $ master NOR with clear, minimum
Nfp1 fp m2 vdd vdd pmos_lvt nfin=1 $ master keeper, minimum
Nfp2 m1 ckb fp vdd pmos_lvt nfin=1 $ master keeper, minimum
Nfn2 m1 clk fn vss nmos_lvt nfin=1 $ master keeper, minimum
Nfn1 fn m2 vss vss nmos_lvt nfin=1 $ master keeper, minimum
Nep1 ep m2 vdd vdd pmos_lvt nfin=1 $ slave input, minimum
Nep2 s1 ckb ep vdd pmos_lvt nfin=1 $ slave input, minimum
Nen2 s1 clk en vss nmos_lvt nfin=2 $ slave input, two fins for a fast clock-to-q
Nen1 en m2 vss vss nmos_lvt nfin=2 $ slave input, two fins for a fast clock-to-q
Nsp1 sp s1 vdd vdd pmos_lvt nfin=2 $ output NOR, two fins for the stacked pull-up into four gates
Nsp2 q rst sp vdd pmos_lvt nfin=2 $ output NOR, two fins for the stacked pull-up into four gates
Nsn1 q s1 vss vss nmos_lvt nfin=1 $ output NOR, minimum
Nsn2 q rst vss vss nmos_lvt nfin=2 $ clear pull-down, two fins so the clear edge is sharp
Ngp1 gp q vdd vdd pmos_lvt nfin=1 $ slave keeper, minimum
Ngp2 s1 clk gp vdd pmos_lvt nfin=1 $ slave keeper, minimum
Ngn2 s1 ckb gn vss nmos_lvt nfin=1 $ slave keeper, minimum
Ngn1 gn q vss vss nmos_lvt nfin=1 $ slave keeper, minimum
Cw_ckb ckb vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_m2 m2 vss {cwire}
Cw_mp mp vss {cwire}
Cw_fp fp vss {cwire}
Cw_fn fn vss {cwire}
Cw_ep ep vss {cwire}
Cw_en en vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_sp sp vss {cwire}
Cw_gp gp vss {cwire}
Cw_gn gn vss {cwire}
.ends pfd_dff

.subckt pfd ref fb en up upb dn dnb vdd vss

* edge flip-flops
Xffu ref rst qu vdd vss pfd_dff
Xffd fb rst qd vdd vss pfd_dff

* reset request
Nbp1 both qu vdd vdd pmos_lvt nfin=1 $ nand of both outputs, minimum
Nbp2 both qd vdd vdd pmos_lvt nfin=1 $ nand, minimum
Nbn1 both qu bx vss nmos_lvt nfin=2 $ nand, two in series, doubled
Nbn2 bx qd vss vss nmos_lvt nfin=2 $ nand, two in series, doubled

* reset delay
* Three ideal resistors into gate loads carry part of the delay. Their part spreads far less
* over the corners than the inverters' part, which keeps the pulse inside its range at ss and ff.
Nd1n d1 both vss vss nmos_rvt nfin=2 $ regular Vt like the TDC ring stage, so this part spreads as the TDC unit does
Nd1p d1 both vdd vdd pmos_rvt nfin=2 $ regular Vt like the TDC ring stage
Rd1 d1 r1 {34k*rspread} $ with the load below, a delay that hardly moves over the corners
Nl1n l1 r1 vss vss nmos_rvt nfin=4 $ gate load, an inverter so the node has a DC path
Nl1p l1 r1 vdd vdd pmos_rvt nfin=4 $ gate load
Nd2n d2 r1 vss vss nmos_rvt nfin=2 $ delay stage
Nd2p d2 r1 vdd vdd pmos_rvt nfin=2 $ delay stage
Nd3n d3 d2 vss vss nmos_rvt nfin=2 $ delay stage
Nd3p d3 d2 vdd vdd pmos_rvt nfin=2 $ delay stage
Nd4n d4 d3 vss vss nmos_rvt nfin=2 $ delay stage
Nd4p d4 d3 vdd vdd pmos_rvt nfin=2 $ delay stage
Rd4 d4 r4 {34k*rspread} $ second resistor section
Nl4n l4 r4 vss vss nmos_rvt nfin=4 $ gate load
Nl4p l4 r4 vdd vdd pmos_rvt nfin=4 $ gate load
Nd5n d5 r4 vss vss nmos_rvt nfin=2 $ delay stage
Nd5p d5 r4 vdd vdd pmos_rvt nfin=2 $ delay stage
Nd6n d6 d5 vss vss nmos_rvt nfin=2 $ delay stage
Nd6p d6 d5 vdd vdd pmos_rvt nfin=2 $ delay stage
Nd7n d7 d6 vss vss nmos_rvt nfin=2 $ delay stage
Nd7p d7 d6 vdd vdd pmos_rvt nfin=2 $ delay stage
Rd7 d7 r7 {34k*rspread} $ third resistor section
Nl7n l7 r7 vss vss nmos_rvt nfin=4 $ gate load
Nl7p l7 r7 vdd vdd pmos_rvt nfin=4 $ gate load
Nd8n d8 r7 vss vss nmos_rvt nfin=2 $ delay stage
Nd8p d8 r7 vdd vdd pmos_rvt nfin=2 $ delay stage
Nd9n d9 d8 vss vss nmos_rvt nfin=2 $ delay stage
Nd9p d9 d8 vdd vdd pmos_rvt nfin=2 $ delay stage
Nd10n d10 d9 vss vss nmos_rvt nfin=2 $ delay stage
Nd10p d10 d9 vdd vdd pmos_rvt nfin=2 $ delay stage

* clear, also held while disabled
Nrp1 rst d10 vdd vdd pmos_lvt nfin=2 $ nand of the delayed request and en, drives four gates
Nrp2 rst en vdd vdd pmos_lvt nfin=2 $ nand
Nrn1 rst d10 rx vss nmos_lvt nfin=4 $ nand, two in series, doubled
Nrn2 rx en vss vss nmos_lvt nfin=4 $ nand, two in series, doubled

* up outputs
* Two inverters to up and three to upb. The first of the two is a one-fin device into a
* four-fin gate, as slow as the two light stages of the other path, so the edges line up.
* An always-on pass gate in the short path left the operating point without a solution.
Nub1n ub1 qu vss vss nmos_lvt nfin=1 $ fanout of eight, slow on purpose
Nub1p ub1 qu vdd vdd pmos_lvt nfin=1 $ fanout of eight
Nub2n up ub1 vss vss nmos_lvt nfin=4 $ drives the pump switch gates
Nub2p up ub1 vdd vdd pmos_lvt nfin=4 $ drives the pump switch gates
Nuc1n uc1 qu vss vss nmos_lvt nfin=1 $ light load on the flop output
Nuc1p uc1 qu vdd vdd pmos_lvt nfin=1 $ light load on the flop output
Nuc2n uc2 uc1 vss vss nmos_lvt nfin=2 $ fanout of four
Nuc2p uc2 uc1 vdd vdd pmos_lvt nfin=2 $ fanout of four
Nuc3n upb uc2 vss vss nmos_lvt nfin=4 $ drives the pump switch gates
Nuc3p upb uc2 vdd vdd pmos_lvt nfin=4 $ drives the pump switch gates

* down outputs, same as up
Ndb1n db1 qd vss vss nmos_lvt nfin=1 $ fanout of eight, slow on purpose
Ndb1p db1 qd vdd vdd pmos_lvt nfin=1 $ fanout of eight
Ndb2n dn db1 vss vss nmos_lvt nfin=4 $ drives the pump switch gates
Ndb2p dn db1 vdd vdd pmos_lvt nfin=4 $ drives the pump switch gates
Ndc1n dc1 qd vss vss nmos_lvt nfin=1 $ light load on the flop output
Ndc1p dc1 qd vdd vdd pmos_lvt nfin=1 $ light load on the flop output
Ndc2n dc2 dc1 vss vss nmos_lvt nfin=2 $ fanout of four
Ndc2p dc2 dc1 vdd vdd pmos_lvt nfin=2 $ fanout of four
Ndc3n dnb dc2 vss vss nmos_lvt nfin=4 $ drives the pump switch gates
Ndc3p dnb dc2 vdd vdd pmos_lvt nfin=4 $ drives the pump switch gates

* wire load of local nets
Cw_qu qu vss {cwire}
Cw_qd qd vss {cwire}
Cw_both both vss {cwire}
Cw_bx bx vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_r1 r1 vss {cwire}
Cw_l1 l1 vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_d3 d3 vss {cwire}
Cw_d4 d4 vss {cwire}
Cw_r4 r4 vss {cwire}
Cw_l4 l4 vss {cwire}
Cw_d5 d5 vss {cwire}
Cw_d6 d6 vss {cwire}
Cw_d7 d7 vss {cwire}
Cw_r7 r7 vss {cwire}
Cw_l7 l7 vss {cwire}
Cw_d8 d8 vss {cwire}
Cw_d9 d9 vss {cwire}
Cw_d10 d10 vss {cwire}
Cw_rst rst vss {cwire}
Cw_rx rx vss {cwire}
Cw_ub1 ub1 vss {cwire}
Cw_uc1 uc1 vss {cwire}
Cw_uc2 uc2 vss {cwire}
Cw_db1 db1 vss {cwire}
Cw_dc1 dc1 vss {cwire}
Cw_dc2 dc2 vss {cwire}
.ends pfd
