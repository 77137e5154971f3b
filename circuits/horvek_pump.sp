* horvek_pump cascoded charge pump, filter capacitor, reference ladder and preset switch
.subckt horvek_pump up dn nbias preset level0 level1 vctrl ref_lo ref_hi vdd vss

* Bias. The reference sink on nbias sets vbp through the pmos reference stack. The copy stack
* and the nmos reference stack, both 1:1 with the output stacks, carry the full pump current and
* set vbn. Self-cascode stacks set the cascode gates. Every reference stack has a dummy switch held
* on, so it sees the drain voltages of the output stack.

* reference sink, a quarter of the beta-multiplier's diode at its stack depth of eight gates
Nref1 vbp nbias ref_s1 vss nmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1796n pdej=1796n
Nref2 ref_s1 nbias ref_s2 vss nmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1796n pdej=1796n
Nref3 ref_s2 nbias ref_s3 vss nmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1796n pdej=1796n
Nref4 ref_s3 nbias ref_s4 vss nmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1796n pdej=1796n
Nref5 ref_s4 nbias ref_s5 vss nmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1796n pdej=1796n
Nref6 ref_s5 nbias ref_s6 vss nmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1796n pdej=1796n
Nref7 ref_s6 nbias ref_s7 vss nmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1796n pdej=1796n
Nref8 ref_s7 nbias vss vss nmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1796n pdej=1796n

* pmos reference stack, the up stack at 8 to 38 scale. Its mismatch moves both outputs alike.
* source, three gates as the up source
Npref_src1 pref_x vbp pref_s1 vdd pmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1364n pdej=1364n
Npref_src2 pref_s1 vbp pref_s2 vdd pmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1364n pdej=1364n
Npref_src3 pref_s2 vbp vdd vdd pmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1364n pdej=1364n
* dummy switch, held on
Npref_sw pref_y vss pref_x vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n
* cascode, two gates as the up cascode
Npref_cas1 vbp vcp pref_c1 vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n
Npref_cas2 pref_c1 vcp pref_y vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n

* Copy of vbp into the nmos reference stack. It must match the up stack device for device, since
* up against copy is one of the two pairs whose mismatch sets dI/I.
* source, as the up source
Npcopy_src1 pcopy_x vbp pcopy_s1 vdd pmos_lvt l=20n nfin=114 asej=1.047e-13 adej=1.047e-13 psej=6224n pdej=6224n
Npcopy_src2 pcopy_s1 vbp pcopy_s2 vdd pmos_lvt l=20n nfin=114 asej=1.047e-13 adej=1.047e-13 psej=6224n pdej=6224n
Npcopy_src3 pcopy_s2 vbp vdd vdd pmos_lvt l=20n nfin=114 asej=1.047e-13 adej=1.047e-13 psej=6224n pdej=6224n
* held on
Npcopy_sw pcopy_y vss pcopy_x vdd pmos_lvt l=20n nfin=19 asej=1.744e-14 adej=1.744e-14 psej=1094n pdej=1094n
* cascode, as the up cascode
Npcopy_cas1 vbn vcp pcopy_c1 vdd pmos_lvt l=20n nfin=76 asej=6.977e-14 adej=6.977e-14 psej=4172n pdej=4172n
Npcopy_cas2 pcopy_c1 vcp pcopy_y vdd pmos_lvt l=20n nfin=76 asej=6.977e-14 adej=6.977e-14 psej=4172n pdej=4172n

* nmos reference stack, the down stack device for device
* cascode, as the down cascode
Nnref_cas1 vbn vcn nref_c1 vss nmos_lvt l=20n nfin=76 asej=6.977e-14 adej=6.977e-14 psej=4172n pdej=4172n
Nnref_cas2 nref_c1 vcn nref_y vss nmos_lvt l=20n nfin=76 asej=6.977e-14 adej=6.977e-14 psej=4172n pdej=4172n
* held on
Nnref_sw nref_y vdd nref_x vss nmos_lvt l=20n nfin=19 asej=1.744e-14 adej=1.744e-14 psej=1094n pdej=1094n
* source, as the down source
Nnref_src1 nref_x vbn nref_s1 vss nmos_lvt l=20n nfin=114 asej=1.047e-13 adej=1.047e-13 psej=6224n pdej=6224n
Nnref_src2 nref_s1 vbn nref_s2 vss nmos_lvt l=20n nfin=114 asej=1.047e-13 adej=1.047e-13 psej=6224n pdej=6224n
Nnref_src3 nref_s2 vbn vss vss nmos_lvt l=20n nfin=114 asej=1.047e-13 adej=1.047e-13 psej=6224n pdej=6224n

