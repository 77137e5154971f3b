* horvek_pump cascoded charge pump, filter capacitor, reference ladder and preset switch
.subckt horvek_pump up dn nbias preset level0 level1 vctrl ref_lo ref_hi vdd vss

* Bias. One reference current from nbias sets vbp, a copy of it sets vbn, and two
* self-cascode stacks set the cascode gates. Every reference stack is the output
* stack at 8 to 38 scale, with an always-on dummy switch, so the mirrors see the same
* drain-source voltages as the output devices.

* reference sink, a quarter of the beta-multiplier's diode and its 800 nm gate: about 11 uA
Nref vbp nbias vss vss nmos_lvt l=800n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1796n pdej=1796n

* pmos reference stack
* source, 8 fins: 1.3 uA a fin, same density as the up source
Npref_src pref_x vbp vdd vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n
* dummy switch, held on, 4 fins to match the 19-fin up switch
Npref_sw pref_y vss pref_x vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n
* cascode, 16 fins at 40n to match the up cascode
Npref_cas vbp vcp pref_y vdd pmos_lvt l=40n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n

* copy of the reference into the nmos stack, same sizes as the pmos reference stack
Npcopy_src pcopy_x vbp vdd vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n
* held on
Npcopy_sw pcopy_y vss pcopy_x vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n
* cascode
Npcopy_cas vbn vcp pcopy_y vdd pmos_lvt l=40n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n

* nmos reference stack
* cascode, 16 fins at 40n to match the down cascode
Nnref_cas vbn vcn nref_y vss nmos_lvt l=40n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n
* dummy switch, held on, 4 fins to match the 19-fin down switch
Nnref_sw nref_y vdd nref_x vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n
* source, 8 fins, same density as the down source
Nnref_src nref_x vbn vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n

* nmos cascode gate
* quarter of the reference current
Npfeed vcn vbp vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
* 4 fins at 40n: same current density as the down cascode, so its source sits at ncas_mid
Nncas_top vcn vcn ncas_mid vss nmos_lvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n
* half the fins of the top device: about 60 mV across it at tt
Nncas_bot ncas_mid vcn vss vss nmos_lvt l=40n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n

* pmos cascode gate
* quarter of the reference current
Nnfeed vcp vbn vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
* 4 fins at 40n: same current density as the up cascode
Npcas_top vcp vcp pcas_mid vdd pmos_lvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n
* half the fins of the top device
Npcas_bot pcas_mid vcp vdd vdd pmos_lvt l=40n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n

* Bias decoupling. The output stacks kick the bias lines through their gate
* capacitance on every pulse. About 33 fF a line holds the kick near 10 mV.
* 200 fins at 100n
Ndec_bn vss vbn vss vss nmos_lvt l=100n nfin=200 asej=1.836e-13 adej=1.836e-13 psej=1.087e+04n pdej=1.087e+04n
* 200 fins at 100n
Ndec_cn vss vcn vss vss nmos_lvt l=100n nfin=200 asej=1.836e-13 adej=1.836e-13 psej=1.087e+04n pdej=1.087e+04n
* 200 fins at 100n
Ndec_bp vdd vbp vdd vdd pmos_lvt l=100n nfin=200 asej=1.836e-13 adej=1.836e-13 psej=1.087e+04n pdej=1.087e+04n
* 200 fins at 100n
Ndec_cp vdd vcp vdd vdd pmos_lvt l=100n nfin=200 asej=1.836e-13 adej=1.836e-13 psej=1.087e+04n pdej=1.087e+04n

* Output stacks, switch between source and cascode. The source gets only 60 to 90 mV,
* the knee of its curve at 1.3 uA a fin, so the reference stacks copy that drain voltage
* and the cascode holds it there over the window.
* up source, 4.75 times the reference: 50 uA
Nup_src up_x vbp vdd vdd pmos_lvt l=20n nfin=38 asej=3.488e-14 adej=3.488e-14 psej=2120n pdej=2120n
* up switch, 19 fins: 20 to 35 mV drop
Nup_sw up_y up_gate up_x vdd pmos_lvt l=20n nfin=19 asej=1.744e-14 adej=1.744e-14 psej=1094n pdej=1094n
* up cascode, 76 fins at 40n: output resistance with about 150 mV across it at ss
Nup_cas vctrl vcp up_y vdd pmos_lvt l=40n nfin=76 asej=6.977e-14 adej=6.977e-14 psej=4172n pdej=4172n

