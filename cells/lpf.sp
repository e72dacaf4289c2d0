* loop filter
.subckt lpf vctrl vc1 vss

* loop zero and pole
* R and C1 set the zero near 2 MHz, a quarter of the 8 MHz crossover, and C2 sets the
* pole near 34 MHz. The values are the plan's filter scaled by the measured loop gain:
* Kvco 4.80 GHz/V and Icp 112.5 uA at tt, against 2.0 GHz/V and 100 uA in the plan,
* so R is divided and both capacitors multiplied by 2.70.
R1 vctrl vc1 {1.57k*rspread} $ zero resistor
C1 vc1 vss {51.0p*cspread} $ integrating plate
C2 vctrl vss {3.19p*cspread} $ ripple shunt, third-order pole
.ends lpf