* Cascode gates. A shift of vcn or vcp moves the output source's drain voltage and with it the
* charge that the source's nodes give up at every pulse, which the reference stacks do not see.
* These stacks therefore have four times the gates and fins that the currents and voltages alone
* need, for a sixteenth of the threshold variance.

* nmos cascode gate
* a quarter of the pmos reference current, twelve gates of 24 fins
Npfeed1 vcn vbp pfeed_s1 vdd pmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1364n pdej=1364n
Npfeed2 pfeed_s1 vbp pfeed_s2 vdd pmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1364n pdej=1364n
Npfeed3 pfeed_s2 vbp pfeed_s3 vdd pmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1364n pdej=1364n
Npfeed4 pfeed_s3 vbp pfeed_s4 vdd pmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1364n pdej=1364n
Npfeed5 pfeed_s4 vbp pfeed_s5 vdd pmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1364n pdej=1364n
Npfeed6 pfeed_s5 vbp pfeed_s6 vdd pmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1364n pdej=1364n
Npfeed7 pfeed_s6 vbp pfeed_s7 vdd pmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1364n pdej=1364n
Npfeed8 pfeed_s7 vbp pfeed_s8 vdd pmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1364n pdej=1364n
Npfeed9 pfeed_s8 vbp pfeed_s9 vdd pmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1364n pdej=1364n
Npfeed10 pfeed_s9 vbp pfeed_s10 vdd pmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1364n pdej=1364n
Npfeed11 pfeed_s10 vbp pfeed_s11 vdd pmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1364n pdej=1364n
Npfeed12 pfeed_s11 vbp vdd vdd pmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1364n pdej=1364n
* same current density as the down cascode, so its source sits at ncas_mid, eight gates of 16 fins
Nncas_top1 vcn vcn ncas_t1 vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n
Nncas_top2 ncas_t1 vcn ncas_t2 vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n
Nncas_top3 ncas_t2 vcn ncas_t3 vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n
Nncas_top4 ncas_t3 vcn ncas_t4 vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n
Nncas_top5 ncas_t4 vcn ncas_t5 vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n
Nncas_top6 ncas_t5 vcn ncas_t6 vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n
Nncas_top7 ncas_t6 vcn ncas_t7 vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n
Nncas_top8 ncas_t7 vcn ncas_mid vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n
* half the fins of the top stack, eight gates: about 60 mV across it at tt
Nncas_bot1 ncas_mid vcn ncas_b1 vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n
Nncas_bot2 ncas_b1 vcn ncas_b2 vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n
Nncas_bot3 ncas_b2 vcn ncas_b3 vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n
Nncas_bot4 ncas_b3 vcn ncas_b4 vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n
Nncas_bot5 ncas_b4 vcn ncas_b5 vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n
Nncas_bot6 ncas_b5 vcn ncas_b6 vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n
Nncas_bot7 ncas_b6 vcn ncas_b7 vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n
Nncas_bot8 ncas_b7 vcn vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n

