* ring oscillator
.subckt vco vctrl band0 band1 band2 band3 en ibias p0 p1 p2 p3 p4 p5 p6 p7 vdd vss

* enable
Nenp enb en vdd vdd pmos_lvt nfin=1 $ static control, minimum inverter
Nenn enb en vss vss nmos_lvt nfin=1 $ static control, minimum inverter
Cw_enb enb vss {cwire}

* tuning V-to-I
* Super-low-Vt input, so that at vctrl = 0.2 V its gm is still over half the mid-range value.
Nvi psum vctrl vs vss nmos_slvt nfin=104 $ about 150 uA at vpre at tt, 1.5 uA a fin
Rs vs vsw {826*rspread} $ degeneration, sets the gain near 1/Rs
Nvsw vsw en vss vss nmos_lvt nfin=120 $ enable, about 20 Ohm in series with Rs
Npd psum psum vdd vdd pmos_slvt nfin=80 $ low Vsg leaves the input drain headroom at the top of the range
Npm vn psum vdd vdd pmos_slvt nfin=90 $ copies the tuning current 9:8 into the starving reference, see the band capacitors

* threshold share
* The input's current at a fixed vctrl rises with temperature as its Vgs falls. This share is
* Vgs/Rc of a device at about the input's current density, so it falls instead. It is made
* large enough that the whole reference at vpre falls about 4% from -40 to 125 C, because the
* ring itself runs 3 to 6% faster hot at a fixed current. The share also sets how far the
* tuning is offset from zero, and so Kvco (near 1.2 times f per volt).
Ncr cy cx vss vss nmos_slvt nfin=50 $ its Vgs sits across Rc, 1.3 uA a fin
Ncf cpc cy cx vss nmos_slvt nfin=20 $ follower that holds Rc at the Vgs of Ncr
Rc cx csw {3410*rspread} $ about 60 uA at tt, one ninth of the share
Ncsw csw en vss vss nmos_lvt nfin=40 $ enable, scaled like Nvsw
Ncd cpc cpc vdd vdd pmos_slvt nfin=40 $ share mirror diode, 40 fins for matching
Ncm cy cpc vdd vdd pmos_slvt nfin=40 $ 1:1 return into Ncr, closing the loop
Ncv vn cpc vdd vdd pmos_slvt nfin=360 $ nine times into the starving reference, 9:8 like the tuning copy
Ncoff cpc en vdd vdd pmos_lvt nfin=2 $ holds the share mirror off when disabled
Ncyoff cy enb vss vss nmos_lvt nfin=2 $ holds the follower off when disabled

* start-up current from the bias
* The threshold share also has a state with no current at all. A small current from the
* bias into cy keeps it out of that state.
Nbd ibias ibias vdd vdd pmos_lvt nfin=4 $ diode for the 20 uA that the bias sinks
Nbs cy ibias vdd vdd pmos_lvt nfin=1 $ 5 uA into the loop
Nboff ibias en vdd vdd pmos_lvt nfin=1 $ cuts the start-up current when disabled

* starving reference
* The header gate line carries every header of the ring. Its diode runs at the full
* reference, because at a quarter of it the line settled with a time constant near 100 ps.
Nnd vn vn vss vss nmos_lvt nfin=194 $ footer mirror diode, same Vt as the footers
Nnoff vn enb vss vss nmos_lvt nfin=2 $ turns every footer off when disabled
Nhn vp vn vss vss nmos_lvt nfin=194 $ the full reference, see above
Nhd vp vp vdd vdd pmos_lvt nfin=194 $ header mirror diode at the footer diode's current a fin
Nhoff vp en vdd vdd pmos_lvt nfin=2 $ turns every header off when disabled
Cw_vs vs vss {cwire}
Cw_vsw vsw vss {cwire}
Cw_psum psum vss {cwire}
Cw_cy cy vss {cwire}
Cw_cx cx vss {cwire}
Cw_csw csw vss {cwire}
Cw_cpc cpc vss {cwire}
Cw_vn vn vss {cwire}
Cw_vp vp vss {cwire}

