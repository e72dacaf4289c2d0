* charge pump
.subckt cp up upb dn dnb en tsign
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15
+ trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30
+ ibias vctrl vdd vss

* bias from the ibias diode
Npin ibias ibias vdd vdd pmos_lvt nfin=10 $ 10 uA at 1 uA a fin, like every current source here
Npmir vbn ibias vdd vdd pmos_lvt nfin=10 $ copies 10 uA into the NMOS diode
Nndio vbn vbn vss vss nmos_lvt nfin=10 $ 1 uA a fin, sets the sink and unit gates
Ntail vbt vbn vss vss nmos_lvt nfin=4 $ 4 uA for the PMOS tail line
Nptio vbt vbt vdd vdd pmos_lvt nfin=4 $ PMOS tail diode, 1 uA a fin

* turn off with en low
Ninvn enb en vss vss nmos_lvt nfin=1 $ static logic, minimum
Ninvp enb en vdd vdd pmos_lvt nfin=1 $ static logic, minimum
Noffn vbn enb vss vss nmos_lvt nfin=2 $ pulls the sink gates and tails off, outlasts the 10 uA mirror
Noffp vbp en vdd vdd pmos_lvt nfin=4 $ pulls the source gates off against the servo output

* main sink and source
Npsrc pu vbp vdd vdd pmos_lvt nfin=100 $ 100 uA at 1 uA a fin, 100 units
Npon pu upb vctrl vdd pmos_lvt nfin=16 $ about 20 mV drop at 100 uA, keeps the source saturated at vdd - 0.15 V
Npoff pu up dummy vdd pmos_lvt nfin=16 $ twin of the output switch
Nnsrc nd vbn vss vss nmos_lvt nfin=100 $ 100 uA at 1 uA a fin, 100 units
Nnon vctrl dn nd vss nmos_lvt nfin=12 $ about 20 mV drop at 100 uA, keeps the sink saturated at 0.15 V
Nnoff dummy dnb nd vss nmos_lvt nfin=12 $ twin of the output switch

* dummy branch follower
* Keep its gain low (4 uA tails): the servo, not this follower, sets the dummy voltage, and a strong
* follower would hide the up/down difference that the servo has to see.
Nfna fna vctrl fnt vss nmos_slvt nfin=8 $ super-low Vt, upper part of the input range
Nfnb dummy dummy fnt vss nmos_slvt nfin=8 $ pair twin
Nfnl fna fna vdd vdd pmos_lvt nfin=2 $ mirror load
Nfnm dummy fna vdd vdd pmos_lvt nfin=2 $ mirror load
Nfnt fnt vbn vss vss nmos_lvt nfin=4 $ 4 uA tail
Nfpa fpa vctrl fpt vdd pmos_slvt nfin=8 $ super-low Vt, lower part of the input range
Nfpb dummy dummy fpt vdd pmos_slvt nfin=8 $ pair twin
Nfpl fpa fpa vss vss nmos_lvt nfin=2 $ mirror load
Nfpm dummy fpa vss vss nmos_lvt nfin=2 $ mirror load
Nfpt fpt vbt vdd vdd pmos_lvt nfin=4 $ 4 uA tail
Cdummy dummy vss {100f*cspread} $ 30 mV for 30 ps of one-sided 100 uA

* up/down servo
* The dummy branch carries both main currents while the pump is idle, so it is the replica of the
* output at the actual vctrl. The servo moves the source gate until the dummy sits on vctrl, which
* leaves the up current equal to the down current there. Its outputs are mirror copies, because
* vbp must swing above the PMOS pair's tail when vctrl is low and below the NMOS pair's when high.
Nsna sna dummy snt vss nmos_slvt nfin=16 $ wide pair for low offset
Nsnb snb vctrl snt vss nmos_slvt nfin=16 $ pair twin
Nsnt snt vbn vss vss nmos_lvt nfin=2 $ 2 uA tail
Nsla sna sna vdd vdd pmos_lvt nfin=2 $ diode load
Nslb snb snb vdd vdd pmos_lvt nfin=2 $ diode load
Nsoa vbp sna vdd vdd pmos_lvt nfin=2 $ output copy
Nsob snm snb vdd vdd pmos_lvt nfin=2 $ copy into the snm mirror
Nsmd snm snm vss vss nmos_lvt nfin=2 $ diode
Nsmo vbp snm vss vss nmos_lvt nfin=2 $ output copy
Nspa spa dummy spt vdd pmos_slvt nfin=16 $ wide pair for low offset
Nspb spb vctrl spt vdd pmos_slvt nfin=16 $ pair twin
Nspt spt vbt vdd vdd pmos_lvt nfin=2 $ 2 uA tail
Nsqa spa spa vss vss nmos_lvt nfin=2 $ diode load
Nsqb spb spb vss vss nmos_lvt nfin=2 $ diode load
Nsra vbp spa vss vss nmos_lvt nfin=2 $ output copy
Nsrb spm spb vss vss nmos_lvt nfin=2 $ copy into the spm mirror
Nspd spm spm vdd vdd pmos_lvt nfin=2 $ diode
Nspo vbp spm vdd vdd pmos_lvt nfin=2 $ output copy
Cservo vbp vdd {1p*cspread} $ dominant pole, servo crossover near 40 MHz

