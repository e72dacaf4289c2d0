* charge pump

* pump input diode
* The bias sources Icp into this stack, and the benches that run the bias without the pump
* load its output with it. Eight lvt devices of 288 fins set the current, and four regular-Vt
* devices of 512 fins above them run at a lower inversion level and act as their cascode.
.subckt cp_diode d vss
Ndi1 d d di1 vss nmos_rvt nfin=512 $ diode, regular-Vt top, low inversion for the sink's headroom
Ndi2 di1 d di2 vss nmos_rvt nfin=512 $ diode top
Ndi3 di2 d di3 vss nmos_rvt nfin=512 $ diode top
Ndi4 di3 d di4 vss nmos_rvt nfin=512 $ diode top
Ndi5 di4 d di5 vss nmos_lvt nfin=288 $ diode bottom, 2304 fins set the current
Ndi6 di5 d di6 vss nmos_lvt nfin=288 $ diode bottom
Ndi7 di6 d di7 vss nmos_lvt nfin=288 $ diode bottom
Ndi8 di7 d di8 vss nmos_lvt nfin=288 $ diode bottom
Ndi9 di8 d di9 vss nmos_lvt nfin=288 $ diode bottom
Ndi10 di9 d di10 vss nmos_lvt nfin=288 $ diode bottom
Ndi11 di10 d di11 vss nmos_lvt nfin=288 $ diode bottom
Ndi12 di11 d vss vss nmos_lvt nfin=288 $ diode bottom
Cw_di1 di1 vss {cwire}
Cw_di2 di2 vss {cwire}
Cw_di3 di3 vss {cwire}
Cw_di4 di4 vss {cwire}
Cw_di5 di5 vss {cwire}
Cw_di6 di6 vss {cwire}
Cw_di7 di7 vss {cwire}
Cw_di8 di8 vss {cwire}
Cw_di9 di9 vss {cwire}
Cw_di10 di10 vss {cwire}
Cw_di11 di11 vss {cwire}
.ends cp_diode

.subckt cp up upb dn dnb en tsign
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15
+ trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30
+ ibias vctrl vdd vss

* sink bias
* The bias sources Icp into the input diode and the main sink copies it. Both are the same
* composite stack. The sink keeps 96% of its current at 0.155 V at ss, where an all-lvt
* eight-high 128-fin stack kept 92%. The gate voltage stays within 9 mV of that stack's at
* tt, ss and ff, because the unit references and tails below are lvt devices sized against it.
Xdi ibias vss cp_diode $ input diode, the main sink's twin
Ntl1 vbt ibias tl1 vss nmos_lvt nfin=2 $ 3.5 uA for the PMOS tail line from ibias
Ntl2 tl1 ibias tl2 vss nmos_lvt nfin=2 $ tail stack
Ntl3 tl2 ibias tl3 vss nmos_lvt nfin=2 $ tail stack
Ntl4 tl3 ibias vss vss nmos_lvt nfin=2 $ tail stack
Nptio vbt vbt vdd vdd pmos_lvt nfin=4 $ PMOS tail diode

* unit bias
* The units run in weak inversion, so their gates come from their own diodes of the same
* stack at the same current a fin, one reference a sign. The sign not selected has its
* reference cut and its gate line at the rail, which switches its units off.
Nusw vbpu tsign us0 vss nmos_lvt nfin=4 $ up reference on with tsign high
Nur1 us0 ibias ur1 vss nmos_lvt nfin=8 $ 14 uA, 1/8 of the diode's width over length
Nur2 ur1 ibias ur2 vss nmos_lvt nfin=8 $ reference stack
Nur3 ur2 ibias ur3 vss nmos_lvt nfin=8 $ reference stack
Nur4 ur3 ibias vss vss nmos_lvt nfin=8 $ reference stack
Nupu vbpu tsign vdd vdd pmos_lvt nfin=2 $ up units off with tsign low
Npu1 vbpu vbpu pu1 vdd pmos_lvt nfin=424 $ up unit diode, fins set for 1% of Icp at mid-range
Npu2 pu1 vbpu pu2 vdd pmos_lvt nfin=424 $ up unit diode stack
Npu3 pu2 vbpu pu3 vdd pmos_lvt nfin=424 $ up unit diode stack
Npu4 pu3 vbpu vdd vdd pmos_lvt nfin=424 $ up unit diode stack
Nrd1 vbpd ibias rd1 vss nmos_lvt nfin=8 $ down reference, as the up one
Nrd2 rd1 ibias rd2 vss nmos_lvt nfin=8 $ reference stack
Nrd3 rd2 ibias rd3 vss nmos_lvt nfin=8 $ reference stack
Nrd4 rd3 ibias vss vss nmos_lvt nfin=8 $ reference stack
Npd1 vbpd vbpd pd1 vdd pmos_lvt nfin=424 $ PMOS diode of the down reference
Npd2 pd1 vbpd pd2 vdd pmos_lvt nfin=424 $ diode stack
Npd3 pd2 vbpd pd3 vdd pmos_lvt nfin=424 $ diode stack
Npd4 pd3 vbpd vdd vdd pmos_lvt nfin=424 $ diode stack
Npcsw pc0 tsign vdd vdd pmos_lvt nfin=32 $ down reference on with tsign low
Npc1 vbnu vbpd pc1 vdd pmos_lvt nfin=424 $ copy of the PMOS diode into the down diode
Npc2 pc1 vbpd pc2 vdd pmos_lvt nfin=424 $ copy stack
Npc3 pc2 vbpd pc3 vdd pmos_lvt nfin=424 $ copy stack
Npc4 pc3 vbpd pc0 vdd pmos_lvt nfin=424 $ copy stack
Nndn vbnu tsign vss vss nmos_lvt nfin=2 $ down units off with tsign high
Nnu1 vbnu vbnu nu1 vss nmos_lvt nfin=408 $ down unit diode, fins set for 1% of Icp at mid-range
Nnu2 nu1 vbnu nu2 vss nmos_lvt nfin=408 $ down unit diode stack
Nnu3 nu2 vbnu nu3 vss nmos_lvt nfin=408 $ down unit diode stack
Nnu4 nu3 vbnu vss vss nmos_lvt nfin=408 $ down unit diode stack

* turn off with en low
Ninvn enb en vss vss nmos_lvt nfin=1 $ static logic, minimum
Ninvp enb en vdd vdd pmos_lvt nfin=1 $ static logic, minimum
Noffn ibias enb vss vss nmos_lvt nfin=8 $ takes the bias current when the bias stays on
Noffp vbp en vdd vdd pmos_lvt nfin=4 $ pulls the source gates off against the servo output
Noffu vbpu en vdd vdd pmos_lvt nfin=1 $ up units off
Noffd vbnu enb vss vss nmos_lvt nfin=1 $ down units off
Nofft tg enb vss vss nmos_lvt nfin=1 $ trim servo output to a known level

* main sink and source
Npsrc pu vbp vdd vdd pmos_lvt nfin=100 $ 112 uA at about 1 uA a fin, the servo sets its gate
Npon pu upb vctrl vdd pmos_lvt nfin=16 $ about 20 mV drop at 112 uA, keeps the source saturated at vdd - 0.15 V
Npoff pu up dummy vdd pmos_lvt nfin=16 $ twin of the output switch
Nsk1 nd ibias sk1 vss nmos_rvt nfin=512 $ main sink, copy of the diode stack
Nsk2 sk1 ibias sk2 vss nmos_rvt nfin=512 $ sink top
Nsk3 sk2 ibias sk3 vss nmos_rvt nfin=512 $ sink top
Nsk4 sk3 ibias sk4 vss nmos_rvt nfin=512 $ sink top
Nsk5 sk4 ibias sk5 vss nmos_lvt nfin=288 $ sink bottom
Nsk6 sk5 ibias sk6 vss nmos_lvt nfin=288 $ sink bottom
Nsk7 sk6 ibias sk7 vss nmos_lvt nfin=288 $ sink bottom
Nsk8 sk7 ibias sk8 vss nmos_lvt nfin=288 $ sink bottom
Nsk9 sk8 ibias sk9 vss nmos_lvt nfin=288 $ sink bottom
Nsk10 sk9 ibias sk10 vss nmos_lvt nfin=288 $ sink bottom
Nsk11 sk10 ibias sk11 vss nmos_lvt nfin=288 $ sink bottom
Nsk12 sk11 ibias vss vss nmos_lvt nfin=288 $ sink bottom, 97% of its current left at 0.14 V at tt
Nnon vctrl dn nd vss nmos_lvt nfin=16 $ about 15 mV drop at 112 uA, for the stack's headroom at 0.15 V
Nnoff dummy dnb nd vss nmos_lvt nfin=16 $ twin of the output switch

* dummy branch follower
* Keep its gain low (3.5 uA tails): the servo, not this follower, sets the dummy voltage, and a
* strong follower would hide the up/down difference that the servo has to see.
Nfna fna vctrl fnt vss nmos_slvt nfin=8 $ super-low Vt, upper part of the input range
Nfnb dummy dummy fnt vss nmos_slvt nfin=8 $ pair twin
Nfnl fna fna vdd vdd pmos_lvt nfin=2 $ mirror load
Nfnm dummy fna vdd vdd pmos_lvt nfin=2 $ mirror load
Nft1 fnt ibias ft1 vss nmos_lvt nfin=2 $ 3.5 uA tail
Nft2 ft1 ibias ft2 vss nmos_lvt nfin=2 $ tail stack
Nft3 ft2 ibias ft3 vss nmos_lvt nfin=2 $ tail stack
Nft4 ft3 ibias vss vss nmos_lvt nfin=2 $ tail stack
Nfpa fpa vctrl fpt vdd pmos_slvt nfin=8 $ super-low Vt, lower part of the input range
Nfpb dummy dummy fpt vdd pmos_slvt nfin=8 $ pair twin
Nfpl fpa fpa vss vss nmos_lvt nfin=2 $ mirror load
Nfpm dummy fpa vss vss nmos_lvt nfin=2 $ mirror load
Nfpt fpt vbt vdd vdd pmos_lvt nfin=4 $ 3.5 uA tail
Cdummy dummy vss {100f*cspread} $ 30 mV for 30 ps of one-sided 100 uA

