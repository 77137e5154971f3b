horvek_pfd bench: pulse widths, reset pulse and arming at 2.0 GHz

* input driver, an inverter pair as at a phase buffer output
.subckt pfd_drive in out vdd vss
Nn1 mid in vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
Np1 mid in vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
Nn2 out mid vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
Np2 out mid vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
* wire to the detector, sets 10 to 90% edges near 12 ps at tt
Cw out vss 0.5f
.ends pfd_drive

* pump switch input, 4 fins of gate
.subckt pfd_load in vdd vss
Nn1 out in vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
Np1 out in vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
Cw out vss {cwire}
.ends pfd_load

Vdd vdd 0 {vdd}

* cases a and b, fb 20 ps behind and ahead of ref
Varm arm 0 pwl(0 0 100p 0 115p {vdd})
Vearly early 0 pulse(0 {vdd} 200p 15p 15p 235p 500p)
Vlate late 0 pulse(0 {vdd} 220p 15p 15p 235p 500p)

Xref_lag early ref_lag vdd 0 pfd_drive
Xfb_lag late fb_lag vdd 0 pfd_drive
Xlag ref_lag fb_lag arm up_lag dn_lag vdd 0 horvek_pfd
Xup_lag up_lag vdd 0 pfd_load
Xdn_lag dn_lag vdd 0 pfd_load

Xref_lead late ref_lead vdd 0 pfd_drive
Xfb_lead early fb_lead vdd 0 pfd_drive
Xlead ref_lead fb_lead arm up_lead dn_lead vdd 0 horvek_pfd
Xup_lead up_lead vdd 0 pfd_load
Xdn_lead dn_lead vdd 0 pfd_load

* case e, fb 2 ps behind ref, for the dead zone
Vfine fine 0 pulse(0 {vdd} 202p 15p 15p 235p 500p)
Xref_fine early ref_fine vdd 0 pfd_drive
Xfb_fine fine fb_fine vdd 0 pfd_drive
Xfine ref_fine fb_fine arm up_fine dn_fine vdd 0 horvek_pfd
Xup_fine up_fine vdd 0 pfd_load
Xdn_fine dn_fine vdd 0 pfd_load

* case f, the detector driving real pumps with vctrl held at 0.5 vdd, at 0 ps and with fb 2 ps
* late and 2 ps early. Two more pumps with one switch held on give the full up and down currents.
Xbmr nbias vdd 0 horvek_bmr
Cw_nbias nbias 0 {cwire}
Vlate2 late2 0 pulse(0 {vdd} 202p 15p 15p 235p 500p)
Vearly2 early2 0 pulse(0 {vdd} 198p 15p 15p 235p 500p)

Xref_zero early ref_zero vdd 0 pfd_drive
Xfb_zero early fb_zero vdd 0 pfd_drive
Xzero ref_zero fb_zero arm up_zero dn_zero vdd 0 horvek_pfd
Xpump_zero up_zero dn_zero nbias 0 0 0 vctrl_zero lo_zero hi_zero vdd 0 horvek_pump
Vhold_zero vctrl_zero 0 {0.5*vdd}

Xref_plus early ref_plus vdd 0 pfd_drive
Xfb_plus late2 fb_plus vdd 0 pfd_drive
Xplus ref_plus fb_plus arm up_plus dn_plus vdd 0 horvek_pfd
Xpump_plus up_plus dn_plus nbias 0 0 0 vctrl_plus lo_plus hi_plus vdd 0 horvek_pump
Vhold_plus vctrl_plus 0 {0.5*vdd}

Xref_minus early ref_minus vdd 0 pfd_drive
Xfb_minus early2 fb_minus vdd 0 pfd_drive
Xminus ref_minus fb_minus arm up_minus dn_minus vdd 0 horvek_pfd
Xpump_minus up_minus dn_minus nbias 0 0 0 vctrl_minus lo_minus hi_minus vdd 0 horvek_pump
Vhold_minus vctrl_minus 0 {0.5*vdd}