* ring stages
* Node pk is driven from p(k+3) and held by a keeper from its complement p(k+4). The
* keeper has its own starving devices at 0.4 of the main pair, so the main pair wins
* at every starving current and band.
Nhp0 h0 vp vdd vdd pmos_lvt nfin=428 $ header, 2.2 times the reference current
Nmp0 p0 p3 h0 vdd pmos_slvt nfin=342 $ stronger than the header, so the header sets the delay
Nmn0 p0 p3 f0 vss nmos_slvt nfin=342 $ stronger than the footer, so the footer sets the delay
Nfn0 f0 vn vss vss nmos_lvt nfin=428 $ footer, 2.2 times the reference current
Nkhp0 hk0 vp vdd vdd pmos_lvt nfin=171 $ keeper header, 0.4 of the main
Nkp0 p0 p4 hk0 vdd pmos_slvt nfin=128 $ keeper
Nkn0 p0 p4 fk0 vss nmos_slvt nfin=128 $ keeper
Nkfn0 fk0 vn vss vss nmos_lvt nfin=171 $ keeper footer, 0.4 of the main
Cw_h0 h0 vss {cwire}
Cw_f0 f0 vss {cwire}
Cw_hk0 hk0 vss {cwire}
Cw_fk0 fk0 vss {cwire}

Nhp1 h1 vp vdd vdd pmos_lvt nfin=428 $ header, 2.2 times the reference current
Nmp1 p1 p4 h1 vdd pmos_slvt nfin=342 $ stronger than the header, so the header sets the delay
Nmn1 p1 p4 f1 vss nmos_slvt nfin=342 $ stronger than the footer, so the footer sets the delay
Nfn1 f1 vn vss vss nmos_lvt nfin=428 $ footer, 2.2 times the reference current
Nkhp1 hk1 vp vdd vdd pmos_lvt nfin=171 $ keeper header, 0.4 of the main
Nkp1 p1 p5 hk1 vdd pmos_slvt nfin=128 $ keeper
Nkn1 p1 p5 fk1 vss nmos_slvt nfin=128 $ keeper
Nkfn1 fk1 vn vss vss nmos_lvt nfin=171 $ keeper footer, 0.4 of the main
Cw_h1 h1 vss {cwire}
Cw_f1 f1 vss {cwire}
Cw_hk1 hk1 vss {cwire}
Cw_fk1 fk1 vss {cwire}

Nhp2 h2 vp vdd vdd pmos_lvt nfin=428 $ header, 2.2 times the reference current
Nmp2 p2 p5 h2 vdd pmos_slvt nfin=342 $ stronger than the header, so the header sets the delay
Nmn2 p2 p5 f2 vss nmos_slvt nfin=342 $ stronger than the footer, so the footer sets the delay
Nfn2 f2 vn vss vss nmos_lvt nfin=428 $ footer, 2.2 times the reference current
Nkhp2 hk2 vp vdd vdd pmos_lvt nfin=171 $ keeper header, 0.4 of the main
Nkp2 p2 p6 hk2 vdd pmos_slvt nfin=128 $ keeper
Nkn2 p2 p6 fk2 vss nmos_slvt nfin=128 $ keeper
Nkfn2 fk2 vn vss vss nmos_lvt nfin=171 $ keeper footer, 0.4 of the main
Cw_h2 h2 vss {cwire}
Cw_f2 f2 vss {cwire}
Cw_hk2 hk2 vss {cwire}
Cw_fk2 fk2 vss {cwire}

