* bias and filter preset
.subckt bias en preset hold vctrl vc1 icp ivco itdc vdd vss

* enable and preset controls
Nenp enb en vdd vdd pmos_lvt nfin=1 $ minimum inverter, static input
Nenn enb en vss vss nmos_lvt nfin=1 $ minimum inverter, static input
Nap1 actb en vdd vdd pmos_lvt nfin=1 $ preset acts only while enabled
Nap2 actb preset vdd vdd pmos_lvt nfin=1 $ nand pull-up
Nan1 actb en nand vss nmos_lvt nfin=2 $ two in series, doubled
Nan2 nand preset vss vss nmos_lvt nfin=2 $ two in series, doubled
Nacp act actb vdd vdd pmos_lvt nfin=1 $ minimum inverter
Nacn act actb vss vss nmos_lvt nfin=1 $ minimum inverter
Nhdp holdb hold vdd vdd pmos_lvt nfin=1 $ minimum inverter, on in standby
Nhdn holdb hold vss vss nmos_lvt nfin=1 $ minimum inverter, on in standby

* beta multiplier
* Every device that sets an output current is a stack of two with twice the fins. That
* halves the threshold spread for the same current, which matters because these
* mirrors run in weak inversion, where the current follows it exponentially.
Nref1a vbn vbn nr1 vss nmos_lvt nfin=20 $ mirror reference, 10 uA
Nref1b nr1 vbn vss vss nmos_lvt nfin=20 $ mirror reference, 10 uA
Nref2a vbp vbn nr2 vss nmos_lvt nfin=80 $ four times the reference, sets the gm
Nref2b nr2 vbn ns vss nmos_lvt nfin=80 $ four times the reference, sets the gm
Rref ns vss {5.3k*rspread} $ sets 10 uA, same ideal type as the filter resistor
Nrefp1a np1 vbp vdd vdd pmos_lvt nfin=20 $ 1:1 top mirror
Nrefp1b vbn vbp np1 vdd pmos_lvt nfin=20 $ 1:1 top mirror
Nrefp2a np2 vbp vdd vdd pmos_lvt nfin=20 $ 1:1 top mirror
Nrefp2b vbp vbp np2 vdd pmos_lvt nfin=20 $ 1:1 top mirror

* off state
Noffn vbn enb vss vss nmos_lvt nfin=2 $ holds every NMOS mirror off
Noffp vbp en vdd vdd pmos_lvt nfin=2 $ holds every PMOS mirror off

* start-up
* The start-up inverter reads vbn. Its pull-up is two weak regular-Vt devices, so that at
* the working vbn of about 0.25 V the 8-fin pull-down wins and the kick device is off.
Nsue sup1 enb vdd vdd pmos_lvt nfin=1 $ powers the detector only while enabled
Nsup sup2 vbn sup1 vdd pmos_rvt nfin=1 $ weak pull-up
Nsup2 su vbn sup2 vdd pmos_rvt nfin=1 $ weak pull-up, stacked
Nsdn su vbn vss vss nmos_lvt nfin=8 $ 8 uA at the working point, beats the pull-up
Nsoff su enb vss vss nmos_lvt nfin=1 $ holds the kick off in standby
Nkick vbp su vbn vss nmos_lvt nfin=2 $ draws current through both mirrors from zero

* output current sinks
* The pump current is half the supply over Rcpn, copied four times, so no threshold
* enters it but the amplifier's offset and the copy's mismatch. It is sourced straight
* into the pump's NMOS diode.
Rcpa vdd cpr {100k*rspread} $ divider to vdd/2, ratio exact over corners
Rcpb cpr cpx {100k*rspread} $ divider
Ncpsw cpx en vss vss nmos_lvt nfin=8 $ divider off in standby, 0.3% of the ratio