Xpump_up_on vdd 0 nbias 0 0 0 vctrl_up_on lo_up_on hi_up_on vdd 0 horvek_pump
Vhold_up_on vctrl_up_on 0 {0.5*vdd}
Xpump_dn_on 0 vdd nbias 0 0 0 vctrl_dn_on lo_dn_on hi_dn_on vdd 0 horvek_pump
Vhold_dn_on vctrl_dn_on 0 {0.5*vdd}

* cases c and d, the loop closed with the line at 430 ps and at 360 ps against a 500 ps period
* The reference runs from 1000 ps and each line output follows it. Before that, one fb pulse and
* then one ref pulse go by while arming is still low on the armed instances.
Vref_run ref_run 0 pulse(0 {vdd} 1000p 15p 15p 235p 500p)
Vref_once ref_src ref_run pwl(0 0 400p 0 415p {vdd} 500p {vdd} 515p 0)
Vclose_run close_run 0 pulse(0 {vdd} 1430p 15p 15p 235p 500p)
Vclose_once close_src close_run pwl(0 0 200p 0 215p {vdd} 300p {vdd} 315p 0)
Vshort_run short_run 0 pulse(0 {vdd} 1360p 15p 15p 235p 500p)
Vshort_once short_src short_run pwl(0 0 200p 0 215p {vdd} 300p {vdd} 315p 0)

* Armed instances, as the logic closes the loop: arm rises at 700 ps, so the ref edge at 1000 ps
* is ignored and each fb edge pairs with the ref edge after it.
Varm_close arm_close 0 pwl(0 0 700p 0 715p {vdd})
Xref_armed ref_src ref_armed vdd 0 pfd_drive
Xfb_armed close_src fb_armed vdd 0 pfd_drive
Xarmed ref_armed fb_armed arm_close up_armed dn_armed vdd 0 horvek_pfd
Xup_armed up_armed vdd 0 pfd_load
Xdn_armed dn_armed vdd 0 pfd_load

Xref_sarmed ref_src ref_sarmed vdd 0 pfd_drive
Xfb_sarmed short_src fb_sarmed vdd 0 pfd_drive
Xsarmed ref_sarmed fb_sarmed arm_close up_sarmed dn_sarmed vdd 0 horvek_pfd
Xup_sarmed up_sarmed vdd 0 pfd_load
Xdn_sarmed dn_sarmed vdd 0 pfd_load

* Plain instances: arm rises at 50 ps, and the early fb and ref pulses set the arming flop and
* clear both outputs. From 1000 ps on each is an ordinary three-state detector whose first event
* is a ref edge, so it pairs that edge with its own delayed copy.
Varm_plain arm_plain 0 pwl(0 0 50p 0 65p {vdd})
Xref_plain ref_src ref_plain vdd 0 pfd_drive
Xfb_plain close_src fb_plain vdd 0 pfd_drive
Xplain ref_plain fb_plain arm_plain up_plain dn_plain vdd 0 horvek_pfd
Xup_plain up_plain vdd 0 pfd_load
Xdn_plain dn_plain vdd 0 pfd_load

Xref_splain ref_src ref_splain vdd 0 pfd_drive
Xfb_splain short_src fb_splain vdd 0 pfd_drive
Xsplain ref_splain fb_splain arm_plain up_splain dn_splain vdd 0 horvek_pfd
Xup_splain up_splain vdd 0 pfd_load
Xdn_splain dn_splain vdd 0 pfd_load

.option method=trap
.csparam res_run={res_scale}
.csparam cap_run={cap_scale}
.tran 1p 2.8n 0 1p

.control
run
meas tran supply find v(vdd) at=50p
let half = supply/2
let low = supply/10
let high = supply*9/10

* input edges
meas tran edge_rise trig v(ref_lag) val=$&low rise=3 targ v(ref_lag) val=$&high rise=3
meas tran edge_fall trig v(ref_lag) val=$&high fall=3 targ v(ref_lag) val=$&low fall=3

