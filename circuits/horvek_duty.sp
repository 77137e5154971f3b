* horvek_duty edge detector and set-reset latch of one phase
.subckt horvek_duty tap next_n reset_n pulse_n q vdd vss

* edge detector, pulse_n low from the rise of tap to the rise of the next tap
* Two fins over a phase buffer's input pmos, because the gate's output falls later than an
* inverter's on the tap's rise. With 6 fins every band read 0.4 to 0.85% faster than on two
* buffer inputs, and with 8 within 0.1% at both ends of the line.
Npe_tap pulse_n tap vdd vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n
* ends the pulse, whose trailing edge times nothing
Npe_next pulse_n next_n vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n
* as a phase buffer's input nmos; top of the stack, so the slow tap edge switches it last
Nne_tap pulse_n tap edge vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=392n pdej=392n
* held on through the tap's rise, as wide as the top device
Nne_next edge next_n vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=392n pdej=392n

* Latch, q = nand(pulse_n, qb) and qb = nand(reset_n, q). The set edge passes one gate and the
* reset edge two, so the set pmos is narrow and the reset pmos wide, which puts the nominal duty
* cycle within 0.2 points of 50% at tt and 2.0 GHz. horvek_line_resetload copies the reset gate.
* sets q, narrow for the one-gate skew
Nps_set q pulse_n vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n
* holds q between pulses
Nps_hold q qb vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
* top of the stack that clears q, switched by qb on a reset
Nns_hold q qb set vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n
* held on while the set pulse is over
Nns_set set pulse_n vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n
* raises qb on the reset pulse, wide for the one-gate skew
Npr_reset qb reset_n vdd vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n
* holds qb between pulses
Npr_hold qb q vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
* top of the stack that clears qb, switched by q on a set
Nnr_hold qb q reset vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n
* held on while the reset pulse is over
Nnr_reset reset reset_n vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n

Cw1 edge vss {cwire}
Cw2 qb vss {cwire}
Cw3 set vss {cwire}
Cw4 reset vss {cwire}
.ends horvek_duty