* up/down servo
* The dummy branch carries both main currents while the pump is idle, so it is the replica of the
* output at the actual vctrl. The servo moves the source gate until the dummy sits on vctrl, which
* leaves the up current equal to the down current there. Its outputs are mirror copies, because
* vbp must swing above the PMOS pair's tail when vctrl is low and below the NMOS pair's when high.
Nsna sna dummy snt vss nmos_slvt nfin=16 $ wide pair for low offset
Nsnb snb vctrl snt vss nmos_slvt nfin=16 $ pair twin
Nst1 snt ibias st1 vss nmos_lvt nfin=1 $ 1.8 uA tail
Nst2 st1 ibias st2 vss nmos_lvt nfin=1 $ tail stack
Nst3 st2 ibias st3 vss nmos_lvt nfin=1 $ tail stack
Nst4 st3 ibias vss vss nmos_lvt nfin=1 $ tail stack
Nsla sna sna vdd vdd pmos_lvt nfin=2 $ diode load
Nslb snb snb vdd vdd pmos_lvt nfin=2 $ diode load
Nsoa vbp sna vdd vdd pmos_lvt nfin=2 $ output copy
Nsob snm snb vdd vdd pmos_lvt nfin=2 $ copy into the snm mirror
Nsmd snm snm vss vss nmos_lvt nfin=2 $ diode
Nsmo vbp snm vss vss nmos_lvt nfin=2 $ output copy
Nspa spa dummy spt vdd pmos_slvt nfin=16 $ wide pair for low offset
Nspb spb vctrl spt vdd pmos_slvt nfin=16 $ pair twin
Nspt spt vbt vdd vdd pmos_lvt nfin=2 $ 1.8 uA tail
Nsqa spa spa vss vss nmos_lvt nfin=2 $ diode load
Nsqb spb spb vss vss nmos_lvt nfin=2 $ diode load
Nsra vbp spa vss vss nmos_lvt nfin=2 $ output copy
Nsrb spm spb vss vss nmos_lvt nfin=2 $ copy into the spm mirror
Nspd spm spm vdd vdd pmos_lvt nfin=2 $ diode
Nspo vbp spm vdd vdd pmos_lvt nfin=2 $ output copy
Cservo vbp vdd {1p*cspread} $ dominant pole, servo crossover near 40 MHz

* trim steering
* Both signs' switch pairs toggle on every pulse, whatever tsign is. The sign not selected has
* its unit references cut, so its pair carries no current, and the charge that the switches
* put on vctrl is the same for either sign. Each gate keeps its second input, tied to the rail,
* so that the pulse edges reach the switches with the delay that sets the unit.
Nugn1 ug up ugx vss nmos_lvt nfin=2 $ nand of up and a tied-high input
Nugn2 ugx vdd vss vss nmos_lvt nfin=2 $ nand, input tied high
Nugp1 ug up vdd vdd pmos_lvt nfin=2 $ nand
Nugp2 ug vdd vdd vdd pmos_lvt nfin=2 $ nand, off, for the same load on ug
Nuhp1 uhx upb vdd vdd pmos_lvt nfin=2 $ nor of upb and a tied-low input
Nuhp2 uh vss uhx vdd pmos_lvt nfin=2 $ nor, input tied low
Nuhn1 uh upb vss vss nmos_lvt nfin=1 $ nor
Nuhn2 uh vss vss vss nmos_lvt nfin=1 $ nor, off, for the same load on uh
Ndgp1 dgx dnb vdd vdd pmos_lvt nfin=2 $ nor of dnb and a tied-low input
Ndgp2 dg vss dgx vdd pmos_lvt nfin=2 $ nor, input tied low
Ndgn1 dg dnb vss vss nmos_lvt nfin=1 $ nor
Ndgn2 dg vss vss vss nmos_lvt nfin=1 $ nor, off, for the same load on dg
Ndhn1 dh dn dhx vss nmos_lvt nfin=2 $ nand of dn and a tied-high input
Ndhn2 dhx vdd vss vss nmos_lvt nfin=2 $ nand, input tied high
Ndhp1 dh dn vdd vdd pmos_lvt nfin=2 $ nand
Ndhp2 dh vdd vdd vdd pmos_lvt nfin=2 $ nand, off, for the same load on dh
Ntpon tpc ug vctrl vdd pmos_slvt nfin=16 $ super-low Vt, its gate drive is only vctrl at the bottom of the range
Ntpoff tpc uh tdummy vdd pmos_slvt nfin=16 $ twin
Ntnon vctrl dg tnc vss nmos_slvt nfin=16 $ super-low Vt, its gate drive is only vdd - vctrl at the top
Ntnoff tdummy dh tnc vss nmos_slvt nfin=16 $ twin

* trim dummy follower
* Holds tdummy on vctrl through the switching, as the dummy follower does. It can give
* only its tails' current, so the servo below carries the idle trim current.
Ngna gna vctrl gnt vss nmos_slvt nfin=8 $ super-low Vt pair, as the dummy follower
Ngnb tdummy tdummy gnt vss nmos_slvt nfin=8 $ pair twin
Ngnl gna gna vdd vdd pmos_lvt nfin=2 $ mirror load
Ngnm tdummy gna vdd vdd pmos_lvt nfin=2 $ mirror load
Ngt1 gnt ibias gt1 vss nmos_lvt nfin=2 $ 3.5 uA tail
Ngt2 gt1 ibias gt2 vss nmos_lvt nfin=2 $ tail stack
Ngt3 gt2 ibias gt3 vss nmos_lvt nfin=2 $ tail stack
Ngt4 gt3 ibias vss vss nmos_lvt nfin=2 $ tail stack
Ngpa gpa vctrl gpt vdd pmos_slvt nfin=8 $ super-low Vt pair
Ngpb tdummy tdummy gpt vdd pmos_slvt nfin=8 $ pair twin
Ngpl gpa gpa vss vss nmos_lvt nfin=2 $ mirror load
Ngpm tdummy gpa vss vss nmos_lvt nfin=2 $ mirror load
Ngpt gpt vbt vdd vdd pmos_lvt nfin=4 $ 3.5 uA tail
Ctdummy tdummy vss {400f*cspread} $ 15 mV when 31 units leave for a reset pulse