* trim steering, gated by tsign
Ntsn tsignb tsign vss vss nmos_lvt nfin=1 $ static logic, minimum
Ntsp tsignb tsign vdd vdd pmos_lvt nfin=1 $ static logic, minimum
Nugn1 ug up ugx vss nmos_lvt nfin=2 $ nand of up and tsign
Nugn2 ugx tsign vss vss nmos_lvt nfin=2 $ nand
Nugp1 ug up vdd vdd pmos_lvt nfin=2 $ nand
Nugp2 ug tsign vdd vdd pmos_lvt nfin=2 $ nand
Nuhp1 uhx upb vdd vdd pmos_lvt nfin=2 $ nor of upb and tsignb
Nuhp2 uh tsignb uhx vdd pmos_lvt nfin=2 $ nor
Nuhn1 uh upb vss vss nmos_lvt nfin=1 $ nor
Nuhn2 uh tsignb vss vss nmos_lvt nfin=1 $ nor
Ndgp1 dgx dnb vdd vdd pmos_lvt nfin=2 $ nor of dnb and tsign
Ndgp2 dg tsign dgx vdd pmos_lvt nfin=2 $ nor
Ndgn1 dg dnb vss vss nmos_lvt nfin=1 $ nor
Ndgn2 dg tsign vss vss nmos_lvt nfin=1 $ nor
Ndhn1 dh dn dhx vss nmos_lvt nfin=2 $ nand of dn and tsignb
Ndhn2 dhx tsignb vss vss nmos_lvt nfin=2 $ nand
Ndhp1 dh dn vdd vdd pmos_lvt nfin=2 $ nand
Ndhp2 dh tsignb vdd vdd pmos_lvt nfin=2 $ nand
Ntpon tpc ug vctrl vdd pmos_lvt nfin=4 $ carries up to 31 uA
Ntpoff tpc uh tdummy vdd pmos_lvt nfin=4 $ twin
Ntnon vctrl dg tnc vss nmos_lvt nfin=4 $ carries up to 31 uA
Ntnoff tdummy dh tnc vss nmos_lvt nfin=4 $ twin

* trim dummy follower
* The enabled units of the other sign stay on tdummy, so this follower only carries the
* difference of the unit pairs and the trim current that leaves during a pulse.
Ngna gna vctrl gnt vss nmos_slvt nfin=8 $ super-low Vt pair, as the dummy follower
Ngnb tdummy tdummy gnt vss nmos_slvt nfin=8 $ pair twin
Ngnl gna gna vdd vdd pmos_lvt nfin=2 $ mirror load
Ngnm tdummy gna vdd vdd pmos_lvt nfin=2 $ mirror load
Ngnt gnt vbn vss vss nmos_lvt nfin=4 $ 4 uA tail
Ngpa gpa vctrl gpt vdd pmos_slvt nfin=8 $ super-low Vt pair
Ngpb tdummy tdummy gpt vdd pmos_slvt nfin=8 $ pair twin
Ngpl gpa gpa vss vss nmos_lvt nfin=2 $ mirror load
Ngpm tdummy gpa vss vss nmos_lvt nfin=2 $ mirror load
Ngpt gpt vbt vdd vdd pmos_lvt nfin=4 $ 4 uA tail
Ctdummy tdummy vss {200f*cspread} $ 25 mV when 31 units leave for a reset pulse

