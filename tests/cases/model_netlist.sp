* netlist for the device count of the settling run
.subckt INVx1_ASAP7_75t_R VSS VDD A Y
NM0 Y A VSS VSS nmos_rvt l=2e-08 nfin=3
NM1 Y A VDD VDD pmos_rvt l=2e-08 nfin=3
c1 Y VSS 0.01f
.ends INVx1_ASAP7_75t_R

.subckt pfd ref fb en up upb dn dnb vdd vss
Xi1 vss vdd ref a INVx1_ASAP7_75t_R
Xi2 vss vdd
+ a up INVx1_ASAP7_75t_R $ split over two lines
Nn1 dn fb vss vss nmos_lvt nfin=2 $ Xnot an instance
.ends pfd

.subckt cp up upb dn dnb en tsign ibias vctrl vdd vss
Nsrc vctrl up vdd vdd pmos_lvt nfin=100
Nsnk vctrl dn vss vss nmos_lvt nfin=100
Rload vctrl vss 1k
.ends cp

.subckt bias en preset hold vctrl vc1 icp ivco itdc vdd vss
Xi1 vss vdd en enb INVx1_ASAP7_75t_R
.ends bias

.subckt lpf vctrl vc1 vss
R1 vctrl vc1 {4.24k*rspread}
C1 vc1 vss {18.9p*cspread}
.ends lpf
