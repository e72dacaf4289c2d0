* small pump cell for the fixed-part tests

.subckt cpx in out vdd vss
Nsrc out in vdd vdd pmos_lvt nfin=100 $ source

* up/down servo
* A pair and a stacked load
Nsa a in t vss nmos_slvt nfin=16 $ pair
Nsb b out t vss nmos_slvt nfin=16 $ pair twin
Nla a a la1 vdd pmos_lvt nfin=16 $ load, stacked
Nla2 la1 a vdd vdd pmos_lvt nfin=16 $ stack
Nt t in vss vss nmos_lvt nfin=1 $ tail
Cs a vss 1f $ pole

* sink
Nsk out in vss vss nmos_lvt nfin=64 $ sink
.ends cpx
