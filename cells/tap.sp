* divider tap
.subckt tap in out vdd vss

* input stage
Nip mid in vdd vdd pmos_slvt nfin=1 $ one fin, the lightest load on the ring node
Nin mid in vss vss nmos_slvt nfin=1 $ one fin, the lightest load on the ring node
Cw_mid mid vss {cwire}

* output stage
Nop out mid vdd vdd pmos_slvt nfin=2 $ drives the prescaler clock input, 1 to 2 fF
Non out mid vss vss nmos_slvt nfin=2 $ drives the prescaler clock input, 1 to 2 fF
.ends tap