* trim dummy servo
* The selected units' whole current enters or leaves tdummy while the pump idles. A standing
* source larger than all 31 units feeds tdummy whatever the sign, and the servo drives one
* bulk sink until tdummy sits on vctrl. The sink carries the standing current at code 0 on
* either sign, so tdummy does not step when the sign changes. The sink must carry more than
* the follower's output (3.5 uA on a seeded part at tt) at every code, or the follower holds
* tdummy on its own offset. The input stage is the up/down servo's, with wider devices. The
* mirrors are four-high stacks for a gain near 100, because the sink's gate moves about 0.1 V
* between code 31 up and code 31 down.
Nqna qna tdummy qnt vss nmos_slvt nfin=32 $ wide pair for low offset
Nqnb qnb vctrl qnt vss nmos_slvt nfin=32 $ pair twin
Nqt1 qnt ibias qt1 vss nmos_lvt nfin=1 $ 1.8 uA tail
Nqt2 qt1 ibias qt2 vss nmos_lvt nfin=1 $ tail stack
Nqt3 qt2 ibias qt3 vss nmos_lvt nfin=1 $ tail stack
Nqt4 qt3 ibias vss vss nmos_lvt nfin=1 $ tail stack
Nqla qna qna qla1 vdd pmos_lvt nfin=16 $ diode load, 16 fins for a small offset, 4-high with its copies for gain
Nqla2 qla1 qna qla2 vdd pmos_lvt nfin=16 $ stack
Nqla3 qla2 qna qla3 vdd pmos_lvt nfin=16 $ stack
Nqla4 qla3 qna vdd vdd pmos_lvt nfin=16 $ stack
Nqlb qnb qnb qlb1 vdd pmos_lvt nfin=16 $ diode load, as its twin
Nqlb2 qlb1 qnb qlb2 vdd pmos_lvt nfin=16 $ stack
Nqlb3 qlb2 qnb qlb3 vdd pmos_lvt nfin=16 $ stack
Nqlb4 qlb3 qnb vdd vdd pmos_lvt nfin=16 $ stack
Nqoa tg qna qoa1 vdd pmos_lvt nfin=16 $ output copy
Nqoa2 qoa1 qna qoa2 vdd pmos_lvt nfin=16 $ stack
Nqoa3 qoa2 qna qoa3 vdd pmos_lvt nfin=16 $ stack
Nqoa4 qoa3 qna vdd vdd pmos_lvt nfin=16 $ stack
Nqob qnm qnb qob1 vdd pmos_lvt nfin=16 $ copy into the qnm mirror
Nqob2 qob1 qnb qob2 vdd pmos_lvt nfin=16 $ stack
Nqob3 qob2 qnb qob3 vdd pmos_lvt nfin=16 $ stack
Nqob4 qob3 qnb vdd vdd pmos_lvt nfin=16 $ stack
Nqmd qnm qnm qmd1 vss nmos_lvt nfin=16 $ diode
Nqmd2 qmd1 qnm qmd2 vss nmos_lvt nfin=16 $ stack
Nqmd3 qmd2 qnm qmd3 vss nmos_lvt nfin=16 $ stack
Nqmd4 qmd3 qnm vss vss nmos_lvt nfin=16 $ stack
Nqmo tg qnm qmo1 vss nmos_lvt nfin=16 $ output copy
Nqmo2 qmo1 qnm qmo2 vss nmos_lvt nfin=16 $ stack
Nqmo3 qmo2 qnm qmo3 vss nmos_lvt nfin=16 $ stack
Nqmo4 qmo3 qnm vss vss nmos_lvt nfin=16 $ stack
Nqpa qpa tdummy qpt vdd pmos_slvt nfin=32 $ wide pair for low offset
Nqpb qpb vctrl qpt vdd pmos_slvt nfin=32 $ pair twin
Nqpt qpt vbt vdd vdd pmos_lvt nfin=2 $ 1.8 uA tail
Nqqa qpa qpa qqa1 vss nmos_lvt nfin=16 $ diode load, 16 fins for a small offset, 4-high with its copies for gain
Nqqa2 qqa1 qpa qqa2 vss nmos_lvt nfin=16 $ stack
Nqqa3 qqa2 qpa qqa3 vss nmos_lvt nfin=16 $ stack
Nqqa4 qqa3 qpa vss vss nmos_lvt nfin=16 $ stack
Nqqb qpb qpb qqb1 vss nmos_lvt nfin=16 $ diode load, as its twin
Nqqb2 qqb1 qpb qqb2 vss nmos_lvt nfin=16 $ stack
Nqqb3 qqb2 qpb qqb3 vss nmos_lvt nfin=16 $ stack
Nqqb4 qqb3 qpb vss vss nmos_lvt nfin=16 $ stack
Nqra tg qpa qra1 vss nmos_lvt nfin=16 $ output copy
Nqra2 qra1 qpa qra2 vss nmos_lvt nfin=16 $ stack
Nqra3 qra2 qpa qra3 vss nmos_lvt nfin=16 $ stack
Nqra4 qra3 qpa vss vss nmos_lvt nfin=16 $ stack
Nqrb qpm qpb qrb1 vss nmos_lvt nfin=16 $ copy into the qpm mirror
Nqrb2 qrb1 qpb qrb2 vss nmos_lvt nfin=16 $ stack
Nqrb3 qrb2 qpb qrb3 vss nmos_lvt nfin=16 $ stack
Nqrb4 qrb3 qpb vss vss nmos_lvt nfin=16 $ stack
Nqpd qpm qpm qpd1 vdd pmos_lvt nfin=16 $ diode
Nqpd2 qpd1 qpm qpd2 vdd pmos_lvt nfin=16 $ stack
Nqpd3 qpd2 qpm qpd3 vdd pmos_lvt nfin=16 $ stack
Nqpd4 qpd3 qpm vdd vdd pmos_lvt nfin=16 $ stack
Nqpo tg qpm qpo1 vdd pmos_lvt nfin=16 $ output copy
Nqpo2 qpo1 qpm qpo2 vdd pmos_lvt nfin=16 $ stack
Nqpo3 qpo2 qpm qpo3 vdd pmos_lvt nfin=16 $ stack
Nqpo4 qpo3 qpm vdd vdd pmos_lvt nfin=16 $ stack
Ctg tg vss {2p*cspread} $ dominant pole, below the follower's pole at tdummy
Nbks tdummy tg vss vss nmos_lvt nfin=12 $ bulk sink, 19 to 150 uA over the corners, sized to hold tg near mid-rail, where the servo's offset is least
Nbhse bhe enb vdd vdd pmos_lvt nfin=32 $ standing source on only while enabled, because vbt drifts up to leakage level when off, no wider for its leakage then
Nbhs tdummy vbt bhe vdd pmos_lvt nfin=96 $ 64 uA at tt mid-range, 45 uA at ss at vdd - 0.20 V, where 31 down units take 26 uA

* wake catch of the trim servo
* In standby tg is parked at vss. On wake the standing source comes up at once, and the
* servo's tails alone take over 330 ns at ss and -40 C to raise Ctg. This pair passes part
* of the source's surplus into Ctg while tdummy sits more than a threshold above vctrl, and
* is off once tdummy follows vctrl.
Ntgk1 tgk vctrl tdummy vdd pmos_lvt nfin=8 $ about 8 uA into Ctg on wake at ss and -40 C, no wider because its leakage into tg moves tdummy by up to 0.8 mV at 125 C
Ntgk2 tgk tgk tg vss nmos_rvt nfin=8 $ diode, regular Vt so that little leaks from tg into tdummy when vctrl is low
Cw_bhe bhe vss {cwire}
Cw_tgk tgk vss {cwire}
Cw_qla1 qla1 vss {cwire}
Cw_qla2 qla2 vss {cwire}
Cw_qla3 qla3 vss {cwire}
Cw_qlb1 qlb1 vss {cwire}
Cw_qlb2 qlb2 vss {cwire}
Cw_qlb3 qlb3 vss {cwire}
Cw_qoa1 qoa1 vss {cwire}
Cw_qoa2 qoa2 vss {cwire}
Cw_qoa3 qoa3 vss {cwire}
Cw_qob1 qob1 vss {cwire}
Cw_qob2 qob2 vss {cwire}
Cw_qob3 qob3 vss {cwire}
Cw_qmd1 qmd1 vss {cwire}
Cw_qmd2 qmd2 vss {cwire}
Cw_qmd3 qmd3 vss {cwire}
Cw_qmo1 qmo1 vss {cwire}
Cw_qmo2 qmo2 vss {cwire}
Cw_qmo3 qmo3 vss {cwire}
Cw_qqa1 qqa1 vss {cwire}
Cw_qqa2 qqa2 vss {cwire}
Cw_qqa3 qqa3 vss {cwire}
Cw_qqb1 qqb1 vss {cwire}
Cw_qqb2 qqb2 vss {cwire}
Cw_qqb3 qqb3 vss {cwire}
Cw_qra1 qra1 vss {cwire}
Cw_qra2 qra2 vss {cwire}
Cw_qra3 qra3 vss {cwire}
Cw_qrb1 qrb1 vss {cwire}
Cw_qrb2 qrb2 vss {cwire}
Cw_qrb3 qrb3 vss {cwire}
Cw_qpd1 qpd1 vss {cwire}
Cw_qpd2 qpd2 vss {cwire}
Cw_qpd3 qpd3 vss {cwire}
Cw_qpo1 qpo1 vss {cwire}
Cw_qpo2 qpo2 vss {cwire}
Cw_qpo3 qpo3 vss {cwire}