* pmos cascode gate
* about 2.5 uA, a twentieth of the nmos reference, twelve gates of 24 fins
Nnfeed1 vcp vbn nfeed_s1 vss nmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1364n pdej=1364n
Nnfeed2 nfeed_s1 vbn nfeed_s2 vss nmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1364n pdej=1364n
Nnfeed3 nfeed_s2 vbn nfeed_s3 vss nmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1364n pdej=1364n
Nnfeed4 nfeed_s3 vbn nfeed_s4 vss nmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1364n pdej=1364n
Nnfeed5 nfeed_s4 vbn nfeed_s5 vss nmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1364n pdej=1364n
Nnfeed6 nfeed_s5 vbn nfeed_s6 vss nmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1364n pdej=1364n
Nnfeed7 nfeed_s6 vbn nfeed_s7 vss nmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1364n pdej=1364n
Nnfeed8 nfeed_s7 vbn nfeed_s8 vss nmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1364n pdej=1364n
Nnfeed9 nfeed_s8 vbn nfeed_s9 vss nmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1364n pdej=1364n
Nnfeed10 nfeed_s9 vbn nfeed_s10 vss nmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1364n pdej=1364n
Nnfeed11 nfeed_s10 vbn nfeed_s11 vss nmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1364n pdej=1364n
Nnfeed12 nfeed_s11 vbn vss vss nmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1364n pdej=1364n
* same current density as the up cascode, eight gates of 16 fins
Npcas_top1 vcp vcp pcas_t1 vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n
Npcas_top2 pcas_t1 vcp pcas_t2 vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n
Npcas_top3 pcas_t2 vcp pcas_t3 vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n
Npcas_top4 pcas_t3 vcp pcas_t4 vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n
Npcas_top5 pcas_t4 vcp pcas_t5 vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n
Npcas_top6 pcas_t5 vcp pcas_t6 vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n
Npcas_top7 pcas_t6 vcp pcas_t7 vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n
Npcas_top8 pcas_t7 vcp pcas_mid vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n
* half the fins of the top stack, eight gates
Npcas_bot1 pcas_mid vcp pcas_b1 vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n
Npcas_bot2 pcas_b1 vcp pcas_b2 vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n
Npcas_bot3 pcas_b2 vcp pcas_b3 vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n
Npcas_bot4 pcas_b3 vcp pcas_b4 vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n
Npcas_bot5 pcas_b4 vcp pcas_b5 vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n
Npcas_bot6 pcas_b5 vcp pcas_b6 vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n
Npcas_bot7 pcas_b6 vcp pcas_b7 vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n
Npcas_bot8 pcas_b7 vcp vdd vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n

* Bias decoupling. The output stacks kick the bias lines through their gate capacitance on every
* pulse, and about 33 fF a line holds the kick near 10 mV.
* 1000 fins
Ndec_bn vss vbn vss vss nmos_lvt l=20n nfin=1000 asej=9.18e-13 adej=9.18e-13 psej=54068n pdej=54068n
* 1000 fins
Ndec_cn vss vcn vss vss nmos_lvt l=20n nfin=1000 asej=9.18e-13 adej=9.18e-13 psej=54068n pdej=54068n
* 1000 fins
Ndec_bp vdd vbp vdd vdd pmos_lvt l=20n nfin=1000 asej=9.18e-13 adej=9.18e-13 psej=54068n pdej=54068n
* 1000 fins
Ndec_cp vdd vcp vdd vdd pmos_lvt l=20n nfin=1000 asej=9.18e-13 adej=9.18e-13 psej=54068n pdej=54068n

* Output stacks, switch between source and cascode. The source gets only 60 to 90 mV, the knee of
* its curve, so the reference stacks copy that drain voltage and the cascode holds it over the window.
* up source, three gates of 114 fins: the area that the matching needs at the knee's current density
Nup_src1 up_x vbp up_s1 vdd pmos_lvt l=20n nfin=114 asej=1.047e-13 adej=1.047e-13 psej=6224n pdej=6224n
Nup_src2 up_s1 vbp up_s2 vdd pmos_lvt l=20n nfin=114 asej=1.047e-13 adej=1.047e-13 psej=6224n pdej=6224n
Nup_src3 up_s2 vbp vdd vdd pmos_lvt l=20n nfin=114 asej=1.047e-13 adej=1.047e-13 psej=6224n pdej=6224n
* up switch, 19 fins: 20 to 35 mV drop
Nup_sw up_y up_gate up_x vdd pmos_lvt l=20n nfin=19 asej=1.744e-14 adej=1.744e-14 psej=1094n pdej=1094n
* up cascode, two gates of 76 fins: output resistance with about 150 mV across it at ss
Nup_cas1 vctrl vcp up_c1 vdd pmos_lvt l=20n nfin=76 asej=6.977e-14 adej=6.977e-14 psej=4172n pdej=4172n
Nup_cas2 up_c1 vcp up_y vdd pmos_lvt l=20n nfin=76 asej=6.977e-14 adej=6.977e-14 psej=4172n pdej=4172n

