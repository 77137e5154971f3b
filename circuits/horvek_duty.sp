* horvek_duty edge detector, set-reset latch and reset drivers of one phase
.subckt horvek_duty tap next_n reset reset_a reset_b q vdd vss

* edge detector, pulse_n low from the rise of tap to the rise of the next tap
* One fin over a phase buffer's input pmos, because the gate's output falls later than an
* inverter's on the tap's rise. With 6 fins every band read 0.2 to 0.7% faster than on two
* buffer inputs, and with 7 within 0.3% at both ends of the line.
Npe_tap pulse_n tap vdd vdd pmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=446n pdej=446n
* ends the pulse, whose trailing edge times nothing
Npe_next pulse_n next_n vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n
* as a phase buffer's input nmos; top of the stack, so the slow tap edge switches it last
Nne_tap pulse_n tap edge vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=392n pdej=392n
* held on through the tap's rise, as wide as the top device
Nne_next edge next_n vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=392n pdej=392n

* Latch, q = not(pulse_n.qn + reset), reset-dominant. The set edge passes the pull-up pair and
* the reset edge a far tap's driver, its wire and the reset nmos, one gate more. The pull-up
* pair, the driver and the reset nmos are sized together so the nominal duty cycle is within
* 0.3 points of 50% at tt, ss and ff at 2.0 GHz and at 1.6 and 2.4 GHz at tt.
* sets q through the series pmos
Npl_set pull pulse_n vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n
* holds q high between pulses
Npl_hold pull qn vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
* series pmos, off while reset is high
Npl_reset q reset pull vdd pmos_lvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=338n pdej=338n
* holds q low between pulses, top of the stack
Nnl_hold q qn hold vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
* bottom of the hold stack, off while the set pulse is low
Nnl_set hold pulse_n vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
* clears q, wide for the reset path's extra gate
Nnl_reset q reset vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=392n pdej=392n
* qn for the hold devices
Npq qn q vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
* as its pmos
Nnq qn q vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n

* Two reset drivers for the latches four taps back, real or spare, so every pulse drives one set
* input and two driver inputs. Each drives a wire four stages long.
* raises its reset wire on the pulse; narrow for the one-gate skew
Npd_a reset_a pulse_n vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n
* releases the reset at the pulse's end
Nnd_a reset_a pulse_n vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
* as the first driver
Npd_b reset_b pulse_n vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n
* as the first driver
Nnd_b reset_b pulse_n vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n

Cw1 pulse_n vss {cwire}
Cw2 edge vss {cwire}
Cw3 pull vss {cwire}
Cw4 hold vss {cwire}
Cw5 qn vss {cwire}
.ends horvek_duty
