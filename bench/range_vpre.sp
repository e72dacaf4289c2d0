* range bench, preset level of the bias
.include header.spice
.include cells.spice

* supply and controls
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vpreset preset 0 {vdd}

* bias presetting both filter plates, with the pump's eight-high input diode, into which it sources Icp, and the ring's input diode
Xbias en preset 0 vctrl vc1 icp ivco vdd vdd 0 bias
Xlpf vctrl vc1 0 lpf
Nicp1 icp icp icps1 0 nmos_lvt nfin=128
Nicp2 icps1 icp icps2 0 nmos_lvt nfin=128
Nicp3 icps2 icp icps3 0 nmos_lvt nfin=128
Nicp4 icps3 icp icps4 0 nmos_lvt nfin=128
Nicp5 icps4 icp icps5 0 nmos_lvt nfin=128
Nicp6 icps5 icp icps6 0 nmos_lvt nfin=128
Nicp7 icps6 icp icps7 0 nmos_lvt nfin=128
Nicp8 icps7 icp 0 0 nmos_lvt nfin=128
Nivco ivco ivco vdd vdd pmos_lvt nfin=4
Cw_vctrl vctrl 0 {cwire}
Cw_vc1 vc1 0 {cwire}
Cw_icp icp 0 {cwire}
Cw_ivco ivco 0 {cwire}

.control
op
let vpre = v(vctrl)
let vpre_vc1 = v(vc1)
print vpre vpre_vc1
.endc
.end