Nhp3 h3 vp vdd vdd pmos_lvt nfin=428 $ header, 2.2 times the reference current
Nmp3 p3 p6 h3 vdd pmos_slvt nfin=342 $ stronger than the header, so the header sets the delay
Nmn3 p3 p6 f3 vss nmos_slvt nfin=342 $ stronger than the footer, so the footer sets the delay
Nfn3 f3 vn vss vss nmos_lvt nfin=428 $ footer, 2.2 times the reference current
Nkhp3 hk3 vp vdd vdd pmos_lvt nfin=171 $ keeper header, 0.4 of the main
Nkp3 p3 p7 hk3 vdd pmos_slvt nfin=128 $ keeper
Nkn3 p3 p7 fk3 vss nmos_slvt nfin=128 $ keeper
Nkfn3 fk3 vn vss vss nmos_lvt nfin=171 $ keeper footer, 0.4 of the main
Cw_h3 h3 vss {cwire}
Cw_f3 f3 vss {cwire}
Cw_hk3 hk3 vss {cwire}
Cw_fk3 fk3 vss {cwire}

Nhp4 h4 vp vdd vdd pmos_lvt nfin=428 $ header, 2.2 times the reference current
Nmp4 p4 p7 h4 vdd pmos_slvt nfin=342 $ stronger than the header, so the header sets the delay
Nmn4 p4 p7 f4 vss nmos_slvt nfin=342 $ stronger than the footer, so the footer sets the delay
Nfn4 f4 vn vss vss nmos_lvt nfin=428 $ footer, 2.2 times the reference current
Nkhp4 hk4 vp vdd vdd pmos_lvt nfin=171 $ keeper header, 0.4 of the main
Nkp4 p4 p0 hk4 vdd pmos_slvt nfin=128 $ keeper
Nkn4 p4 p0 fk4 vss nmos_slvt nfin=128 $ keeper
Nkfn4 fk4 vn vss vss nmos_lvt nfin=171 $ keeper footer, 0.4 of the main
Cw_h4 h4 vss {cwire}
Cw_f4 f4 vss {cwire}
Cw_hk4 hk4 vss {cwire}
Cw_fk4 fk4 vss {cwire}

Nhp5 h5 vp vdd vdd pmos_lvt nfin=428 $ header, 2.2 times the reference current
Nmp5 p5 p0 h5 vdd pmos_slvt nfin=342 $ stronger than the header, so the header sets the delay
Nmn5 p5 p0 f5 vss nmos_slvt nfin=342 $ stronger than the footer, so the footer sets the delay
Nfn5 f5 vn vss vss nmos_lvt nfin=428 $ footer, 2.2 times the reference current
Nkhp5 hk5 vp vdd vdd pmos_lvt nfin=171 $ keeper header, 0.4 of the main
Nkp5 p5 p1 hk5 vdd pmos_slvt nfin=128 $ keeper
Nkn5 p5 p1 fk5 vss nmos_slvt nfin=128 $ keeper
Nkfn5 fk5 vn vss vss nmos_lvt nfin=171 $ keeper footer, 0.4 of the main
Cw_h5 h5 vss {cwire}
Cw_f5 f5 vss {cwire}
Cw_hk5 hk5 vss {cwire}
Cw_fk5 fk5 vss {cwire}

Nhp6 h6 vp vdd vdd pmos_lvt nfin=428 $ header, 2.2 times the reference current
Nmp6 p6 p1 h6 vdd pmos_slvt nfin=342 $ stronger than the header, so the header sets the delay
Nmn6 p6 p1 f6 vss nmos_slvt nfin=342 $ stronger than the footer, so the footer sets the delay
Nfn6 f6 vn vss vss nmos_lvt nfin=428 $ footer, 2.2 times the reference current
Nkhp6 hk6 vp vdd vdd pmos_lvt nfin=171 $ keeper header, 0.4 of the main
Nkp6 p6 p2 hk6 vdd pmos_slvt nfin=128 $ keeper
Nkn6 p6 p2 fk6 vss nmos_slvt nfin=128 $ keeper
Nkfn6 fk6 vn vss vss nmos_lvt nfin=171 $ keeper footer, 0.4 of the main
Cw_h6 h6 vss {cwire}
Cw_f6 f6 vss {cwire}
Cw_hk6 hk6 vss {cwire}
Cw_fk6 fk6 vss {cwire}