* trim units, 1 uA each
Nps0 tp0 vbp vdd vdd pmos_lvt nfin=1 $ 1/100 of the main source
Npe0 tp0 trim0 tpc vss nmos_slvt nfin=6 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Nns0 tn0 vbn vss vss nmos_lvt nfin=1 $ 1/100 of the main sink
Nne0 tnc trim0 tn0 vss nmos_lvt nfin=1 $ enable
Nps1 tp1 vbp vdd vdd pmos_lvt nfin=1 $ 1/100 of the main source
Npe1 tp1 trim1 tpc vss nmos_slvt nfin=6 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Nns1 tn1 vbn vss vss nmos_lvt nfin=1 $ 1/100 of the main sink
Nne1 tnc trim1 tn1 vss nmos_lvt nfin=1 $ enable
Nps2 tp2 vbp vdd vdd pmos_lvt nfin=1 $ 1/100 of the main source
Npe2 tp2 trim2 tpc vss nmos_slvt nfin=6 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Nns2 tn2 vbn vss vss nmos_lvt nfin=1 $ 1/100 of the main sink
Nne2 tnc trim2 tn2 vss nmos_lvt nfin=1 $ enable
Nps3 tp3 vbp vdd vdd pmos_lvt nfin=1 $ 1/100 of the main source
Npe3 tp3 trim3 tpc vss nmos_slvt nfin=6 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Nns3 tn3 vbn vss vss nmos_lvt nfin=1 $ 1/100 of the main sink
Nne3 tnc trim3 tn3 vss nmos_lvt nfin=1 $ enable
Nps4 tp4 vbp vdd vdd pmos_lvt nfin=1 $ 1/100 of the main source
Npe4 tp4 trim4 tpc vss nmos_slvt nfin=6 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Nns4 tn4 vbn vss vss nmos_lvt nfin=1 $ 1/100 of the main sink
Nne4 tnc trim4 tn4 vss nmos_lvt nfin=1 $ enable
Nps5 tp5 vbp vdd vdd pmos_lvt nfin=1 $ 1/100 of the main source
Npe5 tp5 trim5 tpc vss nmos_slvt nfin=6 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Nns5 tn5 vbn vss vss nmos_lvt nfin=1 $ 1/100 of the main sink
Nne5 tnc trim5 tn5 vss nmos_lvt nfin=1 $ enable
Nps6 tp6 vbp vdd vdd pmos_lvt nfin=1 $ 1/100 of the main source
Npe6 tp6 trim6 tpc vss nmos_slvt nfin=6 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Nns6 tn6 vbn vss vss nmos_lvt nfin=1 $ 1/100 of the main sink
Nne6 tnc trim6 tn6 vss nmos_lvt nfin=1 $ enable
Nps7 tp7 vbp vdd vdd pmos_lvt nfin=1 $ 1/100 of the main source
Npe7 tp7 trim7 tpc vss nmos_slvt nfin=6 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Nns7 tn7 vbn vss vss nmos_lvt nfin=1 $ 1/100 of the main sink
Nne7 tnc trim7 tn7 vss nmos_lvt nfin=1 $ enable
Nps8 tp8 vbp vdd vdd pmos_lvt nfin=1 $ 1/100 of the main source
Npe8 tp8 trim8 tpc vss nmos_slvt nfin=6 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Nns8 tn8 vbn vss vss nmos_lvt nfin=1 $ 1/100 of the main sink
Nne8 tnc trim8 tn8 vss nmos_lvt nfin=1 $ enable
Nps9 tp9 vbp vdd vdd pmos_lvt nfin=1 $ 1/100 of the main source
Npe9 tp9 trim9 tpc vss nmos_slvt nfin=6 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Nns9 tn9 vbn vss vss nmos_lvt nfin=1 $ 1/100 of the main sink
Nne9 tnc trim9 tn9 vss nmos_lvt nfin=1 $ enable
Nps10 tp10 vbp vdd vdd pmos_lvt nfin=1 $ 1/100 of the main source
Npe10 tp10 trim10 tpc vss nmos_slvt nfin=6 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Nns10 tn10 vbn vss vss nmos_lvt nfin=1 $ 1/100 of the main sink
Nne10 tnc trim10 tn10 vss nmos_lvt nfin=1 $ enable
Nps11 tp11 vbp vdd vdd pmos_lvt nfin=1 $ 1/100 of the main source
Npe11 tp11 trim11 tpc vss nmos_slvt nfin=6 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Nns11 tn11 vbn vss vss nmos_lvt nfin=1 $ 1/100 of the main sink
Nne11 tnc trim11 tn11 vss nmos_lvt nfin=1 $ enable
Nps12 tp12 vbp vdd vdd pmos_lvt nfin=1 $ 1/100 of the main source
Npe12 tp12 trim12 tpc vss nmos_slvt nfin=6 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Nns12 tn12 vbn vss vss nmos_lvt nfin=1 $ 1/100 of the main sink
Nne12 tnc trim12 tn12 vss nmos_lvt nfin=1 $ enable
Nps13 tp13 vbp vdd vdd pmos_lvt nfin=1 $ 1/100 of the main source
Npe13 tp13 trim13 tpc vss nmos_slvt nfin=6 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Nns13 tn13 vbn vss vss nmos_lvt nfin=1 $ 1/100 of the main sink
Nne13 tnc trim13 tn13 vss nmos_lvt nfin=1 $ enable
Nps14 tp14 vbp vdd vdd pmos_lvt nfin=1 $ 1/100 of the main source
Npe14 tp14 trim14 tpc vss nmos_slvt nfin=6 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Nns14 tn14 vbn vss vss nmos_lvt nfin=1 $ 1/100 of the main sink
Nne14 tnc trim14 tn14 vss nmos_lvt nfin=1 $ enable
Nps15 tp15 vbp vdd vdd pmos_lvt nfin=1 $ 1/100 of the main source
Npe15 tp15 trim15 tpc vss nmos_slvt nfin=6 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Nns15 tn15 vbn vss vss nmos_lvt nfin=1 $ 1/100 of the main sink
Nne15 tnc trim15 tn15 vss nmos_lvt nfin=1 $ enable
Nps16 tp16 vbp vdd vdd pmos_lvt nfin=1 $ 1/100 of the main source
Npe16 tp16 trim16 tpc vss nmos_slvt nfin=6 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Nns16 tn16 vbn vss vss nmos_lvt nfin=1 $ 1/100 of the main sink
Nne16 tnc trim16 tn16 vss nmos_lvt nfin=1 $ enable
Nps17 tp17 vbp vdd vdd pmos_lvt nfin=1 $ 1/100 of the main source
Npe17 tp17 trim17 tpc vss nmos_slvt nfin=6 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Nns17 tn17 vbn vss vss nmos_lvt nfin=1 $ 1/100 of the main sink
Nne17 tnc trim17 tn17 vss nmos_lvt nfin=1 $ enable
Nps18 tp18 vbp vdd vdd pmos_lvt nfin=1 $ 1/100 of the main source
Npe18 tp18 trim18 tpc vss nmos_slvt nfin=6 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Nns18 tn18 vbn vss vss nmos_lvt nfin=1 $ 1/100 of the main sink
Nne18 tnc trim18 tn18 vss nmos_lvt nfin=1 $ enable
Nps19 tp19 vbp vdd vdd pmos_lvt nfin=1 $ 1/100 of the main source
Npe19 tp19 trim19 tpc vss nmos_slvt nfin=6 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Nns19 tn19 vbn vss vss nmos_lvt nfin=1 $ 1/100 of the main sink
Nne19 tnc trim19 tn19 vss nmos_lvt nfin=1 $ enable
Nps20 tp20 vbp vdd vdd pmos_lvt nfin=1 $ 1/100 of the main source
Npe20 tp20 trim20 tpc vss nmos_slvt nfin=6 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Nns20 tn20 vbn vss vss nmos_lvt nfin=1 $ 1/100 of the main sink
Nne20 tnc trim20 tn20 vss nmos_lvt nfin=1 $ enable
Nps21 tp21 vbp vdd vdd pmos_lvt nfin=1 $ 1/100 of the main source
Npe21 tp21 trim21 tpc vss nmos_slvt nfin=6 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Nns21 tn21 vbn vss vss nmos_lvt nfin=1 $ 1/100 of the main sink
Nne21 tnc trim21 tn21 vss nmos_lvt nfin=1 $ enable
Nps22 tp22 vbp vdd vdd pmos_lvt nfin=1 $ 1/100 of the main source
Npe22 tp22 trim22 tpc vss nmos_slvt nfin=6 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Nns22 tn22 vbn vss vss nmos_lvt nfin=1 $ 1/100 of the main sink
Nne22 tnc trim22 tn22 vss nmos_lvt nfin=1 $ enable
Nps23 tp23 vbp vdd vdd pmos_lvt nfin=1 $ 1/100 of the main source
Npe23 tp23 trim23 tpc vss nmos_slvt nfin=6 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Nns23 tn23 vbn vss vss nmos_lvt nfin=1 $ 1/100 of the main sink
Nne23 tnc trim23 tn23 vss nmos_lvt nfin=1 $ enable
Nps24 tp24 vbp vdd vdd pmos_lvt nfin=1 $ 1/100 of the main source
Npe24 tp24 trim24 tpc vss nmos_slvt nfin=6 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Nns24 tn24 vbn vss vss nmos_lvt nfin=1 $ 1/100 of the main sink
Nne24 tnc trim24 tn24 vss nmos_lvt nfin=1 $ enable
Nps25 tp25 vbp vdd vdd pmos_lvt nfin=1 $ 1/100 of the main source
Npe25 tp25 trim25 tpc vss nmos_slvt nfin=6 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Nns25 tn25 vbn vss vss nmos_lvt nfin=1 $ 1/100 of the main sink
Nne25 tnc trim25 tn25 vss nmos_lvt nfin=1 $ enable
Nps26 tp26 vbp vdd vdd pmos_lvt nfin=1 $ 1/100 of the main source
Npe26 tp26 trim26 tpc vss nmos_slvt nfin=6 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Nns26 tn26 vbn vss vss nmos_lvt nfin=1 $ 1/100 of the main sink
Nne26 tnc trim26 tn26 vss nmos_lvt nfin=1 $ enable
Nps27 tp27 vbp vdd vdd pmos_lvt nfin=1 $ 1/100 of the main source
Npe27 tp27 trim27 tpc vss nmos_slvt nfin=6 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Nns27 tn27 vbn vss vss nmos_lvt nfin=1 $ 1/100 of the main sink
Nne27 tnc trim27 tn27 vss nmos_lvt nfin=1 $ enable
Nps28 tp28 vbp vdd vdd pmos_lvt nfin=1 $ 1/100 of the main source
Npe28 tp28 trim28 tpc vss nmos_slvt nfin=6 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Nns28 tn28 vbn vss vss nmos_lvt nfin=1 $ 1/100 of the main sink
Nne28 tnc trim28 tn28 vss nmos_lvt nfin=1 $ enable
Nps29 tp29 vbp vdd vdd pmos_lvt nfin=1 $ 1/100 of the main source
Npe29 tp29 trim29 tpc vss nmos_slvt nfin=6 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Nns29 tn29 vbn vss vss nmos_lvt nfin=1 $ 1/100 of the main sink
Nne29 tnc trim29 tn29 vss nmos_lvt nfin=1 $ enable
Nps30 tp30 vbp vdd vdd pmos_lvt nfin=1 $ 1/100 of the main source
Npe30 tp30 trim30 tpc vss nmos_slvt nfin=6 $ enable, wide for 1 uA on 0.2 V of gate drive at vdd - 0.2 V
Nns30 tn30 vbn vss vss nmos_lvt nfin=1 $ 1/100 of the main sink
Nne30 tnc trim30 tn30 vss nmos_lvt nfin=1 $ enable

* wire load of local nets
Cw_vbn vbn vss {cwire}
Cw_vbt vbt vss {cwire}
Cw_enb enb vss {cwire}
Cw_vbp vbp vss {cwire}
Cw_pu pu vss {cwire}
Cw_nd nd vss {cwire}
Cw_dummy dummy vss {cwire}
Cw_fna fna vss {cwire}
Cw_fnt fnt vss {cwire}
Cw_fpa fpa vss {cwire}
Cw_fpt fpt vss {cwire}
Cw_sna sna vss {cwire}
Cw_snb snb vss {cwire}
Cw_snm snm vss {cwire}
Cw_snt snt vss {cwire}
Cw_spa spa vss {cwire}
Cw_spb spb vss {cwire}
Cw_spm spm vss {cwire}
Cw_spt spt vss {cwire}
Cw_tsignb tsignb vss {cwire}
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
Cw_gpa gpa vss {cwire}
Cw_gpt gpt vss {cwire}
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
.ends cp