* trim units
* Each unit is a four-high stack of 32-fin devices at 1.1 uA, in weak inversion. Its size
* keeps the worst of 62 units within about a quarter of a unit of its branch's mean, against
* about half a unit for a one-fin source, and the stack keeps its drain voltage from moving it.
Nup0a tp0 vbpu tpm0 vdd pmos_lvt nfin=32 $ up unit, 1% of Icp
Nup0b tpm0 vbpu tpm0_1 vdd pmos_lvt nfin=32 $ up unit stack
Nup0c tpm0_1 vbpu tpm0_2 vdd pmos_lvt nfin=32 $ up unit stack
Nup0d tpm0_2 vbpu vdd vdd pmos_lvt nfin=32 $ up unit stack
Nue0 tp0 trim0 tpc vss nmos_slvt nfin=8 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Ndn0a tn0 vbnu tnm0 vss nmos_lvt nfin=32 $ down unit, 1% of Icp
Ndn0b tnm0 vbnu tnm0_1 vss nmos_lvt nfin=32 $ down unit stack
Ndn0c tnm0_1 vbnu tnm0_2 vss nmos_lvt nfin=32 $ down unit stack
Ndn0d tnm0_2 vbnu vss vss nmos_lvt nfin=32 $ down unit stack
Nde0 tnc trim0 tn0 vss nmos_lvt nfin=2 $ enable
Nup1a tp1 vbpu tpm1 vdd pmos_lvt nfin=32 $ up unit, 1% of Icp
Nup1b tpm1 vbpu tpm1_1 vdd pmos_lvt nfin=32 $ up unit stack
Nup1c tpm1_1 vbpu tpm1_2 vdd pmos_lvt nfin=32 $ up unit stack
Nup1d tpm1_2 vbpu vdd vdd pmos_lvt nfin=32 $ up unit stack
Nue1 tp1 trim1 tpc vss nmos_slvt nfin=8 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Ndn1a tn1 vbnu tnm1 vss nmos_lvt nfin=32 $ down unit, 1% of Icp
Ndn1b tnm1 vbnu tnm1_1 vss nmos_lvt nfin=32 $ down unit stack
Ndn1c tnm1_1 vbnu tnm1_2 vss nmos_lvt nfin=32 $ down unit stack
Ndn1d tnm1_2 vbnu vss vss nmos_lvt nfin=32 $ down unit stack
Nde1 tnc trim1 tn1 vss nmos_lvt nfin=2 $ enable
Nup2a tp2 vbpu tpm2 vdd pmos_lvt nfin=32 $ up unit, 1% of Icp
Nup2b tpm2 vbpu tpm2_1 vdd pmos_lvt nfin=32 $ up unit stack
Nup2c tpm2_1 vbpu tpm2_2 vdd pmos_lvt nfin=32 $ up unit stack
Nup2d tpm2_2 vbpu vdd vdd pmos_lvt nfin=32 $ up unit stack
Nue2 tp2 trim2 tpc vss nmos_slvt nfin=8 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Ndn2a tn2 vbnu tnm2 vss nmos_lvt nfin=32 $ down unit, 1% of Icp
Ndn2b tnm2 vbnu tnm2_1 vss nmos_lvt nfin=32 $ down unit stack
Ndn2c tnm2_1 vbnu tnm2_2 vss nmos_lvt nfin=32 $ down unit stack
Ndn2d tnm2_2 vbnu vss vss nmos_lvt nfin=32 $ down unit stack
Nde2 tnc trim2 tn2 vss nmos_lvt nfin=2 $ enable
Nup3a tp3 vbpu tpm3 vdd pmos_lvt nfin=32 $ up unit, 1% of Icp
Nup3b tpm3 vbpu tpm3_1 vdd pmos_lvt nfin=32 $ up unit stack
Nup3c tpm3_1 vbpu tpm3_2 vdd pmos_lvt nfin=32 $ up unit stack
Nup3d tpm3_2 vbpu vdd vdd pmos_lvt nfin=32 $ up unit stack
Nue3 tp3 trim3 tpc vss nmos_slvt nfin=8 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Ndn3a tn3 vbnu tnm3 vss nmos_lvt nfin=32 $ down unit, 1% of Icp
Ndn3b tnm3 vbnu tnm3_1 vss nmos_lvt nfin=32 $ down unit stack
Ndn3c tnm3_1 vbnu tnm3_2 vss nmos_lvt nfin=32 $ down unit stack
Ndn3d tnm3_2 vbnu vss vss nmos_lvt nfin=32 $ down unit stack
Nde3 tnc trim3 tn3 vss nmos_lvt nfin=2 $ enable
Nup4a tp4 vbpu tpm4 vdd pmos_lvt nfin=32 $ up unit, 1% of Icp
Nup4b tpm4 vbpu tpm4_1 vdd pmos_lvt nfin=32 $ up unit stack
Nup4c tpm4_1 vbpu tpm4_2 vdd pmos_lvt nfin=32 $ up unit stack
Nup4d tpm4_2 vbpu vdd vdd pmos_lvt nfin=32 $ up unit stack
Nue4 tp4 trim4 tpc vss nmos_slvt nfin=8 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Ndn4a tn4 vbnu tnm4 vss nmos_lvt nfin=32 $ down unit, 1% of Icp
Ndn4b tnm4 vbnu tnm4_1 vss nmos_lvt nfin=32 $ down unit stack
Ndn4c tnm4_1 vbnu tnm4_2 vss nmos_lvt nfin=32 $ down unit stack
Ndn4d tnm4_2 vbnu vss vss nmos_lvt nfin=32 $ down unit stack
Nde4 tnc trim4 tn4 vss nmos_lvt nfin=2 $ enable
Nup5a tp5 vbpu tpm5 vdd pmos_lvt nfin=32 $ up unit, 1% of Icp
Nup5b tpm5 vbpu tpm5_1 vdd pmos_lvt nfin=32 $ up unit stack
Nup5c tpm5_1 vbpu tpm5_2 vdd pmos_lvt nfin=32 $ up unit stack
Nup5d tpm5_2 vbpu vdd vdd pmos_lvt nfin=32 $ up unit stack
Nue5 tp5 trim5 tpc vss nmos_slvt nfin=8 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Ndn5a tn5 vbnu tnm5 vss nmos_lvt nfin=32 $ down unit, 1% of Icp
Ndn5b tnm5 vbnu tnm5_1 vss nmos_lvt nfin=32 $ down unit stack
Ndn5c tnm5_1 vbnu tnm5_2 vss nmos_lvt nfin=32 $ down unit stack
Ndn5d tnm5_2 vbnu vss vss nmos_lvt nfin=32 $ down unit stack
Nde5 tnc trim5 tn5 vss nmos_lvt nfin=2 $ enable
Nup6a tp6 vbpu tpm6 vdd pmos_lvt nfin=32 $ up unit, 1% of Icp
Nup6b tpm6 vbpu tpm6_1 vdd pmos_lvt nfin=32 $ up unit stack
Nup6c tpm6_1 vbpu tpm6_2 vdd pmos_lvt nfin=32 $ up unit stack
Nup6d tpm6_2 vbpu vdd vdd pmos_lvt nfin=32 $ up unit stack
Nue6 tp6 trim6 tpc vss nmos_slvt nfin=8 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Ndn6a tn6 vbnu tnm6 vss nmos_lvt nfin=32 $ down unit, 1% of Icp
Ndn6b tnm6 vbnu tnm6_1 vss nmos_lvt nfin=32 $ down unit stack
Ndn6c tnm6_1 vbnu tnm6_2 vss nmos_lvt nfin=32 $ down unit stack
Ndn6d tnm6_2 vbnu vss vss nmos_lvt nfin=32 $ down unit stack
Nde6 tnc trim6 tn6 vss nmos_lvt nfin=2 $ enable
Nup7a tp7 vbpu tpm7 vdd pmos_lvt nfin=32 $ up unit, 1% of Icp
Nup7b tpm7 vbpu tpm7_1 vdd pmos_lvt nfin=32 $ up unit stack
Nup7c tpm7_1 vbpu tpm7_2 vdd pmos_lvt nfin=32 $ up unit stack
Nup7d tpm7_2 vbpu vdd vdd pmos_lvt nfin=32 $ up unit stack
Nue7 tp7 trim7 tpc vss nmos_slvt nfin=8 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Ndn7a tn7 vbnu tnm7 vss nmos_lvt nfin=32 $ down unit, 1% of Icp
Ndn7b tnm7 vbnu tnm7_1 vss nmos_lvt nfin=32 $ down unit stack
Ndn7c tnm7_1 vbnu tnm7_2 vss nmos_lvt nfin=32 $ down unit stack
Ndn7d tnm7_2 vbnu vss vss nmos_lvt nfin=32 $ down unit stack
Nde7 tnc trim7 tn7 vss nmos_lvt nfin=2 $ enable
Nup8a tp8 vbpu tpm8 vdd pmos_lvt nfin=32 $ up unit, 1% of Icp
Nup8b tpm8 vbpu tpm8_1 vdd pmos_lvt nfin=32 $ up unit stack
Nup8c tpm8_1 vbpu tpm8_2 vdd pmos_lvt nfin=32 $ up unit stack
Nup8d tpm8_2 vbpu vdd vdd pmos_lvt nfin=32 $ up unit stack
Nue8 tp8 trim8 tpc vss nmos_slvt nfin=8 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Ndn8a tn8 vbnu tnm8 vss nmos_lvt nfin=32 $ down unit, 1% of Icp
Ndn8b tnm8 vbnu tnm8_1 vss nmos_lvt nfin=32 $ down unit stack
Ndn8c tnm8_1 vbnu tnm8_2 vss nmos_lvt nfin=32 $ down unit stack
Ndn8d tnm8_2 vbnu vss vss nmos_lvt nfin=32 $ down unit stack
Nde8 tnc trim8 tn8 vss nmos_lvt nfin=2 $ enable
Nup9a tp9 vbpu tpm9 vdd pmos_lvt nfin=32 $ up unit, 1% of Icp
Nup9b tpm9 vbpu tpm9_1 vdd pmos_lvt nfin=32 $ up unit stack
Nup9c tpm9_1 vbpu tpm9_2 vdd pmos_lvt nfin=32 $ up unit stack
Nup9d tpm9_2 vbpu vdd vdd pmos_lvt nfin=32 $ up unit stack
Nue9 tp9 trim9 tpc vss nmos_slvt nfin=8 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Ndn9a tn9 vbnu tnm9 vss nmos_lvt nfin=32 $ down unit, 1% of Icp
Ndn9b tnm9 vbnu tnm9_1 vss nmos_lvt nfin=32 $ down unit stack
Ndn9c tnm9_1 vbnu tnm9_2 vss nmos_lvt nfin=32 $ down unit stack
Ndn9d tnm9_2 vbnu vss vss nmos_lvt nfin=32 $ down unit stack
Nde9 tnc trim9 tn9 vss nmos_lvt nfin=2 $ enable
Nup10a tp10 vbpu tpm10 vdd pmos_lvt nfin=32 $ up unit, 1% of Icp
Nup10b tpm10 vbpu tpm10_1 vdd pmos_lvt nfin=32 $ up unit stack
Nup10c tpm10_1 vbpu tpm10_2 vdd pmos_lvt nfin=32 $ up unit stack
Nup10d tpm10_2 vbpu vdd vdd pmos_lvt nfin=32 $ up unit stack
Nue10 tp10 trim10 tpc vss nmos_slvt nfin=8 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Ndn10a tn10 vbnu tnm10 vss nmos_lvt nfin=32 $ down unit, 1% of Icp
Ndn10b tnm10 vbnu tnm10_1 vss nmos_lvt nfin=32 $ down unit stack
Ndn10c tnm10_1 vbnu tnm10_2 vss nmos_lvt nfin=32 $ down unit stack
Ndn10d tnm10_2 vbnu vss vss nmos_lvt nfin=32 $ down unit stack
Nde10 tnc trim10 tn10 vss nmos_lvt nfin=2 $ enable
Nup11a tp11 vbpu tpm11 vdd pmos_lvt nfin=32 $ up unit, 1% of Icp
Nup11b tpm11 vbpu tpm11_1 vdd pmos_lvt nfin=32 $ up unit stack
Nup11c tpm11_1 vbpu tpm11_2 vdd pmos_lvt nfin=32 $ up unit stack
Nup11d tpm11_2 vbpu vdd vdd pmos_lvt nfin=32 $ up unit stack
Nue11 tp11 trim11 tpc vss nmos_slvt nfin=8 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Ndn11a tn11 vbnu tnm11 vss nmos_lvt nfin=32 $ down unit, 1% of Icp
Ndn11b tnm11 vbnu tnm11_1 vss nmos_lvt nfin=32 $ down unit stack
Ndn11c tnm11_1 vbnu tnm11_2 vss nmos_lvt nfin=32 $ down unit stack
Ndn11d tnm11_2 vbnu vss vss nmos_lvt nfin=32 $ down unit stack
Nde11 tnc trim11 tn11 vss nmos_lvt nfin=2 $ enable
Nup12a tp12 vbpu tpm12 vdd pmos_lvt nfin=32 $ up unit, 1% of Icp
Nup12b tpm12 vbpu tpm12_1 vdd pmos_lvt nfin=32 $ up unit stack
Nup12c tpm12_1 vbpu tpm12_2 vdd pmos_lvt nfin=32 $ up unit stack
Nup12d tpm12_2 vbpu vdd vdd pmos_lvt nfin=32 $ up unit stack
Nue12 tp12 trim12 tpc vss nmos_slvt nfin=8 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Ndn12a tn12 vbnu tnm12 vss nmos_lvt nfin=32 $ down unit, 1% of Icp
Ndn12b tnm12 vbnu tnm12_1 vss nmos_lvt nfin=32 $ down unit stack
Ndn12c tnm12_1 vbnu tnm12_2 vss nmos_lvt nfin=32 $ down unit stack
Ndn12d tnm12_2 vbnu vss vss nmos_lvt nfin=32 $ down unit stack
Nde12 tnc trim12 tn12 vss nmos_lvt nfin=2 $ enable
Nup13a tp13 vbpu tpm13 vdd pmos_lvt nfin=32 $ up unit, 1% of Icp
Nup13b tpm13 vbpu tpm13_1 vdd pmos_lvt nfin=32 $ up unit stack
Nup13c tpm13_1 vbpu tpm13_2 vdd pmos_lvt nfin=32 $ up unit stack
Nup13d tpm13_2 vbpu vdd vdd pmos_lvt nfin=32 $ up unit stack
Nue13 tp13 trim13 tpc vss nmos_slvt nfin=8 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Ndn13a tn13 vbnu tnm13 vss nmos_lvt nfin=32 $ down unit, 1% of Icp
Ndn13b tnm13 vbnu tnm13_1 vss nmos_lvt nfin=32 $ down unit stack
Ndn13c tnm13_1 vbnu tnm13_2 vss nmos_lvt nfin=32 $ down unit stack
Ndn13d tnm13_2 vbnu vss vss nmos_lvt nfin=32 $ down unit stack
Nde13 tnc trim13 tn13 vss nmos_lvt nfin=2 $ enable
Nup14a tp14 vbpu tpm14 vdd pmos_lvt nfin=32 $ up unit, 1% of Icp
Nup14b tpm14 vbpu tpm14_1 vdd pmos_lvt nfin=32 $ up unit stack
Nup14c tpm14_1 vbpu tpm14_2 vdd pmos_lvt nfin=32 $ up unit stack
Nup14d tpm14_2 vbpu vdd vdd pmos_lvt nfin=32 $ up unit stack
Nue14 tp14 trim14 tpc vss nmos_slvt nfin=8 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Ndn14a tn14 vbnu tnm14 vss nmos_lvt nfin=32 $ down unit, 1% of Icp
Ndn14b tnm14 vbnu tnm14_1 vss nmos_lvt nfin=32 $ down unit stack
Ndn14c tnm14_1 vbnu tnm14_2 vss nmos_lvt nfin=32 $ down unit stack
Ndn14d tnm14_2 vbnu vss vss nmos_lvt nfin=32 $ down unit stack
Nde14 tnc trim14 tn14 vss nmos_lvt nfin=2 $ enable
Nup15a tp15 vbpu tpm15 vdd pmos_lvt nfin=32 $ up unit, 1% of Icp
Nup15b tpm15 vbpu tpm15_1 vdd pmos_lvt nfin=32 $ up unit stack
Nup15c tpm15_1 vbpu tpm15_2 vdd pmos_lvt nfin=32 $ up unit stack
Nup15d tpm15_2 vbpu vdd vdd pmos_lvt nfin=32 $ up unit stack
Nue15 tp15 trim15 tpc vss nmos_slvt nfin=8 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Ndn15a tn15 vbnu tnm15 vss nmos_lvt nfin=32 $ down unit, 1% of Icp
Ndn15b tnm15 vbnu tnm15_1 vss nmos_lvt nfin=32 $ down unit stack
Ndn15c tnm15_1 vbnu tnm15_2 vss nmos_lvt nfin=32 $ down unit stack
Ndn15d tnm15_2 vbnu vss vss nmos_lvt nfin=32 $ down unit stack
Nde15 tnc trim15 tn15 vss nmos_lvt nfin=2 $ enable
Nup16a tp16 vbpu tpm16 vdd pmos_lvt nfin=32 $ up unit, 1% of Icp
Nup16b tpm16 vbpu tpm16_1 vdd pmos_lvt nfin=32 $ up unit stack
Nup16c tpm16_1 vbpu tpm16_2 vdd pmos_lvt nfin=32 $ up unit stack
Nup16d tpm16_2 vbpu vdd vdd pmos_lvt nfin=32 $ up unit stack
Nue16 tp16 trim16 tpc vss nmos_slvt nfin=8 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Ndn16a tn16 vbnu tnm16 vss nmos_lvt nfin=32 $ down unit, 1% of Icp
Ndn16b tnm16 vbnu tnm16_1 vss nmos_lvt nfin=32 $ down unit stack
Ndn16c tnm16_1 vbnu tnm16_2 vss nmos_lvt nfin=32 $ down unit stack
Ndn16d tnm16_2 vbnu vss vss nmos_lvt nfin=32 $ down unit stack
Nde16 tnc trim16 tn16 vss nmos_lvt nfin=2 $ enable
Nup17a tp17 vbpu tpm17 vdd pmos_lvt nfin=32 $ up unit, 1% of Icp
Nup17b tpm17 vbpu tpm17_1 vdd pmos_lvt nfin=32 $ up unit stack
Nup17c tpm17_1 vbpu tpm17_2 vdd pmos_lvt nfin=32 $ up unit stack
Nup17d tpm17_2 vbpu vdd vdd pmos_lvt nfin=32 $ up unit stack
Nue17 tp17 trim17 tpc vss nmos_slvt nfin=8 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Ndn17a tn17 vbnu tnm17 vss nmos_lvt nfin=32 $ down unit, 1% of Icp
Ndn17b tnm17 vbnu tnm17_1 vss nmos_lvt nfin=32 $ down unit stack
Ndn17c tnm17_1 vbnu tnm17_2 vss nmos_lvt nfin=32 $ down unit stack
Ndn17d tnm17_2 vbnu vss vss nmos_lvt nfin=32 $ down unit stack
Nde17 tnc trim17 tn17 vss nmos_lvt nfin=2 $ enable
Nup18a tp18 vbpu tpm18 vdd pmos_lvt nfin=32 $ up unit, 1% of Icp
Nup18b tpm18 vbpu tpm18_1 vdd pmos_lvt nfin=32 $ up unit stack
Nup18c tpm18_1 vbpu tpm18_2 vdd pmos_lvt nfin=32 $ up unit stack
Nup18d tpm18_2 vbpu vdd vdd pmos_lvt nfin=32 $ up unit stack
Nue18 tp18 trim18 tpc vss nmos_slvt nfin=8 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Ndn18a tn18 vbnu tnm18 vss nmos_lvt nfin=32 $ down unit, 1% of Icp
Ndn18b tnm18 vbnu tnm18_1 vss nmos_lvt nfin=32 $ down unit stack
Ndn18c tnm18_1 vbnu tnm18_2 vss nmos_lvt nfin=32 $ down unit stack
Ndn18d tnm18_2 vbnu vss vss nmos_lvt nfin=32 $ down unit stack
Nde18 tnc trim18 tn18 vss nmos_lvt nfin=2 $ enable
Nup19a tp19 vbpu tpm19 vdd pmos_lvt nfin=32 $ up unit, 1% of Icp
Nup19b tpm19 vbpu tpm19_1 vdd pmos_lvt nfin=32 $ up unit stack
Nup19c tpm19_1 vbpu tpm19_2 vdd pmos_lvt nfin=32 $ up unit stack
Nup19d tpm19_2 vbpu vdd vdd pmos_lvt nfin=32 $ up unit stack
Nue19 tp19 trim19 tpc vss nmos_slvt nfin=8 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Ndn19a tn19 vbnu tnm19 vss nmos_lvt nfin=32 $ down unit, 1% of Icp
Ndn19b tnm19 vbnu tnm19_1 vss nmos_lvt nfin=32 $ down unit stack
Ndn19c tnm19_1 vbnu tnm19_2 vss nmos_lvt nfin=32 $ down unit stack
Ndn19d tnm19_2 vbnu vss vss nmos_lvt nfin=32 $ down unit stack
Nde19 tnc trim19 tn19 vss nmos_lvt nfin=2 $ enable
Nup20a tp20 vbpu tpm20 vdd pmos_lvt nfin=32 $ up unit, 1% of Icp
Nup20b tpm20 vbpu tpm20_1 vdd pmos_lvt nfin=32 $ up unit stack
Nup20c tpm20_1 vbpu tpm20_2 vdd pmos_lvt nfin=32 $ up unit stack
Nup20d tpm20_2 vbpu vdd vdd pmos_lvt nfin=32 $ up unit stack
Nue20 tp20 trim20 tpc vss nmos_slvt nfin=8 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Ndn20a tn20 vbnu tnm20 vss nmos_lvt nfin=32 $ down unit, 1% of Icp
Ndn20b tnm20 vbnu tnm20_1 vss nmos_lvt nfin=32 $ down unit stack
Ndn20c tnm20_1 vbnu tnm20_2 vss nmos_lvt nfin=32 $ down unit stack
Ndn20d tnm20_2 vbnu vss vss nmos_lvt nfin=32 $ down unit stack
Nde20 tnc trim20 tn20 vss nmos_lvt nfin=2 $ enable
Nup21a tp21 vbpu tpm21 vdd pmos_lvt nfin=32 $ up unit, 1% of Icp
Nup21b tpm21 vbpu tpm21_1 vdd pmos_lvt nfin=32 $ up unit stack
Nup21c tpm21_1 vbpu tpm21_2 vdd pmos_lvt nfin=32 $ up unit stack
Nup21d tpm21_2 vbpu vdd vdd pmos_lvt nfin=32 $ up unit stack
Nue21 tp21 trim21 tpc vss nmos_slvt nfin=8 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Ndn21a tn21 vbnu tnm21 vss nmos_lvt nfin=32 $ down unit, 1% of Icp
Ndn21b tnm21 vbnu tnm21_1 vss nmos_lvt nfin=32 $ down unit stack
Ndn21c tnm21_1 vbnu tnm21_2 vss nmos_lvt nfin=32 $ down unit stack
Ndn21d tnm21_2 vbnu vss vss nmos_lvt nfin=32 $ down unit stack
Nde21 tnc trim21 tn21 vss nmos_lvt nfin=2 $ enable
Nup22a tp22 vbpu tpm22 vdd pmos_lvt nfin=32 $ up unit, 1% of Icp
Nup22b tpm22 vbpu tpm22_1 vdd pmos_lvt nfin=32 $ up unit stack
Nup22c tpm22_1 vbpu tpm22_2 vdd pmos_lvt nfin=32 $ up unit stack
Nup22d tpm22_2 vbpu vdd vdd pmos_lvt nfin=32 $ up unit stack
Nue22 tp22 trim22 tpc vss nmos_slvt nfin=8 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Ndn22a tn22 vbnu tnm22 vss nmos_lvt nfin=32 $ down unit, 1% of Icp
Ndn22b tnm22 vbnu tnm22_1 vss nmos_lvt nfin=32 $ down unit stack
Ndn22c tnm22_1 vbnu tnm22_2 vss nmos_lvt nfin=32 $ down unit stack
Ndn22d tnm22_2 vbnu vss vss nmos_lvt nfin=32 $ down unit stack
Nde22 tnc trim22 tn22 vss nmos_lvt nfin=2 $ enable
Nup23a tp23 vbpu tpm23 vdd pmos_lvt nfin=32 $ up unit, 1% of Icp
Nup23b tpm23 vbpu tpm23_1 vdd pmos_lvt nfin=32 $ up unit stack
Nup23c tpm23_1 vbpu tpm23_2 vdd pmos_lvt nfin=32 $ up unit stack
Nup23d tpm23_2 vbpu vdd vdd pmos_lvt nfin=32 $ up unit stack
Nue23 tp23 trim23 tpc vss nmos_slvt nfin=8 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Ndn23a tn23 vbnu tnm23 vss nmos_lvt nfin=32 $ down unit, 1% of Icp
Ndn23b tnm23 vbnu tnm23_1 vss nmos_lvt nfin=32 $ down unit stack
Ndn23c tnm23_1 vbnu tnm23_2 vss nmos_lvt nfin=32 $ down unit stack
Ndn23d tnm23_2 vbnu vss vss nmos_lvt nfin=32 $ down unit stack
Nde23 tnc trim23 tn23 vss nmos_lvt nfin=2 $ enable
Nup24a tp24 vbpu tpm24 vdd pmos_lvt nfin=32 $ up unit, 1% of Icp
Nup24b tpm24 vbpu tpm24_1 vdd pmos_lvt nfin=32 $ up unit stack
Nup24c tpm24_1 vbpu tpm24_2 vdd pmos_lvt nfin=32 $ up unit stack
Nup24d tpm24_2 vbpu vdd vdd pmos_lvt nfin=32 $ up unit stack
Nue24 tp24 trim24 tpc vss nmos_slvt nfin=8 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Ndn24a tn24 vbnu tnm24 vss nmos_lvt nfin=32 $ down unit, 1% of Icp
Ndn24b tnm24 vbnu tnm24_1 vss nmos_lvt nfin=32 $ down unit stack
Ndn24c tnm24_1 vbnu tnm24_2 vss nmos_lvt nfin=32 $ down unit stack
Ndn24d tnm24_2 vbnu vss vss nmos_lvt nfin=32 $ down unit stack
Nde24 tnc trim24 tn24 vss nmos_lvt nfin=2 $ enable
Nup25a tp25 vbpu tpm25 vdd pmos_lvt nfin=32 $ up unit, 1% of Icp
Nup25b tpm25 vbpu tpm25_1 vdd pmos_lvt nfin=32 $ up unit stack
Nup25c tpm25_1 vbpu tpm25_2 vdd pmos_lvt nfin=32 $ up unit stack
Nup25d tpm25_2 vbpu vdd vdd pmos_lvt nfin=32 $ up unit stack
Nue25 tp25 trim25 tpc vss nmos_slvt nfin=8 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Ndn25a tn25 vbnu tnm25 vss nmos_lvt nfin=32 $ down unit, 1% of Icp
Ndn25b tnm25 vbnu tnm25_1 vss nmos_lvt nfin=32 $ down unit stack
Ndn25c tnm25_1 vbnu tnm25_2 vss nmos_lvt nfin=32 $ down unit stack
Ndn25d tnm25_2 vbnu vss vss nmos_lvt nfin=32 $ down unit stack
Nde25 tnc trim25 tn25 vss nmos_lvt nfin=2 $ enable
Nup26a tp26 vbpu tpm26 vdd pmos_lvt nfin=32 $ up unit, 1% of Icp
Nup26b tpm26 vbpu tpm26_1 vdd pmos_lvt nfin=32 $ up unit stack
Nup26c tpm26_1 vbpu tpm26_2 vdd pmos_lvt nfin=32 $ up unit stack
Nup26d tpm26_2 vbpu vdd vdd pmos_lvt nfin=32 $ up unit stack
Nue26 tp26 trim26 tpc vss nmos_slvt nfin=8 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Ndn26a tn26 vbnu tnm26 vss nmos_lvt nfin=32 $ down unit, 1% of Icp
Ndn26b tnm26 vbnu tnm26_1 vss nmos_lvt nfin=32 $ down unit stack
Ndn26c tnm26_1 vbnu tnm26_2 vss nmos_lvt nfin=32 $ down unit stack
Ndn26d tnm26_2 vbnu vss vss nmos_lvt nfin=32 $ down unit stack
Nde26 tnc trim26 tn26 vss nmos_lvt nfin=2 $ enable
Nup27a tp27 vbpu tpm27 vdd pmos_lvt nfin=32 $ up unit, 1% of Icp
Nup27b tpm27 vbpu tpm27_1 vdd pmos_lvt nfin=32 $ up unit stack
Nup27c tpm27_1 vbpu tpm27_2 vdd pmos_lvt nfin=32 $ up unit stack
Nup27d tpm27_2 vbpu vdd vdd pmos_lvt nfin=32 $ up unit stack
Nue27 tp27 trim27 tpc vss nmos_slvt nfin=8 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Ndn27a tn27 vbnu tnm27 vss nmos_lvt nfin=32 $ down unit, 1% of Icp
Ndn27b tnm27 vbnu tnm27_1 vss nmos_lvt nfin=32 $ down unit stack
Ndn27c tnm27_1 vbnu tnm27_2 vss nmos_lvt nfin=32 $ down unit stack
Ndn27d tnm27_2 vbnu vss vss nmos_lvt nfin=32 $ down unit stack
Nde27 tnc trim27 tn27 vss nmos_lvt nfin=2 $ enable
Nup28a tp28 vbpu tpm28 vdd pmos_lvt nfin=32 $ up unit, 1% of Icp
Nup28b tpm28 vbpu tpm28_1 vdd pmos_lvt nfin=32 $ up unit stack
Nup28c tpm28_1 vbpu tpm28_2 vdd pmos_lvt nfin=32 $ up unit stack
Nup28d tpm28_2 vbpu vdd vdd pmos_lvt nfin=32 $ up unit stack
Nue28 tp28 trim28 tpc vss nmos_slvt nfin=8 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Ndn28a tn28 vbnu tnm28 vss nmos_lvt nfin=32 $ down unit, 1% of Icp
Ndn28b tnm28 vbnu tnm28_1 vss nmos_lvt nfin=32 $ down unit stack
Ndn28c tnm28_1 vbnu tnm28_2 vss nmos_lvt nfin=32 $ down unit stack
Ndn28d tnm28_2 vbnu vss vss nmos_lvt nfin=32 $ down unit stack
Nde28 tnc trim28 tn28 vss nmos_lvt nfin=2 $ enable
Nup29a tp29 vbpu tpm29 vdd pmos_lvt nfin=32 $ up unit, 1% of Icp
Nup29b tpm29 vbpu tpm29_1 vdd pmos_lvt nfin=32 $ up unit stack
Nup29c tpm29_1 vbpu tpm29_2 vdd pmos_lvt nfin=32 $ up unit stack
Nup29d tpm29_2 vbpu vdd vdd pmos_lvt nfin=32 $ up unit stack
Nue29 tp29 trim29 tpc vss nmos_slvt nfin=8 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Ndn29a tn29 vbnu tnm29 vss nmos_lvt nfin=32 $ down unit, 1% of Icp
Ndn29b tnm29 vbnu tnm29_1 vss nmos_lvt nfin=32 $ down unit stack
Ndn29c tnm29_1 vbnu tnm29_2 vss nmos_lvt nfin=32 $ down unit stack
Ndn29d tnm29_2 vbnu vss vss nmos_lvt nfin=32 $ down unit stack
Nde29 tnc trim29 tn29 vss nmos_lvt nfin=2 $ enable
Nup30a tp30 vbpu tpm30 vdd pmos_lvt nfin=32 $ up unit, 1% of Icp
Nup30b tpm30 vbpu tpm30_1 vdd pmos_lvt nfin=32 $ up unit stack
Nup30c tpm30_1 vbpu tpm30_2 vdd pmos_lvt nfin=32 $ up unit stack
Nup30d tpm30_2 vbpu vdd vdd pmos_lvt nfin=32 $ up unit stack
Nue30 tp30 trim30 tpc vss nmos_slvt nfin=8 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Ndn30a tn30 vbnu tnm30 vss nmos_lvt nfin=32 $ down unit, 1% of Icp
Ndn30b tnm30 vbnu tnm30_1 vss nmos_lvt nfin=32 $ down unit stack
Ndn30c tnm30_1 vbnu tnm30_2 vss nmos_lvt nfin=32 $ down unit stack
Ndn30d tnm30_2 vbnu vss vss nmos_lvt nfin=32 $ down unit stack
Nde30 tnc trim30 tn30 vss nmos_lvt nfin=2 $ enable