Nhp7 h7 vp vdd vdd pmos_lvt nfin=428 $ header, 2.2 times the reference current
Nmp7 p7 p2 h7 vdd pmos_slvt nfin=342 $ stronger than the header, so the header sets the delay
Nmn7 p7 p2 f7 vss nmos_slvt nfin=342 $ stronger than the footer, so the footer sets the delay
Nfn7 f7 vn vss vss nmos_lvt nfin=428 $ footer, 2.2 times the reference current
Nkhp7 hk7 vp vdd vdd pmos_lvt nfin=171 $ keeper header, 0.4 of the main
Nkp7 p7 p3 hk7 vdd pmos_slvt nfin=128 $ keeper
Nkn7 p7 p3 fk7 vss nmos_slvt nfin=128 $ keeper
Nkfn7 fk7 vn vss vss nmos_lvt nfin=171 $ keeper footer, 0.4 of the main
Cw_h7 h7 vss {cwire}
Cw_f7 f7 vss {cwire}
Cw_hk7 hk7 vss {cwire}
Cw_fk7 fk7 vss {cwire}

* band capacitors
* Binary bank on every node, band3 the MSB. A switched-in capacitor slows the ring, so
* code 0 is the fastest band. Regular-Vt switches keep the off leakage low.
* The starving current goes as 1/R, so band 15 must reach 3.0 GHz with slow devices and
* passives at -20%, and band 0 4.5 GHz with fast devices and passives at +20%. The units and
* the 9:8 copy into the reference are sized for those two ends. Wider switches would slow
* band 0 about as much as band 15, so they stay near 1.7 fins a fF.
Cb0_0 p0 c0_0 {8f*cspread}
Nsw0_0 c0_0 band0 vss vss nmos_rvt nfin=14 $ binary like the capacitor
Cw_c0_0 c0_0 vss {cwire}
Cb0_1 p0 c0_1 {16f*cspread}
Nsw0_1 c0_1 band1 vss vss nmos_rvt nfin=27 $ binary like the capacitor
Cw_c0_1 c0_1 vss {cwire}
Cb0_2 p0 c0_2 {32f*cspread}
Nsw0_2 c0_2 band2 vss vss nmos_rvt nfin=54 $ binary like the capacitor
Cw_c0_2 c0_2 vss {cwire}
Cb0_3 p0 c0_3 {64f*cspread}
Nsw0_3 c0_3 band3 vss vss nmos_rvt nfin=108 $ binary like the capacitor
Cw_c0_3 c0_3 vss {cwire}
Cb1_0 p1 c1_0 {8f*cspread}
Nsw1_0 c1_0 band0 vss vss nmos_rvt nfin=14 $ binary like the capacitor
Cw_c1_0 c1_0 vss {cwire}
Cb1_1 p1 c1_1 {16f*cspread}
Nsw1_1 c1_1 band1 vss vss nmos_rvt nfin=27 $ binary like the capacitor
Cw_c1_1 c1_1 vss {cwire}
Cb1_2 p1 c1_2 {32f*cspread}
Nsw1_2 c1_2 band2 vss vss nmos_rvt nfin=54 $ binary like the capacitor
Cw_c1_2 c1_2 vss {cwire}
Cb1_3 p1 c1_3 {64f*cspread}
Nsw1_3 c1_3 band3 vss vss nmos_rvt nfin=108 $ binary like the capacitor
Cw_c1_3 c1_3 vss {cwire}
Cb2_0 p2 c2_0 {8f*cspread}
Nsw2_0 c2_0 band0 vss vss nmos_rvt nfin=14 $ binary like the capacitor
Cw_c2_0 c2_0 vss {cwire}
Cb2_1 p2 c2_1 {16f*cspread}
Nsw2_1 c2_1 band1 vss vss nmos_rvt nfin=27 $ binary like the capacitor
Cw_c2_1 c2_1 vss {cwire}
Cb2_2 p2 c2_2 {32f*cspread}
Nsw2_2 c2_2 band2 vss vss nmos_rvt nfin=54 $ binary like the capacitor
Cw_c2_2 c2_2 vss {cwire}
Cb2_3 p2 c2_3 {64f*cspread}
Nsw2_3 c2_3 band3 vss vss nmos_rvt nfin=108 $ binary like the capacitor
Cw_c2_3 c2_3 vss {cwire}
Cb3_0 p3 c3_0 {8f*cspread}
Nsw3_0 c3_0 band0 vss vss nmos_rvt nfin=14 $ binary like the capacitor
Cw_c3_0 c3_0 vss {cwire}
Cb3_1 p3 c3_1 {16f*cspread}
Nsw3_1 c3_1 band1 vss vss nmos_rvt nfin=27 $ binary like the capacitor
Cw_c3_1 c3_1 vss {cwire}
Cb3_2 p3 c3_2 {32f*cspread}
Nsw3_2 c3_2 band2 vss vss nmos_rvt nfin=54 $ binary like the capacitor
Cw_c3_2 c3_2 vss {cwire}
Cb3_3 p3 c3_3 {64f*cspread}
Nsw3_3 c3_3 band3 vss vss nmos_rvt nfin=108 $ binary like the capacitor
Cw_c3_3 c3_3 vss {cwire}
Cb4_0 p4 c4_0 {8f*cspread}
Nsw4_0 c4_0 band0 vss vss nmos_rvt nfin=14 $ binary like the capacitor
Cw_c4_0 c4_0 vss {cwire}
Cb4_1 p4 c4_1 {16f*cspread}
Nsw4_1 c4_1 band1 vss vss nmos_rvt nfin=27 $ binary like the capacitor
Cw_c4_1 c4_1 vss {cwire}
Cb4_2 p4 c4_2 {32f*cspread}
Nsw4_2 c4_2 band2 vss vss nmos_rvt nfin=54 $ binary like the capacitor
Cw_c4_2 c4_2 vss {cwire}
Cb4_3 p4 c4_3 {64f*cspread}
Nsw4_3 c4_3 band3 vss vss nmos_rvt nfin=108 $ binary like the capacitor
Cw_c4_3 c4_3 vss {cwire}
Cb5_0 p5 c5_0 {8f*cspread}
Nsw5_0 c5_0 band0 vss vss nmos_rvt nfin=14 $ binary like the capacitor
Cw_c5_0 c5_0 vss {cwire}
Cb5_1 p5 c5_1 {16f*cspread}
Nsw5_1 c5_1 band1 vss vss nmos_rvt nfin=27 $ binary like the capacitor
Cw_c5_1 c5_1 vss {cwire}
Cb5_2 p5 c5_2 {32f*cspread}
Nsw5_2 c5_2 band2 vss vss nmos_rvt nfin=54 $ binary like the capacitor
Cw_c5_2 c5_2 vss {cwire}
Cb5_3 p5 c5_3 {64f*cspread}
Nsw5_3 c5_3 band3 vss vss nmos_rvt nfin=108 $ binary like the capacitor
Cw_c5_3 c5_3 vss {cwire}
Cb6_0 p6 c6_0 {8f*cspread}
Nsw6_0 c6_0 band0 vss vss nmos_rvt nfin=14 $ binary like the capacitor
Cw_c6_0 c6_0 vss {cwire}
Cb6_1 p6 c6_1 {16f*cspread}
Nsw6_1 c6_1 band1 vss vss nmos_rvt nfin=27 $ binary like the capacitor
Cw_c6_1 c6_1 vss {cwire}
Cb6_2 p6 c6_2 {32f*cspread}
Nsw6_2 c6_2 band2 vss vss nmos_rvt nfin=54 $ binary like the capacitor
Cw_c6_2 c6_2 vss {cwire}
Cb6_3 p6 c6_3 {64f*cspread}
Nsw6_3 c6_3 band3 vss vss nmos_rvt nfin=108 $ binary like the capacitor
Cw_c6_3 c6_3 vss {cwire}
Cb7_0 p7 c7_0 {8f*cspread}
Nsw7_0 c7_0 band0 vss vss nmos_rvt nfin=14 $ binary like the capacitor
Cw_c7_0 c7_0 vss {cwire}
Cb7_1 p7 c7_1 {16f*cspread}
Nsw7_1 c7_1 band1 vss vss nmos_rvt nfin=27 $ binary like the capacitor
Cw_c7_1 c7_1 vss {cwire}
Cb7_2 p7 c7_2 {32f*cspread}
Nsw7_2 c7_2 band2 vss vss nmos_rvt nfin=54 $ binary like the capacitor
Cw_c7_2 c7_2 vss {cwire}
Cb7_3 p7 c7_3 {64f*cspread}
Nsw7_3 c7_3 band3 vss vss nmos_rvt nfin=108 $ binary like the capacitor
Cw_c7_3 c7_3 vss {cwire}