* down cascode, two gates of 76 fins
Ndn_cas1 vctrl vcn dn_c1 vss nmos_lvt l=20n nfin=76 asej=6.977e-14 adej=6.977e-14 psej=4172n pdej=4172n
Ndn_cas2 dn_c1 vcn dn_y vss nmos_lvt l=20n nfin=76 asej=6.977e-14 adej=6.977e-14 psej=4172n pdej=4172n
* down switch, 19 fins: 15 to 21 mV drop
Ndn_sw dn_y dn_gate dn_x vss nmos_lvt l=20n nfin=19 asej=1.744e-14 adej=1.744e-14 psej=1094n pdej=1094n
* down source, three gates of 114 fins
Ndn_src1 dn_x vbn dn_s1 vss nmos_lvt l=20n nfin=114 asej=1.047e-13 adej=1.047e-13 psej=6224n pdej=6224n
Ndn_src2 dn_s1 vbn dn_s2 vss nmos_lvt l=20n nfin=114 asej=1.047e-13 adej=1.047e-13 psej=6224n pdej=6224n
Ndn_src3 dn_s2 vbn vss vss nmos_lvt l=20n nfin=114 asej=1.047e-13 adej=1.047e-13 psej=6224n pdej=6224n

* Switch drive. The up path has one stage more than the down path. The last inverters are
* sized so that equal up and down pulses give equal charge, counting the charge on the
* three-gate sources' inner nodes. With the up driver at 3:2 the drift is 0.05 mV a cycle at tt.
* preset inverter, minimum
Npre_p preset_b preset vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* minimum
Npre_n preset_b preset vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n

* up gate, nand with preset_b, 2 fins each
Nup_nand_pa up_nand up vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
* 2 fins
Nup_nand_pb up_nand preset_b vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
* 2 fins
Nup_nand_na up_nand up up_nand_s vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
* 2 fins
Nup_nand_nb up_nand_s preset_b vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
* 2:1, the middle stage
Nup_inv_p up_inv up_nand vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
* 2:1
Nup_inv_n up_inv up_nand vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* drives the 19-fin switch, 3:2 trims the up charge to the down charge
Nup_drv_p up_gate up_inv vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n
* 3:2
Nup_drv_n up_gate up_inv vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n

* down gate, nand with preset_b, 2 fins each
Ndn_nand_pa dn_nand dn vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
* 2 fins
Ndn_nand_pb dn_nand preset_b vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
* 2 fins
Ndn_nand_na dn_nand dn dn_nand_s vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
* 2 fins
Ndn_nand_nb dn_nand_s preset_b vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
* drives the 19-fin switch, 4:2
Ndn_drv_p dn_gate dn_nand vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n
* 4:2
Ndn_drv_n dn_gate dn_nand vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n

* Filter capacitor, stands for a metal finger capacitor. 340 fF keeps the loop under 150 MHz
* at ff, where the delay gain at lock is about 1.6 times that at ss.
Cfilt vctrl vss {340f*cap_scale}

* comparator reference ladder, 200k: 3.5 uA at tt
Rref_top vdd ref_hi {80k*res_scale}
* 40k between the 0.6 and 0.4 vdd taps
Rref_mid ref_hi ref_lo {40k*res_scale}
* 80k puts ref_lo at 0.4 vdd
Rref_bot ref_lo vss {80k*res_scale}

* Preset ladder, 5k, so the selected tap drives the 340 fF filter with about 1.2k. It draws
* 140 uA, so it runs only while preset is high. Its enable comes one and two stages later
* than the preset switch gates, so the switch opens before the ladder collapses.
* delay for the ladder enable, minimum
Npre_d_p preset_d preset_b vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* minimum
Npre_d_n preset_d preset_b vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* minimum
Nladder_en_b_p ladder_en_b preset_d vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* minimum
Nladder_en_b_n ladder_en_b preset_d vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* minimum
Nladder_en_p ladder_en ladder_en_b vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* minimum
Nladder_en_n ladder_en ladder_en_b vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* header, 128 fins: under 10 mV drop at 140 uA
Nladder_head ladder_top ladder_en_b vdd vdd pmos_lvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=6980n pdej=6980n
* 1.8k of 5k puts the closing tap at 0.64 vdd, 0.04 vdd above the range_hi threshold, so a
* dead pump leaves range_hi set beyond the comparator's offset and the loop never reads locked
Rpre_top ladder_top tap_hi {1.8k*res_scale}
* search tap at 0.58 vdd, so a band kept by the search still reaches T with 0.02 vdd to spare
Rpre_srch tap_hi tap_srch {0.3k*res_scale}
* 0.4k down to the 0.5 vdd tap
Rpre_hi tap_srch tap_mid {0.4k*res_scale}
* 0.5k down to the 0.4 vdd tap
Rpre_lo tap_mid tap_lo {0.5k*res_scale}
* 2k, the bottom of the 5k ladder
Rpre_bot tap_lo ladder_bot {2k*res_scale}
* footer, 96 fins: under 10 mV drop
Nladder_foot ladder_bot ladder_en vss vss nmos_lvt l=20n nfin=96 asej=8.813e-14 adej=8.813e-14 psej=5252n pdej=5252n