* cases a, b and e, one cycle well after arming
meas tran lag_up_rise when v(up_lag)=$&half rise=1 td=1650p
meas tran lag_up_fall when v(up_lag)=$&half fall=1 td=1650p
meas tran lag_dn_rise when v(dn_lag)=$&half rise=1 td=1650p
meas tran lag_dn_fall when v(dn_lag)=$&half fall=1 td=1650p
meas tran lead_up trig v(up_lead) val=$&half rise=1 td=1650p targ v(up_lead) val=$&half fall=1 td=1650p
meas tran lead_dn trig v(dn_lead) val=$&half rise=1 td=1650p targ v(dn_lead) val=$&half fall=1 td=1650p
meas tran fine_up trig v(up_fine) val=$&half rise=1 td=1650p targ v(up_fine) val=$&half fall=1 td=1650p
meas tran fine_dn trig v(dn_fine) val=$&half rise=1 td=1650p targ v(dn_fine) val=$&half fall=1 td=1650p

* case f, net charge in one cycle, and the full currents
meas tran up_full avg i(vhold_up_on) from=1650p to=2150p
meas tran dn_full avg i(vhold_dn_on) from=1650p to=2150p
meas tran charge_zero integ i(vhold_zero) from=1650p to=2150p
meas tran charge_plus integ i(vhold_plus) from=1650p to=2150p
meas tran charge_minus integ i(vhold_minus) from=1650p to=2150p

* cases c and d, the first three reset cycles after the reference starts
meas tran armed_up1 trig v(up_armed) val=$&half rise=1 td=1400p targ v(up_armed) val=$&half fall=1 td=1400p
meas tran armed_up2 trig v(up_armed) val=$&half rise=2 td=1400p targ v(up_armed) val=$&half fall=2 td=1400p
meas tran armed_up3 trig v(up_armed) val=$&half rise=3 td=1400p targ v(up_armed) val=$&half fall=3 td=1400p
meas tran armed_dn1 trig v(dn_armed) val=$&half rise=1 td=1400p targ v(dn_armed) val=$&half fall=1 td=1400p
meas tran armed_dn2 trig v(dn_armed) val=$&half rise=2 td=1400p targ v(dn_armed) val=$&half fall=2 td=1400p
meas tran armed_dn3 trig v(dn_armed) val=$&half rise=3 td=1400p targ v(dn_armed) val=$&half fall=3 td=1400p
meas tran plain_up1 trig v(up_plain) val=$&half rise=1 td=950p targ v(up_plain) val=$&half fall=1 td=950p
meas tran plain_up2 trig v(up_plain) val=$&half rise=2 td=950p targ v(up_plain) val=$&half fall=2 td=950p
meas tran plain_up3 trig v(up_plain) val=$&half rise=3 td=950p targ v(up_plain) val=$&half fall=3 td=950p
meas tran plain_dn1 trig v(dn_plain) val=$&half rise=1 td=950p targ v(dn_plain) val=$&half fall=1 td=950p
meas tran plain_dn2 trig v(dn_plain) val=$&half rise=2 td=950p targ v(dn_plain) val=$&half fall=2 td=950p
meas tran plain_dn3 trig v(dn_plain) val=$&half rise=3 td=950p targ v(dn_plain) val=$&half fall=3 td=950p
meas tran sarmed_up1 trig v(up_sarmed) val=$&half rise=1 td=1300p targ v(up_sarmed) val=$&half fall=1 td=1300p
meas tran sarmed_up2 trig v(up_sarmed) val=$&half rise=2 td=1300p targ v(up_sarmed) val=$&half fall=2 td=1300p
meas tran sarmed_up3 trig v(up_sarmed) val=$&half rise=3 td=1300p targ v(up_sarmed) val=$&half fall=3 td=1300p
meas tran sarmed_dn1 trig v(dn_sarmed) val=$&half rise=1 td=1300p targ v(dn_sarmed) val=$&half fall=1 td=1300p
meas tran sarmed_dn2 trig v(dn_sarmed) val=$&half rise=2 td=1300p targ v(dn_sarmed) val=$&half fall=2 td=1300p
meas tran sarmed_dn3 trig v(dn_sarmed) val=$&half rise=3 td=1300p targ v(dn_sarmed) val=$&half fall=3 td=1300p
meas tran splain_up1 trig v(up_splain) val=$&half rise=1 td=950p targ v(up_splain) val=$&half fall=1 td=950p
meas tran splain_up2 trig v(up_splain) val=$&half rise=2 td=950p targ v(up_splain) val=$&half fall=2 td=950p
meas tran splain_up3 trig v(up_splain) val=$&half rise=3 td=950p targ v(up_splain) val=$&half fall=3 td=950p
meas tran splain_dn1 trig v(dn_splain) val=$&half rise=1 td=950p targ v(dn_splain) val=$&half fall=1 td=950p
meas tran splain_dn2 trig v(dn_splain) val=$&half rise=2 td=950p targ v(dn_splain) val=$&half fall=2 td=950p
meas tran splain_dn3 trig v(dn_splain) val=$&half rise=3 td=950p targ v(dn_splain) val=$&half fall=3 td=950p

