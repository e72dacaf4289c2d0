* cells for the mismatch tests
.subckt PM_inv%A vss 3 9
c1 3 vss 0.0093f $X=0.072 $Y=0.135
r1 3 9 10.36 $w=1.39e-08 $l=4.95e-08 $layer=M1
.ends PM_inv%A

.subckt inv VSS VDD A Y
NM0 Y N_g VSS VSS nmos_rvt l=2e-08 nfin=3 $x=0.071 $y=0.027
NM1 Y N_g VDD VDD pmos_rvt
+ l=2e-08
+ nfin=4 $x=0.071 $y=0.162
x_PM_inv%A vss A N_g PM_inv%A
.ends inv

.subckt buf in out vdd vss
Xi1 vss vdd in mid inv
Xi2 vss vdd mid out inv $ second stage
Cw_mid mid vss {cwire}
.ends buf

.subckt cp up dn out vdd vss
Nmn1 out dn vss vss nmos_lvt nfin=4 $ sink
Nmp1 out up vdd vdd pmos_lvt nfin=2 $ source
Xb up upd vdd vss buf
.ends cp

.subckt lpf vctrl vc1 vss
R1 vctrl vc1 {4.24k*rspread}
C1 vc1 vss {18.9p*cspread}
.ends lpf