* regulation amplifier
* The pair and its loads run near weak inversion, so their offset is set by area. The
* pair needs about 0.15 V across it, or the loop's error follows the tail current (15 mV
* at ss with cpa at 0.39 V). Super-low-Vt loads on small resistors hold cpa near 0.21 V
* at ss.
Ncpt1 cpt vbp cpt1 vdd pmos_lvt nfin=8 $ 4 uA tail, low for a small drop on the load resistors
Ncpt2 cpt1 vbp vdd vdd pmos_lvt nfin=8 $ tail stack
Ncpa1 cpa cpn cpa1 vdd pmos_slvt nfin=128 $ input on the regulated node, 1024 fins for a 1 mV offset
Ncpa2 cpa1 cpn cpa2 vdd pmos_slvt nfin=128 $ input stack
Ncpa3 cpa2 cpn cpa3 vdd pmos_slvt nfin=128 $ input stack
Ncpa4 cpa3 cpn cpa4 vdd pmos_slvt nfin=128 $ input stack
Ncpa5 cpa4 cpn cpa5 vdd pmos_slvt nfin=128 $ input stack
Ncpa6 cpa5 cpn cpa6 vdd pmos_slvt nfin=128 $ input stack
Ncpa7 cpa6 cpn cpa7 vdd pmos_slvt nfin=128 $ input stack
Ncpa8 cpa7 cpn cpt vdd pmos_slvt nfin=128 $ input stack
Ncpb1 cpg cpr cpb1 vdd pmos_slvt nfin=128 $ input on the divider, 1024 fins for a 1 mV offset
Ncpb2 cpb1 cpr cpb2 vdd pmos_slvt nfin=128 $ input stack
Ncpb3 cpb2 cpr cpb3 vdd pmos_slvt nfin=128 $ input stack
Ncpb4 cpb3 cpr cpb4 vdd pmos_slvt nfin=128 $ input stack
Ncpb5 cpb4 cpr cpb5 vdd pmos_slvt nfin=128 $ input stack
Ncpb6 cpb5 cpr cpb6 vdd pmos_slvt nfin=128 $ input stack
Ncpb7 cpb6 cpr cpb7 vdd pmos_slvt nfin=128 $ input stack
Ncpb8 cpb7 cpr cpt vdd pmos_slvt nfin=128 $ input stack

Ncla1 cpa cpa cla1 vss nmos_slvt nfin=32 $ load diode, 256 fins
Ncla2 cla1 cpa cla2 vss nmos_slvt nfin=32 $ load stack
Ncla3 cla2 cpa cla3 vss nmos_slvt nfin=32 $ load stack
Ncla4 cla3 cpa cla4 vss nmos_slvt nfin=32 $ load stack
Ncla5 cla4 cpa cla5 vss nmos_slvt nfin=32 $ load stack
Ncla6 cla5 cpa cla6 vss nmos_slvt nfin=32 $ load stack
Ncla7 cla6 cpa cla7 vss nmos_slvt nfin=32 $ load stack
Ncla8 cla7 cpa clas vss nmos_slvt nfin=32 $ load stack
Rcla clas vss {25k*rspread} $ 50 mV at 2 uA, divides the load's offset by two
Nclb1 cpg cpa clb1 vss nmos_slvt nfin=32 $ load copy, drives the source gates, 256 fins
Nclb2 clb1 cpa clb2 vss nmos_slvt nfin=32 $ load stack
Nclb3 clb2 cpa clb3 vss nmos_slvt nfin=32 $ load stack
Nclb4 clb3 cpa clb4 vss nmos_slvt nfin=32 $ load stack
Nclb5 clb4 cpa clb5 vss nmos_slvt nfin=32 $ load stack
Nclb6 clb5 cpa clb6 vss nmos_slvt nfin=32 $ load stack
Nclb7 clb6 cpa clb7 vss nmos_slvt nfin=32 $ load stack
Nclb8 clb7 cpa clbs vss nmos_slvt nfin=32 $ load stack
Rclb clbs vss {25k*rspread} $ 50 mV at 2 uA, divides the load's offset by two
Ccpg cpg vdd {100f*cspread} $ dominant pole of the regulation loop
Ncpoff cpg en vdd vdd pmos_lvt nfin=1 $ sources off in standby