* figures in ps
let input_rise_ps = edge_rise*1e12
let input_fall_ps = edge_fall*1e12
let lag_up_ps = (lag_up_fall - lag_up_rise)*1e12
let lag_dn_ps = (lag_dn_fall - lag_dn_rise)*1e12
let last_rise = (lag_up_rise + lag_dn_rise + abs(lag_up_rise - lag_dn_rise))/2
let first_fall = (lag_up_fall + lag_dn_fall - abs(lag_up_fall - lag_dn_fall))/2
let reset_ps = (first_fall - last_rise)*1e12
let lead_up_ps = lead_up*1e12
let lead_dn_ps = lead_dn*1e12
let fine_net_ps = (fine_up - fine_dn)*1e12
let armed_up_ps = (armed_up1 + armed_up2 + armed_up3)/3*1e12
let armed_dn_ps = (armed_dn1 + armed_dn2 + armed_dn3)/3*1e12
let unarmed_up_ps = plain_up1*1e12
let unarmed_dn_ps = plain_dn1*1e12

* Charge for a 2 ps error against 2 ps of full current. A pump current that has not reached its
* full value when the pulses end gives less, and a dead zone gives none.
let up_gain_pct = 100*(charge_plus - charge_zero)/(2e-12*up_full)
let dn_gain_pct = 100*(charge_zero - charge_minus)/(-2e-12*dn_full)
let zero_charge_fc = charge_zero*1e15

* Pairing, cycle by cycle. Each cycle's up minus dn time is compared, within 10 ps, with the line
* delay D (ref paired with its own copy) or with D - T (fb paired with the next ref).
let right_pairing_armed = (abs((armed_up1 - armed_dn1)*1e12 + 70) lt 10) * (abs((armed_up2 - armed_dn2)*1e12 + 70) lt 10) * (abs((armed_up3 - armed_dn3)*1e12 + 70) lt 10)
let wrong_pairing_unarmed = abs((plain_up1 - plain_dn1)*1e12 - 430) lt 10
let unarmed_wrong_cycles = (abs((plain_up1 - plain_dn1)*1e12 - 430) lt 10) + (abs((plain_up2 - plain_dn2)*1e12 - 430) lt 10) + (abs((plain_up3 - plain_dn3)*1e12 - 430) lt 10)
let short_right_pairing_armed = (abs((sarmed_up1 - sarmed_dn1)*1e12 + 140) lt 10) * (abs((sarmed_up2 - sarmed_dn2)*1e12 + 140) lt 10) * (abs((sarmed_up3 - sarmed_dn3)*1e12 + 140) lt 10)
let short_unarmed_wrong_cycles = (abs((splain_up1 - splain_dn1)*1e12 - 360) lt 10) + (abs((splain_up2 - splain_dn2)*1e12 - 360) lt 10) + (abs((splain_up3 - splain_dn3)*1e12 - 360) lt 10)

print input_rise_ps input_fall_ps
print lag_up_ps lag_dn_ps reset_ps lead_up_ps lead_dn_ps fine_net_ps
print up_gain_pct dn_gain_pct zero_charge_fc
print armed_up_ps armed_dn_ps unarmed_up_ps unarmed_dn_ps
print right_pairing_armed wrong_pairing_unarmed unarmed_wrong_cycles
print short_right_pairing_armed short_unarmed_wrong_cycles

* passive spread that this run saw
echo "res_scale_run = $&res_run"
echo "cap_scale_run = $&cap_run"
.endc

.end