* restart from a latched ring
* The eight main drivers also form one loop of eight inverters, which can rest with the even
* nodes high and the odd nodes low, or the reverse, where the losing keepers hold nothing.
* In running, some even and some odd node is always low, and holds even or odd high. In the
* latched state one of them is discharged by its footer, and trip then bypasses the starving
* devices of the keepers of p0 and p4. Those keepers win and pull the ring into its stop
* state, dl recovers and the ring starts as it does from a disable.
Nd0 even p0 vdd vdd pmos_lvt nfin=1 $ one gate on every node, any low node holds even high
Nd2 even p2 vdd vdd pmos_lvt nfin=1 $ one gate on every node, any low node holds even high
Nd4 even p4 vdd vdd pmos_lvt nfin=1 $ one gate on every node, any low node holds even high
Nd6 even p6 vdd vdd pmos_lvt nfin=1 $ one gate on every node, any low node holds even high
Nd1 odd p1 vdd vdd pmos_lvt nfin=1 $ one gate on every node, any low node holds odd high
Nd3 odd p3 vdd vdd pmos_lvt nfin=1 $ one gate on every node, any low node holds odd high
Nd5 odd p5 vdd vdd pmos_lvt nfin=1 $ one gate on every node, any low node holds odd high
Nd7 odd p7 vdd vdd pmos_lvt nfin=1 $ one gate on every node, any low node holds odd high
Nde even vn vss vss nmos_lvt nfin=1 $ about 3 uA, discharges even some 100 ps into a latch
Ndo odd vn vss vss nmos_lvt nfin=1 $ about 3 uA, discharges odd some 100 ps into a latch
Nxp1 latch even vdd vdd pmos_lvt nfin=1 $ minimum NAND
Nxp2 latch odd vdd vdd pmos_lvt nfin=1 $ minimum NAND
Nxn1 latch even xn vss nmos_lvt nfin=1 $ minimum NAND
Nxn2 xn odd vss vss nmos_lvt nfin=1 $ minimum NAND
Ndd dl latch vss vss nmos_lvt nfin=2 $ several times the pull-up, so dl falls within about 30 ps
Ndu dl vp vdd vdd pmos_lvt nfin=4 $ pull-up at about 13 uA, holds trip some 150 ps after the latch clears
Ndoff dl en vdd vdd pmos_lvt nfin=1 $ holds dl high when disabled
Cd dl vss {4f*cspread} $ sets the hold time with the pull-up
Nti trip dl vss vss nmos_lvt nfin=1 $ minimum inverter
Ntp trip dl vdd vdd pmos_lvt nfin=1 $ minimum inverter
Nbi tripb trip vss vss nmos_lvt nfin=2 $ drives the keeper bypass gates
Nbp tripb trip vdd vdd pmos_lvt nfin=2 $ drives the keeper bypass gates
Cw_even even vss {cwire}
Cw_odd odd vss {cwire}
Cw_latch latch vss {cwire}
Cw_xn xn vss {cwire}
Cw_dl dl vss {cwire}
Cw_trip trip vss {cwire}
Cw_tripb tripb vss {cwire}

