* horvek_pfd three-state phase-frequency detector with arming

* Static rising-edge flop with D tied high. The master node a is set while clk is low unless rst or
* gb is high, and holds while clk is high, so after a reset that lands while clk is high the next
* output edge waits for clk to go low and rise again. The output q is set by clk rising while a is
* high and cleared while rstb is low. Every gate output is driven in every state, so nothing leaks
* away between edges when hot.
.subckt horvek_pfd_flop clk gb rst rstb q qb vdd vss

* master, a = not(clk.ab + rst + gb)
* minimum, a has the low half period to settle
Nnma1 a clk w vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* minimum
Nnma2 w ab vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* minimum, clears within the reset pulse
Nnma3 a rst vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* minimum, static input
Nnma4 a gb vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* minimum
Npma1 u clk vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* minimum
Npma2 u ab vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* minimum
Npma3 v rst u vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* minimum, static input
Npma4 a gb v vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n

* master feedback
* minimum
Nnmi ab a vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* minimum
Npmi ab a vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n

* slave, qb = not(rstb.(clk.a + q))
* top of the stack, switches last and sets the clock-to-output delay
Nnsl1 qb clk x vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n
* three-high stack, as the clk device
Nnsl2 x a y vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n
* three-high stack, as the clk device
Nnsl3 y rstb vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n
* hold only
Nnsl4 qb q y vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* clears qb and sets the falling edge of the output pulse, 4 fins for a short edge
Npsl1 qb rstb vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n
* hold only
Npsl2 z clk vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* hold only
Npsl3 z a vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* hold only
Npsl4 qb q z vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n

* output inverter
* drives the pump's NAND input (4 fins of gate), the reset gate and its own feedback
Nnso q qb vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n
* as the NMOS, the kit's PMOS is about as strong a fin
Npso q qb vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n

* wire load
Cw1 a vss {cwire}
Cw2 ab vss {cwire}
Cw3 u vss {cwire}
Cw4 v vss {cwire}
Cw5 w vss {cwire}
Cw6 x vss {cwire}
Cw7 y vss {cwire}
Cw8 z vss {cwire}
.ends horvek_pfd_flop

.subckt horvek_pfd ref fb arm up dn vdd vss

* arm inverter
* minimum, static between logic cycles
Nnarm armb arm vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* minimum, static between logic cycles
Nparm armb arm vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n

* arming flop on fb, cleared while arm is low
Xen fb vss armb arm en enb vdd vss horvek_pfd_flop

* The up master stays cleared until en is high, so a ref edge counts only once ref has been low
* after the first fb edge. A rising en while ref is high therefore never makes an up edge.
Xup ref enb rst rstb up upb vdd vss horvek_pfd_flop
Xdn fb vss rst rstb dn dnb vdd vss horvek_pfd_flop

* A copy of the arming flop on ref gives ref the same load as fb.
Xdummy ref vss armb arm dummy dummyb vdd vss horvek_pfd_flop

* reset gate, rstb0 = not(up.dn + armb)
* two-high stack, two fins keep it near an inverter's delay
Nnrs1 rstb0 up s vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
* two-high stack, as above
Nnrs2 s dn vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
* minimum, static input
Nnrs3 rstb0 armb vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* minimum, only the end of reset
Nprs1 t up vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* minimum, only the end of reset
Nprs2 t dn vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* minimum, static input
Nprs3 rstb0 armb t vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n

* Reset path. The overlap of up and down is the gate above, these two inverters, and the slave's
* clear. It must stay long enough for both pump currents to reach their full values, which sets
* its floor at ss (45 ps), and every picosecond of it multiplies the pump's dI/I at lock.
* drives both masters and the next inverter
Nnd3 rst rstb0 vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n
* drives both masters and the next inverter
Npd3 rst rstb0 vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n
* drives both slave stacks and both clear devices (14 fins)
Nnd4 rstb rst vss vss nmos_lvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=338n pdej=338n
* drives both slave stacks and both clear devices
Npd4 rstb rst vdd vdd pmos_lvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=338n pdej=338n

* wire load
Cw1 armb vss {cwire}
Cw2 en vss {cwire}
Cw3 enb vss {cwire}
Cw4 upb vss {cwire}
Cw5 dnb vss {cwire}
Cw6 dummy vss {cwire}
Cw7 dummyb vss {cwire}
Cw8 rstb0 vss {cwire}
Cw9 s vss {cwire}
Cw10 t vss {cwire}
Cw13 rst vss {cwire}
Cw14 rstb vss {cwire}
.ends horvek_pfd