* reference and output sources
* Eight-high stacks of 128 and 512 fins keep the copy's threshold spread near 0.8 mV
* and 0.4 mV. The degeneration takes 0.15 V and leaves about 0.17 V across each stack
* at ss.
Rcps vdd cps {5.5k*rspread} $ degeneration, 0.15 V at 28 uA
Ncps1 cpn cpg cps1 vdd pmos_lvt nfin=128 $ regulated 28 uA, eight high for a low spread
Ncps2 cps1 cpg cps2 vdd pmos_lvt nfin=128 $ source stack
Ncps3 cps2 cpg cps3 vdd pmos_lvt nfin=128 $ source stack
Ncps4 cps3 cpg cps4 vdd pmos_lvt nfin=128 $ source stack
Ncps5 cps4 cpg cps5 vdd pmos_lvt nfin=128 $ source stack
Ncps6 cps5 cpg cps6 vdd pmos_lvt nfin=128 $ source stack
Ncps7 cps6 cpg cps7 vdd pmos_lvt nfin=128 $ source stack
Ncps8 cps7 cpg cps vdd pmos_lvt nfin=128 $ source stack
Rcpn cpn vss {12.4k*rspread} $ 28 uA at vdd/2, scaled with Icp from 112.5 uA at tt
Rcpo vdd cpo {1.375k*rspread} $ degeneration, a quarter of the reference's
Ncpo1 icp cpg cpo1 vdd pmos_lvt nfin=512 $ output, four times the reference, sources into the pump diode
Ncpo2 cpo1 cpg cpo2 vdd pmos_lvt nfin=512 $ output stack
Ncpo3 cpo2 cpg cpo3 vdd pmos_lvt nfin=512 $ output stack
Ncpo4 cpo3 cpg cpo4 vdd pmos_lvt nfin=512 $ output stack
Ncpo5 cpo4 cpg cpo5 vdd pmos_lvt nfin=512 $ output stack
Ncpo6 cpo5 cpg cpo6 vdd pmos_lvt nfin=512 $ output stack
Ncpo7 cpo6 cpg cpo7 vdd pmos_lvt nfin=512 $ output stack
Ncpo8 cpo7 cpg cpo vdd pmos_lvt nfin=512 $ output stack
Nivcoa ivco vbn nvco vss nmos_lvt nfin=42 $ 20 uA from the ring's 4-fin diode, which starts its threshold share
Nivcob nvco vbn vss vss nmos_lvt nfin=42 $ 20 uA from the ring's 4-fin diode, which starts its threshold share
Nitdca itdc vbn ntdc vss nmos_lvt nfin=4 $ 2 uA, parked on vdd in the core
Nitdcb ntdc vbn vss vss nmos_lvt nfin=4 $ 2 uA, parked on vdd in the core

* preset level
* vpre is the gate of a one-eighth replica of the ring's tuning input (super-low-Vt
* device, degeneration and enable switch) carrying 19 uA, so at vpre the ring's input
* carries eight times that, about 150 uA at tt, at the replica's current density. The
* preset comes out between 0.33 and 0.37 V over the corners and temperatures. Its rise
* with temperature is part of the ring's temperature balance, and the replica must
* follow any change to the ring's input.
Nvpi vpre vbp vdd vdd pmos_lvt nfin=19 $ replica current, 19 uA
Nvrep vpre vpre nvs vss nmos_slvt nfin=13 $ one eighth of the ring's 104-fin input
Rvrep nvs nvsw {6.61k*rspread} $ eight times the ring's 826 Ohm degeneration
Nvrsw nvsw en vss vss nmos_lvt nfin=15 $ one eighth of the ring's 120-fin enable switch

* class-AB level shifters, biased around vpre
* The drivers run in weak inversion, where their idle current follows threshold
* offsets exponentially. The shifters and their sources carry 16 fins (6 mV spread) to
* keep the driver resistance under 360 Ohm over mismatch at ss and -40 C.
Ngni gn vbp vdd vdd pmos_lvt nfin=16 $ 16 uA
Ngnd gn gn vpre vss nmos_lvt nfin=16 $ 1/12 of each NMOS driver
Ngpd gp gp vpre vdd pmos_lvt nfin=16 $ 1/12 of each PMOS driver
Ngpi gp vbn vss vss nmos_lvt nfin=16 $ 16 uA

* output gate switches
Ngnon gno actb gn vdd pmos_lvt nfin=2 $ passes gn, near vdd
Ngnof gno actb vss vss nmos_lvt nfin=4 $ output NMOS off
Ngpon gpo act gp vss nmos_lvt nfin=2 $ passes gp, near vss
Ngpof gpo act vdd vdd pmos_lvt nfin=4 $ output PMOS off

* preset drivers
* Each plate has its own push-pull pair, 12 times the shifter devices and about 150 uA
* idle at tt.
Npc1n vdd gno vc1 vss nmos_lvt nfin=192 $ sources into C1
Npc1p vss gpo vc1 vdd pmos_lvt nfin=192 $ sinks from C1
Npctn vdd gno vctrl vss nmos_lvt nfin=192 $ sources into vctrl
Npctp vss gpo vctrl vdd pmos_lvt nfin=192 $ sinks from vctrl

