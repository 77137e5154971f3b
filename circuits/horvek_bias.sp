* horvek_bias split bias: fixed leg from the beta-multiplier plus a degenerated vctrl leg
.subckt horvek_bias vctrl nbias vbn vbp vdd vss
* fixed leg, 4 fins on nbias, about 22 uA at tt, 70% of the stage current at mid-window
Nf vbp nbias vss vss nmos_lvt l=20n nfin=4
* control leg, 8 fins over 9k: the resistor sets the gain, so it stays nearly flat over 0.4 to 0.6 vdd
Nc vbp vctrl cs vss nmos_lvt l=20n nfin=8
* 9k sets the control transconductance near 1/R
Rc cs vss {9k*res_scale}
* pmos diode carries both legs and is vbp
Npd vbp vbp vdd vdd pmos_lvt l=20n nfin=4
* copy into the nmos diode that is vbn
Npm vbn vbp vdd vdd pmos_lvt l=20n nfin=4
* 4 fins, 1:1 with the 4-fin starving nmos of each inverter
Nnd vbn vbn vss vss nmos_lvt l=20n nfin=4
* decaps: vbp to vdd and vbn to vss, so supply ripple leaves each starving vgs alone
Cdp vbp vdd {200f*cap_scale}
Cdn vbn vss {200f*cap_scale}
Cw1 cs vss {cwire}
.ends horvek_bias
