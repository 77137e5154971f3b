# Phase-frequency detector

The detector (horvek_pfd) compares buf0 (ref) with phase8 (fb), the latched and buffered taps 0 and 8, and drives the charge pump's up and dn switches. It is a three-state detector built from two static flip-flops with D tied high, one clocked by ref and one by fb, and a reset gate that clears both once both outputs are high. A third flop of the same kind, clocked by fb, arms the detector, and a fourth copy on ref only balances the input load. The block has 92 transistors, all LVT at the kit's 20 nm gate.

```
   arm ──► inv ──► armb ──► clears Xen and Xdummy, holds the reset on

   fb ───► Xen    (D=1) ──► enb ──► holds the Xup master cleared
   ref ──► Xup    (D=1) ─────────────────────► up ──► pump
   fb ───► Xdn    (D=1) ─────────────────────► dn ──► pump
   ref ──► Xdummy (D=1, balances the ref load)

   not(up.dn + armb) ──► inv ──► rst ──► inv ──► rstb
   (rst clears the Xup and Xdn masters, rstb clears their outputs)
```

## Ports

| Port | Direction | Meaning |
|---|---|---|
| ref | in | buf0, latched tap 0 |
| fb | in | phase8, latched tap 8 |
| arm | in | from the logic, high to let the detector run |
| up | out | high pumps vctrl up (ref leads fb) |
| dn | out | high pumps vctrl down (fb leads ref) |
| vdd, vss | supply | |

## Operation

Each flop has a master node that is set while its clock is low and holds while the clock is high, and an output that is set by the rising clock when the master is set. Both are complex static gates with the output inverter's feedback, so every gate output is driven at all times and nothing depends on stored charge at 105 C. A rising ref sets up about 17 ps later (tt), a rising fb sets dn the same way, and when both are high the reset gate starts the reset. The reset runs through two inverters to the flops, and the later output stays high for 34 ps at tt (27.7 ps at ff, 45.0 ps at ss) before both are cleared.

This overlap is the shortest we can use. Both pump currents must reach their full values while it lasts, or a small phase error gives less charge than it should, and at the limit none (dead zone). At ss the up current only just reaches its full value inside 45 ps, because the up path has one stage more than the down path and the cascode's source node has to recover first. A longer overlap costs static error, since the loop cancels any up and down current mismatch with a phase offset of the overlap times dI/I. The first detector had two more minimum inverters in the reset path and gave 54.5 ps at tt (see the failure note "PFD: reset overlap longer than the pump needs").

Each output pulse is the phase error plus this reset overlap. With fb 20 ps late, up is about 54 ps wide and dn 34 ps at tt. The up and dn paths are identical cells with identical loads, and the arming flop on fb is balanced by a copy on ref, so ref and fb each see about 0.5 fF (charge over swing, rising edge, tt).

## Arming

While arm is low, the reset gate holds both output flops cleared and the arming flop (Xen) is cleared too. After arm rises, the next rising fb edge sets en, and only then can the up flop's master be set, which also needs ref to be low. A ref edge that is already high when en rises is therefore never taken, and the first ref edge that counts is the one after the first fb edge. From then on the detector is an ordinary three-state detector. The logic closes the loop from the fast edge, where the line is shorter than T, so the first fb edge pairs with the next ref edge and the loop pumps down, as it should.

For example, with the line at 430 ps and T = 500 ps, the armed detector gives dn pulses of 104 ps and up pulses of 34 ps at tt (net 70 ps down) from the very first cycle. Note that the first ref edge counts only if it comes at least about 28 ps (tt) after the first fb edge, the time for en to rise and the master to set. If fb leads ref by less than that when the loop is closed, that ref edge is skipped and the first dn pulse lasts a little over one period. That happens only when the line at the fast edge is within about 28 ps of T, and the long pulse (about 75 mV of vctrl at 50 uA into 340 fF) still moves the line the right way.

The same cell with its arming flop already set behaves as a plain detector, and this is what the Horvek design review (finding R2) warns about. If its first event after closing is a ref edge, it pairs that edge with its own delayed copy, and at D = 430 ps it gives an up pulse of 464 ps at tt. Net of the reset overlap, that one pulse moves vctrl by about 63 mV at 50 uA into 340 fF, nearly half the 140 mV control window. At D = 430 ps the plain detector then falls into the right pairing by itself, because after each fb edge it cannot accept a new ref edge for a while (clock to output, reset overlap, reset release and master set), and the next ref edge arrives only 70 ps after fb. With a shorter line (360 ps in the testbench) the wrong pairing holds in each of the first three cycles at tt and ff and in the first at ss, and each wrong cycle pumps vctrl up.

## Testbench

