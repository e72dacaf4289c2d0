* phase detector
.subckt pfd ref fb en up upb dn dnb vdd vss

* edge flip-flops
Xffu vss vdd ref vdd rstn vdd qnu DFFASRHQNx1_ASAP7_75t_R
Xffd vss vdd fb vdd rstn vdd qnd DFFASRHQNx1_ASAP7_75t_R

* reset request
Xqu vss vdd qnu qu INVx1_ASAP7_75t_R
Xqd vss vdd qnd qd INVx1_ASAP7_75t_R
Xboth vss vdd qu qd both NAND2x1_ASAP7_75t_R

* reset delay
Nd1n d1 both vss vss nmos_rvt nfin=2 $ regular Vt like the TDC ring stage, so the pulse and its unit spread alike
Nd1p d1 both vdd vdd pmos_rvt nfin=2 $ regular Vt like the TDC ring stage
Nd2n d2 d1 vss vss nmos_rvt nfin=2 $ delay stage
Nd2p d2 d1 vdd vdd pmos_rvt nfin=2 $ delay stage
Nd3n d3 d2 vss vss nmos_rvt nfin=2 $ delay stage
Nd3p d3 d2 vdd vdd pmos_rvt nfin=2 $ delay stage
Nd4n d4 d3 vss vss nmos_rvt nfin=2 $ delay stage
Nd4p d4 d3 vdd vdd pmos_rvt nfin=2 $ delay stage
Nd5n d5 d4 vss vss nmos_rvt nfin=2 $ delay stage
Nd5p d5 d4 vdd vdd pmos_rvt nfin=2 $ delay stage
Nd6n d6 d5 vss vss nmos_rvt nfin=2 $ delay stage
Nd6p d6 d5 vdd vdd pmos_rvt nfin=2 $ delay stage
Nd7n d7 d6 vss vss nmos_rvt nfin=2 $ delay stage
Nd7p d7 d6 vdd vdd pmos_rvt nfin=2 $ delay stage
Nd8n d8 d7 vss vss nmos_rvt nfin=2 $ delay stage
Nd8p d8 d7 vdd vdd pmos_rvt nfin=2 $ delay stage
Nd9n d9 d8 vss vss nmos_rvt nfin=2 $ delay stage
Nd9p d9 d8 vdd vdd pmos_rvt nfin=2 $ delay stage
Nd10n d10 d9 vss vss nmos_rvt nfin=2 $ delay stage
Nd10p d10 d9 vdd vdd pmos_rvt nfin=2 $ delay stage
Nld3 vss d3 vss vss nmos_rvt nfin=2 $ gate load, sets the pulse at tt with margin at ff
Nld4 vdd d4 vdd vdd pmos_rvt nfin=2 $ gate load
Nld5 vss d5 vss vss nmos_rvt nfin=2 $ gate load
Nld6 vdd d6 vdd vdd pmos_rvt nfin=2 $ gate load
Nld7 vss d7 vss vss nmos_rvt nfin=2 $ gate load
Nld8 vdd d8 vdd vdd pmos_rvt nfin=2 $ gate load

* hold in reset while disabled
Xrst vss vdd en d10 rstn AND2x2_ASAP7_75t_R

* up outputs, a pass gate in the single-inverter path to match the two-inverter path
Nub1n ub1 qnu vss vss nmos_lvt nfin=2 $ first of two, light load on the flop output
Nub1p ub1 qnu vdd vdd pmos_lvt nfin=2 $ first of two
Nub2n upb ub1 vss vss nmos_lvt nfin=4 $ drives the pump switch gates
Nub2p upb ub1 vdd vdd pmos_lvt nfin=4 $ drives the pump switch gates
Nutn qnu vdd ut vss nmos_lvt nfin=2 $ always-on pass gate, delay of the missing inverter
Nutp qnu vss ut vdd pmos_lvt nfin=2 $ always-on pass gate
Nuon up ut vss vss nmos_lvt nfin=4 $ drives the pump switch gates
Nuop up ut vdd vdd pmos_lvt nfin=4 $ drives the pump switch gates

* down outputs, same as up
Ndb1n db1 qnd vss vss nmos_lvt nfin=2 $ first of two, light load on the flop output
Ndb1p db1 qnd vdd vdd pmos_lvt nfin=2 $ first of two
Ndb2n dnb db1 vss vss nmos_lvt nfin=4 $ drives the pump switch gates
Ndb2p dnb db1 vdd vdd pmos_lvt nfin=4 $ drives the pump switch gates
Ndtn qnd vdd dt vss nmos_lvt nfin=2 $ always-on pass gate, delay of the missing inverter
Ndtp qnd vss dt vdd pmos_lvt nfin=2 $ always-on pass gate
Ndon dn dt vss vss nmos_lvt nfin=4 $ drives the pump switch gates
Ndop dn dt vdd vdd pmos_lvt nfin=4 $ drives the pump switch gates

* wire load of local nets
Cw_qnu qnu vss {cwire}
Cw_qnd qnd vss {cwire}
Cw_qu qu vss {cwire}
Cw_qd qd vss {cwire}
Cw_both both vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_d3 d3 vss {cwire}
Cw_d4 d4 vss {cwire}
Cw_d5 d5 vss {cwire}
Cw_d6 d6 vss {cwire}
Cw_d7 d7 vss {cwire}
Cw_d8 d8 vss {cwire}
Cw_d9 d9 vss {cwire}
Cw_d10 d10 vss {cwire}
Cw_rstn rstn vss {cwire}
Cw_ub1 ub1 vss {cwire}
Cw_ut ut vss {cwire}
Cw_db1 db1 vss {cwire}
Cw_dt dt vss {cwire}
.ends pfd
