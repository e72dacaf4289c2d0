* phase buffer
.subckt phbuf in out en vdd vss

* gate with enable
Nnp1 mid in vdd vdd pmos_slvt nfin=2 $ small input, the ring node sees this gate
Nnp2 mid en vdd vdd pmos_slvt nfin=1 $ holds mid high when disabled, so out stays low
Nnn1 mid in stack vss nmos_slvt nfin=2 $ matches the pull-up for a centred threshold
Nnn2 stack en vss vss nmos_slvt nfin=2 $ enable, in series below the input device
Cw_mid mid vss {cwire}
Cw_stack stack vss {cwire}

* output driver
Nop out mid vdd vdd pmos_slvt nfin=6 $ drives the sampler clock load, about 6 fF
Non out mid vss vss nmos_slvt nfin=6 $ equal to the pull-up for a symmetric edge
.ends phbuf