* wire load of local nets
Cw_vbt vbt vss {cwire}
Cw_tl1 tl1 vss {cwire}
Cw_tl2 tl2 vss {cwire}
Cw_tl3 tl3 vss {cwire}
Cw_vbpu vbpu vss {cwire}
Cw_vbnu vbnu vss {cwire}
Cw_vbpd vbpd vss {cwire}
Cw_rd1 rd1 vss {cwire}
Cw_rd2 rd2 vss {cwire}
Cw_rd3 rd3 vss {cwire}
Cw_pd1 pd1 vss {cwire}
Cw_pd2 pd2 vss {cwire}
Cw_pd3 pd3 vss {cwire}
Cw_pc0 pc0 vss {cwire}
Cw_us0 us0 vss {cwire}
Cw_ur1 ur1 vss {cwire}
Cw_ur2 ur2 vss {cwire}
Cw_ur3 ur3 vss {cwire}
Cw_pu1 pu1 vss {cwire}
Cw_pc1 pc1 vss {cwire}
Cw_nu1 nu1 vss {cwire}
Cw_enb enb vss {cwire}
Cw_vbp vbp vss {cwire}
Cw_tg tg vss {cwire}
Cw_pu pu vss {cwire}
Cw_nd nd vss {cwire}
Cw_sk1 sk1 vss {cwire}
Cw_sk2 sk2 vss {cwire}
Cw_sk3 sk3 vss {cwire}
Cw_sk4 sk4 vss {cwire}
Cw_sk5 sk5 vss {cwire}
Cw_sk6 sk6 vss {cwire}
Cw_sk7 sk7 vss {cwire}
Cw_sk8 sk8 vss {cwire}
Cw_sk9 sk9 vss {cwire}
Cw_sk10 sk10 vss {cwire}
Cw_sk11 sk11 vss {cwire}
Cw_dummy dummy vss {cwire}
Cw_fna fna vss {cwire}
Cw_fnt fnt vss {cwire}
Cw_ft1 ft1 vss {cwire}
Cw_ft2 ft2 vss {cwire}
Cw_ft3 ft3 vss {cwire}
Cw_fpa fpa vss {cwire}
Cw_fpt fpt vss {cwire}
Cw_sna sna vss {cwire}
Cw_snb snb vss {cwire}
Cw_snt snt vss {cwire}
Cw_st1 st1 vss {cwire}
Cw_st2 st2 vss {cwire}
Cw_st3 st3 vss {cwire}
Cw_snm snm vss {cwire}
Cw_spa spa vss {cwire}
Cw_spb spb vss {cwire}
Cw_spt spt vss {cwire}
Cw_spm spm vss {cwire}
Cw_ug ug vss {cwire}
Cw_ugx ugx vss {cwire}
Cw_uh uh vss {cwire}
Cw_uhx uhx vss {cwire}
Cw_dg dg vss {cwire}
Cw_dgx dgx vss {cwire}
Cw_dh dh vss {cwire}
Cw_dhx dhx vss {cwire}
Cw_tpc tpc vss {cwire}
Cw_tnc tnc vss {cwire}
Cw_tdummy tdummy vss {cwire}
Cw_gna gna vss {cwire}
Cw_gnt gnt vss {cwire}
Cw_gt1 gt1 vss {cwire}
Cw_gt2 gt2 vss {cwire}
Cw_gt3 gt3 vss {cwire}
Cw_gpa gpa vss {cwire}
Cw_gpt gpt vss {cwire}
Cw_qna qna vss {cwire}
Cw_qnb qnb vss {cwire}
Cw_qnt qnt vss {cwire}
Cw_qt1 qt1 vss {cwire}
Cw_qt2 qt2 vss {cwire}
Cw_qt3 qt3 vss {cwire}
Cw_qnm qnm vss {cwire}
Cw_qpa qpa vss {cwire}
Cw_qpb qpb vss {cwire}
Cw_qpt qpt vss {cwire}
Cw_qpm qpm vss {cwire}
Cw_tp0 tp0 vss {cwire}
Cw_tp1 tp1 vss {cwire}
Cw_tp2 tp2 vss {cwire}
Cw_tp3 tp3 vss {cwire}
Cw_tp4 tp4 vss {cwire}
Cw_tp5 tp5 vss {cwire}
Cw_tp6 tp6 vss {cwire}
Cw_tp7 tp7 vss {cwire}
Cw_tp8 tp8 vss {cwire}
Cw_tp9 tp9 vss {cwire}
Cw_tp10 tp10 vss {cwire}
Cw_tp11 tp11 vss {cwire}
Cw_tp12 tp12 vss {cwire}
Cw_tp13 tp13 vss {cwire}
Cw_tp14 tp14 vss {cwire}
Cw_tp15 tp15 vss {cwire}
Cw_tp16 tp16 vss {cwire}
Cw_tp17 tp17 vss {cwire}
Cw_tp18 tp18 vss {cwire}
Cw_tp19 tp19 vss {cwire}
Cw_tp20 tp20 vss {cwire}
Cw_tp21 tp21 vss {cwire}
Cw_tp22 tp22 vss {cwire}
Cw_tp23 tp23 vss {cwire}
Cw_tp24 tp24 vss {cwire}
Cw_tp25 tp25 vss {cwire}
Cw_tp26 tp26 vss {cwire}
Cw_tp27 tp27 vss {cwire}
Cw_tp28 tp28 vss {cwire}
Cw_tp29 tp29 vss {cwire}
Cw_tp30 tp30 vss {cwire}
Cw_tpm0 tpm0 vss {cwire}
Cw_tpm1 tpm1 vss {cwire}
Cw_tpm2 tpm2 vss {cwire}
Cw_tpm3 tpm3 vss {cwire}
Cw_tpm4 tpm4 vss {cwire}
Cw_tpm5 tpm5 vss {cwire}
Cw_tpm6 tpm6 vss {cwire}
Cw_tpm7 tpm7 vss {cwire}
Cw_tpm8 tpm8 vss {cwire}
Cw_tpm9 tpm9 vss {cwire}
Cw_tpm10 tpm10 vss {cwire}
Cw_tpm11 tpm11 vss {cwire}
Cw_tpm12 tpm12 vss {cwire}
Cw_tpm13 tpm13 vss {cwire}
Cw_tpm14 tpm14 vss {cwire}
Cw_tpm15 tpm15 vss {cwire}
Cw_tpm16 tpm16 vss {cwire}
Cw_tpm17 tpm17 vss {cwire}
Cw_tpm18 tpm18 vss {cwire}
Cw_tpm19 tpm19 vss {cwire}
Cw_tpm20 tpm20 vss {cwire}
Cw_tpm21 tpm21 vss {cwire}
Cw_tpm22 tpm22 vss {cwire}
Cw_tpm23 tpm23 vss {cwire}
Cw_tpm24 tpm24 vss {cwire}
Cw_tpm25 tpm25 vss {cwire}
Cw_tpm26 tpm26 vss {cwire}
Cw_tpm27 tpm27 vss {cwire}
Cw_tpm28 tpm28 vss {cwire}
Cw_tpm29 tpm29 vss {cwire}
Cw_tpm30 tpm30 vss {cwire}
Cw_tn0 tn0 vss {cwire}
Cw_tn1 tn1 vss {cwire}
Cw_tn2 tn2 vss {cwire}
Cw_tn3 tn3 vss {cwire}
Cw_tn4 tn4 vss {cwire}
Cw_tn5 tn5 vss {cwire}
Cw_tn6 tn6 vss {cwire}
Cw_tn7 tn7 vss {cwire}
Cw_tn8 tn8 vss {cwire}
Cw_tn9 tn9 vss {cwire}
Cw_tn10 tn10 vss {cwire}
Cw_tn11 tn11 vss {cwire}
Cw_tn12 tn12 vss {cwire}
Cw_tn13 tn13 vss {cwire}
Cw_tn14 tn14 vss {cwire}
Cw_tn15 tn15 vss {cwire}
Cw_tn16 tn16 vss {cwire}
Cw_tn17 tn17 vss {cwire}
Cw_tn18 tn18 vss {cwire}
Cw_tn19 tn19 vss {cwire}
Cw_tn20 tn20 vss {cwire}
Cw_tn21 tn21 vss {cwire}
Cw_tn22 tn22 vss {cwire}
Cw_tn23 tn23 vss {cwire}
Cw_tn24 tn24 vss {cwire}
Cw_tn25 tn25 vss {cwire}
Cw_tn26 tn26 vss {cwire}
Cw_tn27 tn27 vss {cwire}
Cw_tn28 tn28 vss {cwire}
Cw_tn29 tn29 vss {cwire}
Cw_tn30 tn30 vss {cwire}
Cw_tnm0 tnm0 vss {cwire}
Cw_tnm1 tnm1 vss {cwire}
Cw_tnm2 tnm2 vss {cwire}
Cw_tnm3 tnm3 vss {cwire}
Cw_tnm4 tnm4 vss {cwire}
Cw_tnm5 tnm5 vss {cwire}
Cw_tnm6 tnm6 vss {cwire}
Cw_tnm7 tnm7 vss {cwire}
Cw_tnm8 tnm8 vss {cwire}
Cw_tnm9 tnm9 vss {cwire}
Cw_tnm10 tnm10 vss {cwire}
Cw_tnm11 tnm11 vss {cwire}
Cw_tnm12 tnm12 vss {cwire}
Cw_tnm13 tnm13 vss {cwire}
Cw_tnm14 tnm14 vss {cwire}
Cw_tnm15 tnm15 vss {cwire}
Cw_tnm16 tnm16 vss {cwire}
Cw_tnm17 tnm17 vss {cwire}
Cw_tnm18 tnm18 vss {cwire}
Cw_tnm19 tnm19 vss {cwire}
Cw_tnm20 tnm20 vss {cwire}
Cw_tnm21 tnm21 vss {cwire}
Cw_tnm22 tnm22 vss {cwire}
Cw_tnm23 tnm23 vss {cwire}
Cw_tnm24 tnm24 vss {cwire}
Cw_tnm25 tnm25 vss {cwire}
Cw_tnm26 tnm26 vss {cwire}
Cw_tnm27 tnm27 vss {cwire}
Cw_tnm28 tnm28 vss {cwire}
Cw_tnm29 tnm29 vss {cwire}
Cw_tnm30 tnm30 vss {cwire}
Cw_tpm0_1 tpm0_1 vss {cwire}
Cw_tnm0_1 tnm0_1 vss {cwire}
Cw_tpm0_2 tpm0_2 vss {cwire}
Cw_tnm0_2 tnm0_2 vss {cwire}
Cw_tpm1_1 tpm1_1 vss {cwire}
Cw_tnm1_1 tnm1_1 vss {cwire}
Cw_tpm1_2 tpm1_2 vss {cwire}
Cw_tnm1_2 tnm1_2 vss {cwire}
Cw_tpm2_1 tpm2_1 vss {cwire}
Cw_tnm2_1 tnm2_1 vss {cwire}
Cw_tpm2_2 tpm2_2 vss {cwire}
Cw_tnm2_2 tnm2_2 vss {cwire}
Cw_tpm3_1 tpm3_1 vss {cwire}
Cw_tnm3_1 tnm3_1 vss {cwire}
Cw_tpm3_2 tpm3_2 vss {cwire}
Cw_tnm3_2 tnm3_2 vss {cwire}
Cw_tpm4_1 tpm4_1 vss {cwire}
Cw_tnm4_1 tnm4_1 vss {cwire}
Cw_tpm4_2 tpm4_2 vss {cwire}
Cw_tnm4_2 tnm4_2 vss {cwire}
Cw_tpm5_1 tpm5_1 vss {cwire}
Cw_tnm5_1 tnm5_1 vss {cwire}
Cw_tpm5_2 tpm5_2 vss {cwire}
Cw_tnm5_2 tnm5_2 vss {cwire}
Cw_tpm6_1 tpm6_1 vss {cwire}
Cw_tnm6_1 tnm6_1 vss {cwire}
Cw_tpm6_2 tpm6_2 vss {cwire}
Cw_tnm6_2 tnm6_2 vss {cwire}
Cw_tpm7_1 tpm7_1 vss {cwire}
Cw_tnm7_1 tnm7_1 vss {cwire}
Cw_tpm7_2 tpm7_2 vss {cwire}
Cw_tnm7_2 tnm7_2 vss {cwire}
Cw_tpm8_1 tpm8_1 vss {cwire}
Cw_tnm8_1 tnm8_1 vss {cwire}
Cw_tpm8_2 tpm8_2 vss {cwire}
Cw_tnm8_2 tnm8_2 vss {cwire}
Cw_tpm9_1 tpm9_1 vss {cwire}
Cw_tnm9_1 tnm9_1 vss {cwire}
Cw_tpm9_2 tpm9_2 vss {cwire}
Cw_tnm9_2 tnm9_2 vss {cwire}
Cw_tpm10_1 tpm10_1 vss {cwire}
Cw_tnm10_1 tnm10_1 vss {cwire}
Cw_tpm10_2 tpm10_2 vss {cwire}
Cw_tnm10_2 tnm10_2 vss {cwire}
Cw_tpm11_1 tpm11_1 vss {cwire}
Cw_tnm11_1 tnm11_1 vss {cwire}
Cw_tpm11_2 tpm11_2 vss {cwire}
Cw_tnm11_2 tnm11_2 vss {cwire}
Cw_tpm12_1 tpm12_1 vss {cwire}
Cw_tnm12_1 tnm12_1 vss {cwire}
Cw_tpm12_2 tpm12_2 vss {cwire}
Cw_tnm12_2 tnm12_2 vss {cwire}
Cw_tpm13_1 tpm13_1 vss {cwire}
Cw_tnm13_1 tnm13_1 vss {cwire}
Cw_tpm13_2 tpm13_2 vss {cwire}
Cw_tnm13_2 tnm13_2 vss {cwire}
Cw_tpm14_1 tpm14_1 vss {cwire}
Cw_tnm14_1 tnm14_1 vss {cwire}
Cw_tpm14_2 tpm14_2 vss {cwire}
Cw_tnm14_2 tnm14_2 vss {cwire}
Cw_tpm15_1 tpm15_1 vss {cwire}
Cw_tnm15_1 tnm15_1 vss {cwire}
Cw_tpm15_2 tpm15_2 vss {cwire}
Cw_tnm15_2 tnm15_2 vss {cwire}
Cw_tpm16_1 tpm16_1 vss {cwire}
Cw_tnm16_1 tnm16_1 vss {cwire}
Cw_tpm16_2 tpm16_2 vss {cwire}
Cw_tnm16_2 tnm16_2 vss {cwire}
Cw_tpm17_1 tpm17_1 vss {cwire}
Cw_tnm17_1 tnm17_1 vss {cwire}
Cw_tpm17_2 tpm17_2 vss {cwire}
Cw_tnm17_2 tnm17_2 vss {cwire}
Cw_tpm18_1 tpm18_1 vss {cwire}
Cw_tnm18_1 tnm18_1 vss {cwire}
Cw_tpm18_2 tpm18_2 vss {cwire}
Cw_tnm18_2 tnm18_2 vss {cwire}
Cw_tpm19_1 tpm19_1 vss {cwire}
Cw_tnm19_1 tnm19_1 vss {cwire}
Cw_tpm19_2 tpm19_2 vss {cwire}
Cw_tnm19_2 tnm19_2 vss {cwire}
Cw_tpm20_1 tpm20_1 vss {cwire}
Cw_tnm20_1 tnm20_1 vss {cwire}
Cw_tpm20_2 tpm20_2 vss {cwire}
Cw_tnm20_2 tnm20_2 vss {cwire}
Cw_tpm21_1 tpm21_1 vss {cwire}
Cw_tnm21_1 tnm21_1 vss {cwire}
Cw_tpm21_2 tpm21_2 vss {cwire}
Cw_tnm21_2 tnm21_2 vss {cwire}
Cw_tpm22_1 tpm22_1 vss {cwire}
Cw_tnm22_1 tnm22_1 vss {cwire}
Cw_tpm22_2 tpm22_2 vss {cwire}
Cw_tnm22_2 tnm22_2 vss {cwire}
Cw_tpm23_1 tpm23_1 vss {cwire}
Cw_tnm23_1 tnm23_1 vss {cwire}
Cw_tpm23_2 tpm23_2 vss {cwire}
Cw_tnm23_2 tnm23_2 vss {cwire}
Cw_tpm24_1 tpm24_1 vss {cwire}
Cw_tnm24_1 tnm24_1 vss {cwire}
Cw_tpm24_2 tpm24_2 vss {cwire}
Cw_tnm24_2 tnm24_2 vss {cwire}
Cw_tpm25_1 tpm25_1 vss {cwire}
Cw_tnm25_1 tnm25_1 vss {cwire}
Cw_tpm25_2 tpm25_2 vss {cwire}
Cw_tnm25_2 tnm25_2 vss {cwire}
Cw_tpm26_1 tpm26_1 vss {cwire}
Cw_tnm26_1 tnm26_1 vss {cwire}
Cw_tpm26_2 tpm26_2 vss {cwire}
Cw_tnm26_2 tnm26_2 vss {cwire}
Cw_tpm27_1 tpm27_1 vss {cwire}
Cw_tnm27_1 tnm27_1 vss {cwire}
Cw_tpm27_2 tpm27_2 vss {cwire}
Cw_tnm27_2 tnm27_2 vss {cwire}
Cw_tpm28_1 tpm28_1 vss {cwire}
Cw_tnm28_1 tnm28_1 vss {cwire}
Cw_tpm28_2 tpm28_2 vss {cwire}
Cw_tnm28_2 tnm28_2 vss {cwire}
Cw_tpm29_1 tpm29_1 vss {cwire}
Cw_tnm29_1 tnm29_1 vss {cwire}
Cw_tpm29_2 tpm29_2 vss {cwire}
Cw_tnm29_2 tnm29_2 vss {cwire}
Cw_tpm30_1 tpm30_1 vss {cwire}
Cw_tnm30_1 tnm30_1 vss {cwire}
Cw_tpm30_2 tpm30_2 vss {cwire}
Cw_tnm30_2 tnm30_2 vss {cwire}
Cw_pu2 pu2 vss {cwire}
Cw_pu3 pu3 vss {cwire}
Cw_pc2 pc2 vss {cwire}
Cw_pc3 pc3 vss {cwire}
Cw_nu2 nu2 vss {cwire}
Cw_nu3 nu3 vss {cwire}
.ends cp
