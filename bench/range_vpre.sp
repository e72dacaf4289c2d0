* range bench, preset level of the bias
.include header.spice
.include cells.spice

* supply and controls
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vpreset preset 0 {vdd}

* bias presetting both filter plates, with the pump's input diode, into which it sources Icp, and the ring's input diode
Xbias en preset 0 vctrl vc1 icp ivco vdd vdd 0 bias
Xlpf vctrl vc1 0 lpf
Xicp icp 0 cp_diode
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
