* horvek_phasebuf two-inverter phase buffer, 20 fF plus one detector load
.subckt horvek_phasebuf in out mid vdd vss
* 6 fins, so the trip point on the slow tap edge, which sets nearly all of the buffer's mismatch,
* moves less. The line's tap loads copy this pair, and a change here must go to them too, or
* tap 0 is loaded differently from the other taps.
Np1 mid in vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=392n pdej=392n
* 6 fins, same as its pmos
Nn1 mid in vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=392n pdej=392n
* 18 fins, fan-out of 3, drives 20 fF and a detector input, with little mismatch of its own
Np2 out mid vdd vdd pmos_lvt l=20n nfin=18 asej=1.652e-14 adej=1.652e-14 psej=1040n pdej=1040n
* 18 fins, same as its pmos
Nn2 out mid vss vss nmos_lvt l=20n nfin=18 asej=1.652e-14 adej=1.652e-14 psej=1040n pdej=1040n
Cw1 mid vss {cwire}
.ends horvek_phasebuf
