* horvek_bias split bias: fixed leg from the beta-multiplier plus a degenerated vctrl leg
.subckt horvek_bias vctrl nbias vbn vbp vdd vss
* Fixed leg, 6 fins on nbias, three times the beta-multiplier's 2-fin diode. The bias is
* sized for band 0 to reach 416.7 ps at ss with the junction areas in.
Nf vbp nbias vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=392n pdej=392n
* control leg, 12 fins over 3.6k: the resistor sets the gain, so it stays nearly flat over 0.4 to 0.6 vdd
Nc vbp vctrl cs vss nmos_lvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=716n pdej=716n
* 3.6k sets the control transconductance near 1/R, wide enough that bands overlap at ss
Rc cs vss {3.6k*res_scale}
* pmos diode carries both legs and is vbp, 6 fins for the starving pmos current density
Npd vbp vbp vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=392n pdej=392n
* copy into the nmos diode that is vbn
Npm vbn vbp vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=392n pdej=392n
* 6 fins, 1:1 with the 6-fin starving nmos of each inverter
Nnd vbn vbn vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=392n pdej=392n
* decaps: vbp to vdd and vbn to vss, so supply ripple leaves each starving vgs alone
Cdp vbp vdd {200f*cap_scale}
Cdn vbn vss {200f*cap_scale}
Cw1 cs vss {cwire}
.ends horvek_bias
