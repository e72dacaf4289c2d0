* loop filter
.subckt lpf vctrl vc1 vss

* loop zero and pole
* R and C1 set the zero near 2 MHz, a quarter of the 8 MHz crossover, and C2 sets the
* pole near 34 MHz. The values are the plan's filter scaled by the measured loop gain:
* Kvco 4.47 GHz/V and Icp 112.5 uA at tt, against 2.0 GHz/V and 100 uA in the plan,
* so R is divided and both capacitors multiplied by 2.51.
R1 vctrl vc1 {1.69k*rspread} $ zero resistor
C1 vc1 vss {47.5p*cspread} $ integrating plate
C2 vctrl vss {2.97p*cspread} $ ripple shunt, third-order pole
.ends lpf