* Level decode: 0 selects 0.4 vdd, 1 selects 0.5 vdd, 2 selects the 0.64 vdd closing tap and 3 the 0.58 vdd search tap.
* All decode gates are minimum size, as the inputs are static.
* level0 inverter
Nlev0_p level0_b level0 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* minimum
Nlev0_n level0_b level0 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* level1 inverter
Nlev1_p level1_b level1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* minimum
Nlev1_n level1_b level1 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n

* sel_hi = preset and level1 and not level0
Nhi_pa sel_hi_b preset vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* minimum
Nhi_pb sel_hi_b level1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* minimum
Nhi_pc sel_hi_b level0_b vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* minimum
Nhi_na sel_hi_b preset sel_hi_s vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* minimum
Nhi_nb sel_hi_s level1 sel_hi_s2 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* minimum
Nhi_nc sel_hi_s2 level0_b vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* minimum
Nhi_inv_p sel_hi sel_hi_b vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* minimum
Nhi_inv_n sel_hi sel_hi_b vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n

* sel_srch = preset and level1 and level0
Nsrch_pa sel_srch_b preset vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* minimum
Nsrch_pb sel_srch_b level1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* minimum
Nsrch_pc sel_srch_b level0 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* minimum
Nsrch_na sel_srch_b preset sel_srch_s1 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* minimum
Nsrch_nb sel_srch_s1 level1 sel_srch_s2 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* minimum
Nsrch_nc sel_srch_s2 level0 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* minimum
Nsrch_inv_p sel_srch sel_srch_b vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* minimum
Nsrch_inv_n sel_srch sel_srch_b vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n

* sel_mid = preset and not level1 and level0
Nmid_pa sel_mid_b preset vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* minimum
Nmid_pb sel_mid_b level1_b vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* minimum
Nmid_pc sel_mid_b level0 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* minimum
Nmid_na sel_mid_b preset sel_mid_s1 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* minimum
Nmid_nb sel_mid_s1 level1_b sel_mid_s2 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* minimum
Nmid_nc sel_mid_s2 level0 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* minimum
Nmid_inv_p sel_mid sel_mid_b vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* minimum
Nmid_inv_n sel_mid sel_mid_b vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n

* sel_lo = preset and not level1 and not level0
Nlo_pa sel_lo_b preset vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* minimum
Nlo_pb sel_lo_b level1_b vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* minimum
Nlo_pc sel_lo_b level0_b vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* minimum
Nlo_na sel_lo_b preset sel_lo_s1 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* minimum
Nlo_nb sel_lo_s1 level1_b sel_lo_s2 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* minimum
Nlo_nc sel_lo_s2 level0_b vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* minimum
Nlo_inv_p sel_lo sel_lo_b vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* minimum
Nlo_inv_n sel_lo sel_lo_b vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n

* Preset switches, transmission gates of 16 fins a side: about 0.75k at mid-rail at ss
* 16 fins
Nsw_hi_n vctrl sel_hi tap_hi vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n
* 16 fins
Nsw_hi_p vctrl sel_hi_b tap_hi vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n
* 16 fins
Nsw_srch_n vctrl sel_srch tap_srch vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n
* 16 fins
Nsw_srch_p vctrl sel_srch_b tap_srch vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n
* 16 fins
Nsw_mid_n vctrl sel_mid tap_mid vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n
* 16 fins
Nsw_mid_p vctrl sel_mid_b tap_mid vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n
* 16 fins
Nsw_lo_n vctrl sel_lo tap_lo vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n
* 16 fins
Nsw_lo_p vctrl sel_lo_b tap_lo vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n

