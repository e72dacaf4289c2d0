* deck instances
Xcp up dn vctrl vdd 0 cp
Xcp2 up dn vctrl2 vdd 0 cp
Xf vctrl vc1 0 lpf
Vdd vdd 0 {vdd}