The pfd testbench (benches/pfd.sp) drives every input through its own inverter pair of kit devices from a 15 ps source edge, which gives ref and fb edges of 10 to 20 ps over the corners. In cases a to e each output is loaded with an inverter of two fins a side, as the pump's NAND input that it drives. Cases a, b and e run with fb 20 ps late, 20 ps early and 2 ps late. Case c closes the loop at D = 430 ps and case d at D = 360 ps, each with one armed instance (arm rises at 700 ps, before the first ref edge at 1000 ps) and one plain instance (arming flop set by an fb pulse at 200 ps and both outputs cleared by a ref pulse at 400 ps). Widths are taken at vdd/2. The armed widths are means over the first three cycles, and the unarmed widths are the first cycle after closing. A pairing figure is 1 when every cycle's up minus dn time is within 10 ps of D - T (armed) or of D (plain, first cycle), and the wrong-cycle counts give how many of the first three cycles paired the plain detector wrongly.

Case f drives real pumps, with their own beta-multiplier, from three more detectors at 0 ps, with fb 2 ps late and with fb 2 ps early. Each pump's vctrl is held at 0.5 vdd by a source, and the charge through that source over one cycle is the pump's net charge. Two more pumps, one with its up switch and one with its down switch held on, give the full currents. The charge for a 2 ps error, less the charge at 0 ps, over 2 ps of full current is up_gain_pct (fb late) and dn_gain_pct (fb early). A figure near 100% means the pump's current is at its full value when the pulses end, and a dead zone would read near 0. The net charge at 0 ps is the offset that the loop cancels with a phase error of that charge over the pump current (0.025 fC at tt in the CI run of commit 848f58b, 0.5 ps).

Each column is `signoff sim signoff/horvek.toml pfd --corner X` on the schematic, working tree on commit 06658f9, with the crossings as `--at temp=0` at ss and `--at temp=105 --at vdd=0.665` at ff. In these runs the pumps' sink is drawn as a single 800 nm gate, because the beta-multiplier's diode in that tree is still one 800 nm device and an eight-gate sink would carry 2.6 times the design current. The run takes about 3 CPU-minutes a corner. The columns other than tt were run before the pump's start-up branch was added, and the tt run repeated with it gives the same figures (zero_charge_fc 0.034).

| Figure | tt | ss | ff | ss, 0 C | ff, 105 C, 0.665 V |
|---|---|---|---|---|---|
| input_rise_ps (10 to 90%) | 14.1 | 20.1 | 11.1 | 16.9 | 13.8 |
| input_fall_ps | 11.6 | 15.5 | 9.6 | 13.7 | 11.4 |
| lag_up_ps (a) | 54.3 | 65.1 | 47.8 | 61.7 | 53.2 |
| lag_dn_ps (a) | 34.2 | 45.0 | 27.7 | 41.7 | 33.1 |
| reset_ps (a, overlap of up and dn) | 34.2 | 45.0 | 27.7 | 41.7 | 33.1 |
| lead_up_ps (b) | 34.0 | 45.4 | 27.2 | 41.8 | 32.7 |
| lead_dn_ps (b) | 54.0 | 65.6 | 47.3 | 61.9 | 52.8 |
| fine_net_ps (e, up minus dn at 2 ps) | 1.98 | 2.00 | 1.97 | 1.96 | 2.01 |
| up_gain_pct (f) | 103.8 | 104.7 | 104.9 | 103.6 | 105.7 |
| dn_gain_pct (f) | 101.0 | 102.9 | 101.2 | 101.9 | 103.6 |
| zero_charge_fc (f) | 0.033 | 0.068 | 0.003 | 0.042 | 0.025 |
| armed_up_ps (c) | 33.9 | 45.4 | 27.2 | 41.8 | 32.7 |
| armed_dn_ps (c) | 104.3 | 116.8 | 97.4 | 112.5 | 103.1 |
| unarmed_up_ps (c) | 464.4 | 476.1 | 457.4 | 472.3 | 463.3 |
| unarmed_dn_ps (c) | 36.1 | 48.6 | 28.8 | 44.4 | 34.9 |
| right_pairing_armed (c) | 1 | 1 | 1 | 1 | 1 |
| wrong_pairing_unarmed (c) | 1 | 1 | 1 | 1 | 1 |
| unarmed_wrong_cycles (c, of 3) | 1 | 1 | 1 | 1 | 1 |
| short_right_pairing_armed (d) | 1 | 1 | 1 | 1 | 1 |
| short_unarmed_wrong_cycles (d, of 3) | 3 | 1 | 3 | 3 | 3 |

On the design as it is now, where the beta-multiplier's diode and the pumps' sink are both stacks of eight 20 nm gates, the CI run of commit 848f58b reads the same overlap at tt, ss and ff (34.2, 45.0 and 27.7 ps), up gains of 103.7, 104.6 and 104.9%, down gains of 101.0, 103.0 and 101.1%, and a net charge at 0 ps of 0.025, 0.054 and -0.002 fC.

The reset overlap spreads from 27.7 ps (ff) to 45.0 ps (ss). A 2 ps error gives between 101% and 106% of 2 ps of full current through the real pump at every corner and crossing, so there is no dead zone, and the net up time at the detector's outputs is within 2% of 2 ps.
