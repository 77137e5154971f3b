* horvek_phasebuf two-inverter phase buffer, 20 fF plus one detector load
.subckt horvek_phasebuf in out vdd vss
* 3 fins keep the tap node light, and the line's tap loads copy this pair. Its trip point on
* the slow tap edge sets nearly all of the buffer's mismatch. More fins here must go with the
* same change to the tap loads, or tap 0 is loaded differently from the other taps.
Np1 mid in vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n
* 3 fins, same as its pmos
Nn1 mid in vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n
* 18 fins, fan-out of 6, drives 20 fF and a detector input, with little mismatch of its own
Np2 out mid vdd vdd pmos_lvt l=20n nfin=18 asej=1.652e-14 adej=1.652e-14 psej=1040n pdej=1040n
* 18 fins, same as its pmos
Nn2 out mid vss vss nmos_lvt l=20n nfin=18 asej=1.652e-14 adej=1.652e-14 psej=1040n pdej=1040n
Cw1 mid vss {cwire}
.ends horvek_phasebuf