* keeper bypass
* Only the keepers of p0 and p4 are bypassed. The same devices sit on every other keeper
* with their gates off, so every stage carries the same load. The odd-high latch needs the
* header bypass to beat p4's main footer at the top of vctrl, the hardest case.
Nrn0 fk0 trip vss vss nmos_slvt nfin=96 $ bypasses the keeper footer, so the keeper outruns the main pair
Nrp0 hk0 vdd vdd vdd pmos_slvt nfin=96 $ load balance, always off
Nrn1 fk1 vss vss vss nmos_slvt nfin=96 $ load balance, always off
Nrp1 hk1 vdd vdd vdd pmos_slvt nfin=96 $ load balance, always off
Nrn2 fk2 vss vss vss nmos_slvt nfin=96 $ load balance, always off
Nrp2 hk2 vdd vdd vdd pmos_slvt nfin=96 $ load balance, always off
Nrn3 fk3 vss vss vss nmos_slvt nfin=96 $ load balance, always off
Nrp3 hk3 vdd vdd vdd pmos_slvt nfin=96 $ load balance, always off
Nrn4 fk4 vss vss vss nmos_slvt nfin=96 $ load balance, always off
Nrp4 hk4 tripb vdd vdd pmos_slvt nfin=96 $ bypasses the keeper header; 48 lvt fins lost to the main footer at 0.665 V
Nrn5 fk5 vss vss vss nmos_slvt nfin=96 $ load balance, always off
Nrp5 hk5 vdd vdd vdd pmos_slvt nfin=96 $ load balance, always off
Nrn6 fk6 vss vss vss nmos_slvt nfin=96 $ load balance, always off
Nrp6 hk6 vdd vdd vdd pmos_slvt nfin=96 $ load balance, always off
Nrn7 fk7 vss vss vss nmos_slvt nfin=96 $ load balance, always off
Nrp7 hk7 vdd vdd vdd pmos_slvt nfin=96 $ load balance, always off