* standby hold dividers, about 5 uW each
Nhtc hvt holdb vdd vdd pmos_lvt nfin=1 $ divider top switch
Rhtc hvt vctrl {50k*rspread} $ 7 uA divider
Rhbc vctrl hvb {50k*rspread} $ 7 uA divider
Nhbc hvb hold vss vss nmos_lvt nfin=1 $ divider bottom switch
Nht1 h1t holdb vdd vdd pmos_lvt nfin=1 $ divider top switch
Rht1 h1t vc1 {50k*rspread} $ 7 uA divider
Rhb1 vc1 h1b {50k*rspread} $ 7 uA divider
Nhb1 h1b hold vss vss nmos_lvt nfin=1 $ divider bottom switch

* wire load
Cw_enb enb vss {cwire}
Cw_actb actb vss {cwire}
Cw_nand nand vss {cwire}
Cw_act act vss {cwire}
Cw_holdb holdb vss {cwire}
Cw_vbn vbn vss {cwire}
Cw_vbp vbp vss {cwire}
Cw_ns ns vss {cwire}
Cw_nr1 nr1 vss {cwire}
Cw_nr2 nr2 vss {cwire}
Cw_np1 np1 vss {cwire}
Cw_np2 np2 vss {cwire}
Cw_cpr cpr vss {cwire}
Cw_cpx cpx vss {cwire}
Cw_cpt cpt vss {cwire}
Cw_cpt1 cpt1 vss {cwire}
Cw_cpa cpa vss {cwire}
Cw_cpn cpn vss {cwire}
Cw_cpg cpg vss {cwire}
Cw_cpa1 cpa1 vss {cwire}
Cw_cpa2 cpa2 vss {cwire}
Cw_cpa3 cpa3 vss {cwire}
Cw_cpa4 cpa4 vss {cwire}
Cw_cpa5 cpa5 vss {cwire}
Cw_cpa6 cpa6 vss {cwire}
Cw_cpa7 cpa7 vss {cwire}
Cw_cpb1 cpb1 vss {cwire}
Cw_cpb2 cpb2 vss {cwire}
Cw_cpb3 cpb3 vss {cwire}
Cw_cpb4 cpb4 vss {cwire}
Cw_cpb5 cpb5 vss {cwire}
Cw_cpb6 cpb6 vss {cwire}
Cw_cpb7 cpb7 vss {cwire}
Cw_cla1 cla1 vss {cwire}
Cw_cla2 cla2 vss {cwire}
Cw_cla3 cla3 vss {cwire}
Cw_cla4 cla4 vss {cwire}
Cw_cla5 cla5 vss {cwire}
Cw_cla6 cla6 vss {cwire}
Cw_cla7 cla7 vss {cwire}
Cw_clas clas vss {cwire}
Cw_clb1 clb1 vss {cwire}
Cw_clb2 clb2 vss {cwire}
Cw_clb3 clb3 vss {cwire}
Cw_clb4 clb4 vss {cwire}
Cw_clb5 clb5 vss {cwire}
Cw_clb6 clb6 vss {cwire}
Cw_clb7 clb7 vss {cwire}
Cw_clbs clbs vss {cwire}
Cw_cps cps vss {cwire}
Cw_cps1 cps1 vss {cwire}
Cw_cps2 cps2 vss {cwire}
Cw_cps3 cps3 vss {cwire}
Cw_cps4 cps4 vss {cwire}
Cw_cps5 cps5 vss {cwire}
Cw_cps6 cps6 vss {cwire}
Cw_cps7 cps7 vss {cwire}
Cw_cpo cpo vss {cwire}
Cw_cpo1 cpo1 vss {cwire}
Cw_cpo2 cpo2 vss {cwire}
Cw_cpo3 cpo3 vss {cwire}
Cw_cpo4 cpo4 vss {cwire}
Cw_cpo5 cpo5 vss {cwire}
Cw_cpo6 cpo6 vss {cwire}
Cw_cpo7 cpo7 vss {cwire}
Cw_nvco nvco vss {cwire}
Cw_ntdc ntdc vss {cwire}
Cw_sup1 sup1 vss {cwire}
Cw_sup2 sup2 vss {cwire}
Cw_su su vss {cwire}
Cw_vpre vpre vss {cwire}
Cw_nvs nvs vss {cwire}
Cw_nvsw nvsw vss {cwire}
Cw_gn gn vss {cwire}
Cw_gp gp vss {cwire}
Cw_gno gno vss {cwire}
Cw_gpo gpo vss {cwire}
Cw_hvt hvt vss {cwire}
Cw_hvb hvb vss {cwire}
Cw_h1t h1t vss {cwire}
Cw_h1b h1b vss {cwire}
.ends bias
