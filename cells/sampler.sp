* lane sampler clock load
.subckt sampler clk vdd vss

* clock route
Croute clk vss {5f*cspread} $ route from the phase buffer to the lane

* tail and input pair
* The cross-coupled latch is left out, because with it ngspice needs steps under 3 ps
* at the fast corner. The clock sees the same gates.
Ntail tail clk vss vss nmos_lvt nfin=8 $ StrongARM tail
Ninp outp vdd tail vss nmos_lvt nfin=4 $ input pair, inputs tied high
Ninn outn vdd tail vss nmos_lvt nfin=4 $ input pair, inputs tied high
Cw_tail tail vss {cwire}
Cw_outp outp vss {cwire}
Cw_outn outn vss {cwire}
Csr_p outp vss {1f*cspread} $ latch and SR latch input
Csr_n outn vss {1f*cspread} $ latch and SR latch input

* precharge
Nprp outp clk vdd vdd pmos_lvt nfin=4 $ output precharge
Nprn outn clk vdd vdd pmos_lvt nfin=4 $ output precharge
.ends sampler