* stop state
* Disabled, p0..p3 are held low and p4..p7 high. The same devices sit on the other nodes
* with their gates off, so every node carries the same load.
Nholdn0 p0 enb vss vss nmos_lvt nfin=1 $ holds low when disabled
Nholdp0 p0 vdd vdd vdd pmos_lvt nfin=1 $ load balance, always off
Nholdn1 p1 enb vss vss nmos_lvt nfin=1 $ holds low when disabled
Nholdp1 p1 vdd vdd vdd pmos_lvt nfin=1 $ load balance, always off
Nholdn2 p2 enb vss vss nmos_lvt nfin=1 $ holds low when disabled
Nholdp2 p2 vdd vdd vdd pmos_lvt nfin=1 $ load balance, always off
Nholdn3 p3 enb vss vss nmos_lvt nfin=1 $ holds low when disabled
Nholdp3 p3 vdd vdd vdd pmos_lvt nfin=1 $ load balance, always off
Nholdn4 p4 vss vss vss nmos_lvt nfin=1 $ load balance, always off
Nholdp4 p4 en vdd vdd pmos_lvt nfin=1 $ holds high when disabled
Nholdn5 p5 vss vss vss nmos_lvt nfin=1 $ load balance, always off
Nholdp5 p5 en vdd vdd pmos_lvt nfin=1 $ holds high when disabled
Nholdn6 p6 vss vss vss nmos_lvt nfin=1 $ load balance, always off
Nholdp6 p6 en vdd vdd pmos_lvt nfin=1 $ holds high when disabled
Nholdn7 p7 vss vss vss nmos_lvt nfin=1 $ load balance, always off
Nholdp7 p7 en vdd vdd pmos_lvt nfin=1 $ holds high when disabled
.ends vco