* Start-up. With no current anywhere vcp sits near vdd and holds every pmos cascode off, and on a
* fast cold ramp the bias loop stayed dead. The sink then pulls vbp low, which turns the pull-up on
* st fully on. Once the nmos reference carries current, vbn holds st low, and the pull-up is a
* 1-fin mirror of the pmos reference (about 0.5 uA).
* pull-up, three gates as the pmos reference source
Nst_up1 st vbp st_u1 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
Nst_up2 st_u1 vbp st_u2 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
Nst_up3 st_u2 vbp vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* releases st once vbn is up
Nst_dn st vbn vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n
* kick device, off in normal operation
Nkick vcp st vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n

* wire load
Cw_tap_srch tap_srch vss {cwire}
Cw_sel_srch sel_srch vss {cwire}
Cw_sel_srch_b sel_srch_b vss {cwire}
Cw_sel_srch_s1 sel_srch_s1 vss {cwire}
Cw_sel_srch_s2 sel_srch_s2 vss {cwire}
Cw_sel_hi_s2 sel_hi_s2 vss {cwire}
Cw_vbp vbp vss {cwire}
Cw_vbn vbn vss {cwire}
Cw_vcp vcp vss {cwire}
Cw_vcn vcn vss {cwire}
Cw_pref_x pref_x vss {cwire}
Cw_pref_y pref_y vss {cwire}
Cw_pcopy_x pcopy_x vss {cwire}
Cw_pcopy_y pcopy_y vss {cwire}
Cw_nref_x nref_x vss {cwire}
Cw_nref_y nref_y vss {cwire}
Cw_ncas_mid ncas_mid vss {cwire}
Cw_pcas_mid pcas_mid vss {cwire}
Cw_up_x up_x vss {cwire}
Cw_up_y up_y vss {cwire}
Cw_dn_x dn_x vss {cwire}
Cw_dn_y dn_y vss {cwire}
Cw_preset_b preset_b vss {cwire}
Cw_up_nand up_nand vss {cwire}
Cw_up_nand_s up_nand_s vss {cwire}
Cw_up_inv up_inv vss {cwire}
Cw_up_gate up_gate vss {cwire}
Cw_dn_nand dn_nand vss {cwire}
Cw_dn_nand_s dn_nand_s vss {cwire}
Cw_dn_gate dn_gate vss {cwire}
Cw_preset_d preset_d vss {cwire}
Cw_ladder_en_b ladder_en_b vss {cwire}
Cw_ladder_en ladder_en vss {cwire}
Cw_ladder_top ladder_top vss {cwire}
Cw_ladder_bot ladder_bot vss {cwire}
Cw_tap_hi tap_hi vss {cwire}
Cw_tap_mid tap_mid vss {cwire}
Cw_tap_lo tap_lo vss {cwire}
Cw_level0_b level0_b vss {cwire}
Cw_level1_b level1_b vss {cwire}
Cw_sel_hi_b sel_hi_b vss {cwire}
Cw_sel_hi_s sel_hi_s vss {cwire}
Cw_sel_hi sel_hi vss {cwire}
Cw_sel_mid_b sel_mid_b vss {cwire}
Cw_sel_mid_s1 sel_mid_s1 vss {cwire}
Cw_sel_mid_s2 sel_mid_s2 vss {cwire}
Cw_sel_mid sel_mid vss {cwire}
Cw_sel_lo_b sel_lo_b vss {cwire}
Cw_sel_lo_s1 sel_lo_s1 vss {cwire}
Cw_sel_lo_s2 sel_lo_s2 vss {cwire}
Cw_sel_lo sel_lo vss {cwire}
Cw_ref_s1 ref_s1 vss {cwire}
Cw_ref_s2 ref_s2 vss {cwire}
Cw_ref_s3 ref_s3 vss {cwire}
Cw_ref_s4 ref_s4 vss {cwire}
Cw_ref_s5 ref_s5 vss {cwire}
Cw_ref_s6 ref_s6 vss {cwire}
Cw_ref_s7 ref_s7 vss {cwire}
Cw_pref_s1 pref_s1 vss {cwire}
Cw_pref_s2 pref_s2 vss {cwire}
Cw_pref_c1 pref_c1 vss {cwire}
Cw_pcopy_s1 pcopy_s1 vss {cwire}
Cw_pcopy_s2 pcopy_s2 vss {cwire}
Cw_pcopy_c1 pcopy_c1 vss {cwire}
Cw_nref_c1 nref_c1 vss {cwire}
Cw_nref_s1 nref_s1 vss {cwire}
Cw_nref_s2 nref_s2 vss {cwire}
Cw_up_s1 up_s1 vss {cwire}
Cw_up_s2 up_s2 vss {cwire}
Cw_up_c1 up_c1 vss {cwire}
Cw_dn_c1 dn_c1 vss {cwire}
Cw_dn_s1 dn_s1 vss {cwire}
Cw_dn_s2 dn_s2 vss {cwire}
Cw_st st vss {cwire}
Cw_st_u1 st_u1 vss {cwire}
Cw_st_u2 st_u2 vss {cwire}
Cw_pfeed_s1 pfeed_s1 vss {cwire}
Cw_pfeed_s2 pfeed_s2 vss {cwire}
Cw_pfeed_s3 pfeed_s3 vss {cwire}
Cw_pfeed_s4 pfeed_s4 vss {cwire}
Cw_pfeed_s5 pfeed_s5 vss {cwire}
Cw_pfeed_s6 pfeed_s6 vss {cwire}
Cw_pfeed_s7 pfeed_s7 vss {cwire}
Cw_pfeed_s8 pfeed_s8 vss {cwire}
Cw_pfeed_s9 pfeed_s9 vss {cwire}
Cw_pfeed_s10 pfeed_s10 vss {cwire}
Cw_pfeed_s11 pfeed_s11 vss {cwire}
Cw_ncas_t1 ncas_t1 vss {cwire}
Cw_ncas_t2 ncas_t2 vss {cwire}
Cw_ncas_t3 ncas_t3 vss {cwire}
Cw_ncas_t4 ncas_t4 vss {cwire}
Cw_ncas_t5 ncas_t5 vss {cwire}
Cw_ncas_t6 ncas_t6 vss {cwire}
Cw_ncas_t7 ncas_t7 vss {cwire}
Cw_ncas_b1 ncas_b1 vss {cwire}
Cw_ncas_b2 ncas_b2 vss {cwire}
Cw_ncas_b3 ncas_b3 vss {cwire}
Cw_ncas_b4 ncas_b4 vss {cwire}
Cw_ncas_b5 ncas_b5 vss {cwire}
Cw_ncas_b6 ncas_b6 vss {cwire}
Cw_ncas_b7 ncas_b7 vss {cwire}
Cw_nfeed_s1 nfeed_s1 vss {cwire}
Cw_nfeed_s2 nfeed_s2 vss {cwire}
Cw_nfeed_s3 nfeed_s3 vss {cwire}
Cw_nfeed_s4 nfeed_s4 vss {cwire}
Cw_nfeed_s5 nfeed_s5 vss {cwire}
Cw_nfeed_s6 nfeed_s6 vss {cwire}
Cw_nfeed_s7 nfeed_s7 vss {cwire}
Cw_nfeed_s8 nfeed_s8 vss {cwire}
Cw_nfeed_s9 nfeed_s9 vss {cwire}
Cw_nfeed_s10 nfeed_s10 vss {cwire}
Cw_nfeed_s11 nfeed_s11 vss {cwire}
Cw_pcas_t1 pcas_t1 vss {cwire}
Cw_pcas_t2 pcas_t2 vss {cwire}
Cw_pcas_t3 pcas_t3 vss {cwire}
Cw_pcas_t4 pcas_t4 vss {cwire}
Cw_pcas_t5 pcas_t5 vss {cwire}
Cw_pcas_t6 pcas_t6 vss {cwire}
Cw_pcas_t7 pcas_t7 vss {cwire}
Cw_pcas_b1 pcas_b1 vss {cwire}
Cw_pcas_b2 pcas_b2 vss {cwire}
Cw_pcas_b3 pcas_b3 vss {cwire}
Cw_pcas_b4 pcas_b4 vss {cwire}
Cw_pcas_b5 pcas_b5 vss {cwire}
Cw_pcas_b6 pcas_b6 vss {cwire}
Cw_pcas_b7 pcas_b7 vss {cwire}
.ends horvek_pump
