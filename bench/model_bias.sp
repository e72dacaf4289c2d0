* model bench, bias preset and standby hold seen from the filter plates
.param probe=20u
.param hold_probe=1u
.include header.spice
.include cells.spice

* rshunt and a long first Newton attempt keep the off drivers' drain nodes solvable,
* where gmin stepping otherwise warns of a singular matrix at some corners
.options rshunt=1e10 itl1=1000

* run state, set by alterparam in the control block: on=1 is preset, on=0 is standby,
* and push moves each probe between -1, 0 and +1
.param on=1
.param push=0

* supplies, and the loads that the bias feeds in the core
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Xcpd icp 0 cp_diode
Nvco ivco ivco vload vload pmos_lvt nfin=4

* controls
Ven en 0 {vdd*on}
Vpreset preset 0 {vdd*on}
Vhold hold 0 {vdd*(1 - on)}

* bias with itdc parked on the load supply, as in the core
Xb en preset hold vctrl vc1 icp ivco vload vdd 0 bias

* probe currents into each plate, the filter left out so that each plate is seen alone
Ivctrl 0 vctrl {push*(on*probe + (1 - on)*hold_probe)}
Ivc1 0 vc1 {push*(on*probe + (1 - on)*hold_probe)}

* wire load
Cw_vctrl vctrl 0 {cwire}
Cw_vc1 vc1 0 {cwire}
Cw_icp icp 0 {cwire}
Cw_ivco ivco 0 {cwire}

.control
* preset
op
let pre_vctrl_0 = v(vctrl)
let pre_vc1_0 = v(vc1)
print pre_vctrl_0 pre_vc1_0
alterparam push=1
reset
op
let pre_vctrl_plus = v(vctrl)
let pre_vc1_plus = v(vc1)
print pre_vctrl_plus pre_vc1_plus
alterparam push=-1
reset
op
let pre_vctrl_minus = v(vctrl)
let pre_vc1_minus = v(vc1)
print pre_vctrl_minus pre_vc1_minus

* standby hold
alterparam on=0
alterparam push=0
reset
op
let hold_vctrl_0 = v(vctrl)
let hold_vc1_0 = v(vc1)
print hold_vctrl_0 hold_vc1_0
alterparam push=1
reset
op
let hold_vctrl_plus = v(vctrl)
let hold_vc1_plus = v(vc1)
print hold_vctrl_plus hold_vc1_plus
alterparam push=-1
reset
op
let hold_vctrl_minus = v(vctrl)
let hold_vc1_minus = v(vc1)
print hold_vctrl_minus hold_vc1_minus
.endc
.end