* down cascode, 76 fins at 40n
Ndn_cas vctrl vcn dn_y vss nmos_lvt l=40n nfin=76 asej=6.977e-14 adej=6.977e-14 psej=4172n pdej=4172n
* down switch, 19 fins: 15 to 21 mV drop
Ndn_sw dn_y dn_gate dn_x vss nmos_lvt l=20n nfin=19 asej=1.744e-14 adej=1.744e-14 psej=1094n pdej=1094n
* down source, 4.75 times the reference: 50 uA
Ndn_src dn_x vbn vss vss nmos_lvt l=20n nfin=38 asej=3.488e-14 adej=3.488e-14 psej=2120n pdej=2120n

* Switch drive. The up path has one stage more than the down path. The last inverters
* are sized so that equal up and down pulses give equal charge: the up switch is held on
* about 1 ps longer, which makes up for the slower rise of the up current.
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
* drives the 19-fin switch, 4:4 for a fast falling (turn-on) edge
Nup_drv_p up_gate up_inv vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n
* 4:4
Nup_drv_n up_gate up_inv vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n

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
* at ff, where the delay gain at lock is about 1.7 times that at ss.
Cfilt vctrl vss {340f*cap_scale}

* comparator reference ladder, 200k: 3.5 uA at tt
Rref_top vdd ref_hi {80k*res_scale}
* 40k between the 0.6 and 0.4 vdd taps
Rref_mid ref_hi ref_lo {40k*res_scale}
* 80k puts ref_lo at 0.4 vdd
Rref_bot ref_lo vss {80k*res_scale}

* Preset ladder, 10k so the selected tap drives 200 fF with about 2.5k. It draws
* 70 uA, so it runs only while preset is high. Its enable comes one and two stages later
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
* header, 64 fins: under 10 mV drop at 70 uA
Nladder_head ladder_top ladder_en_b vdd vdd pmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=3524n pdej=3524n
* 3.6k of 10k puts the closing tap at 0.64 vdd, 0.04 vdd above the range_hi threshold, so a
* dead pump leaves range_hi set beyond the comparator's offset and the loop never reads locked
Rpre_top ladder_top tap_hi {3.6k*res_scale}
* search tap at 0.58 vdd, so a band kept by the search still reaches T with 0.02 vdd to spare
Rpre_srch tap_hi tap_srch {0.6k*res_scale}
* 0.8k down to the 0.5 vdd tap
Rpre_hi tap_srch tap_mid {0.8k*res_scale}
* 1k down to the 0.4 vdd tap
Rpre_lo tap_mid tap_lo {1k*res_scale}
* 4k, the bottom of the 10k ladder
Rpre_bot tap_lo ladder_bot {4k*res_scale}
* footer, 48 fins: under 10 mV drop
Nladder_foot ladder_bot ladder_en vss vss nmos_lvt l=20n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=2660n pdej=2660n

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

* Preset switches, transmission gates of 8 fins a side: about 1.5k at mid-rail at ss
* 8 fins
Nsw_hi_n vctrl sel_hi tap_hi vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n
* 8 fins
Nsw_hi_p vctrl sel_hi_b tap_hi vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n
* 8 fins
Nsw_srch_n vctrl sel_srch tap_srch vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n
* 8 fins
Nsw_srch_p vctrl sel_srch_b tap_srch vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n
* 8 fins
Nsw_mid_n vctrl sel_mid tap_mid vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n
* 8 fins
Nsw_mid_p vctrl sel_mid_b tap_mid vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n
* 8 fins
Nsw_lo_n vctrl sel_lo tap_lo vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n
* 8 fins
Nsw_lo_p vctrl sel_lo_b tap_lo vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n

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
.ends horvek_pump
