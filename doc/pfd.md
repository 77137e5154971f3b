# Phase-frequency detector

The detector (horvek_pfd) compares buffered tap 0 (ref) with buffered tap 8 (fb) and drives the charge pump's up and dn switches. It is a three-state detector built from two static flip-flops with D tied high, one clocked by ref and one by fb, and a reset gate that clears both once both outputs are high. A third flop of the same kind, clocked by fb, arms the detector, and a fourth copy on ref only balances the input load. The block has 96 transistors, all LVT at 20 nm length.

```
   arm ──► inv ──► armb ──► clears Xen and Xdummy, holds the reset on

   fb ───► Xen    (D=1) ──► enb ──► holds the Xup master cleared
   ref ──► Xup    (D=1) ─────────────────────► up ──► pump
   fb ───► Xdn    (D=1) ─────────────────────► dn ──► pump
   ref ──► Xdummy (D=1, balances the ref load)

   not(up.dn + armb) ──► inv ──► inv ──► inv ──► rst ──► inv ──► rstb
   (rst clears the Xup and Xdn masters, rstb clears their outputs)
```

## Ports

| Port | Direction | Meaning |
|---|---|---|
| ref | in | buffered tap 0 |
| fb | in | buffered tap 8 |
| arm | in | from the logic, high to let the detector run |
| up | out | high pumps vctrl up (ref leads fb) |
| dn | out | high pumps vctrl down (fb leads ref) |
| vdd, vss | supply | |

## Operation

Each flop has a master node that is set while its clock is low and holds while the clock is high, and an output that is set by the rising clock when the master is set. Both are complex static gates with the output inverter's feedback, so every gate output is driven at all times and nothing depends on stored charge at 105 C. A rising ref sets up about 12 ps later (tt), a rising fb sets dn the same way, and when both are high the reset gate starts the reset. The reset runs through three inverters before it reaches the flops, so the later output stays high for about 40 ps (tt) before both are cleared. Both pump switches are then fully on for that time whatever the phase error, which keeps the detector free of a dead zone. A 2 ps phase error gives 1.95 ps of net up time at tt, and the same within 0.05 ps at ss and ff.

Each output pulse is the phase error plus this reset overlap. With fb 20 ps late, up is 60 ps wide and dn 40 ps at tt, and the two pulses differ by 20.0 ps. The up and dn paths are identical cells with identical loads, and the arming flop on fb is balanced by a copy on ref, so ref and fb each see about 0.5 fF (charge over swing, rising edge, tt). At lock the block draws about 9 uW at tt.

## Arming

While arm is low, the reset gate holds both output flops cleared and the arming flop (Xen) is cleared too. After arm rises, the next rising fb edge sets en, and only then can the up flop's master be set, which also needs ref to be low. A ref edge that is already high when en rises is therefore never taken, and the first ref edge that counts is the one after the first fb edge. From then on the detector is an ordinary three-state detector. The logic closes the loop from the fast edge, where the line is shorter than T, so the first fb edge pairs with the next ref edge and the loop pumps down, as it should.

For example, with the line at 430 ps and T = 500 ps, the armed detector gives dn pulses of 109 ps and up pulses of 39 ps at tt (net 70 ps down) from the very first cycle. Note that the first ref edge counts only if it comes at least about 28 ps (tt) after the first fb edge, the time for en to rise and the master to set. If fb leads ref by less than that when the loop is closed, that ref edge is skipped and the first dn pulse lasts a little over one period. That happens only when the line at the fast edge is within about 28 ps of T, and the long pulse (about 130 mV of vctrl at 50 uA into 200 fF) still moves the line the right way.

The same cell with its arming flop already set behaves as a plain detector, and this is what the Horvek design review (finding R2) warns about. If its first event after closing is a ref edge, it pairs that edge with its own delayed copy, and at D = 430 ps it gives an up pulse of 469 ps at tt. Net of the reset overlap, that one pulse moves vctrl by about 107 mV at 50 uA into 200 fF, most of the 140 mV control window. At D = 430 ps the plain detector then falls into the right pairing by itself, because after each fb edge it cannot accept a new ref edge for about 100 ps (clock to output, reset overlap, reset release and master set), and the next ref edge arrives only 70 ps after fb. With a shorter line (360 ps in the testbench) the wrong pairing holds in every cycle, and the pump drives vctrl up every cycle.

## Testbench

The pfd testbench (benches/pfd.sp) drives every input through its own inverter pair of kit devices from a 15 ps source edge, which gives ref and fb edges of 8 to 18 ps over the corners. Each output is loaded with an inverter of 4 fins, as at a pump switch. Cases a, b and e run with fb 20 ps late, 20 ps early and 2 ps late. Case c closes the loop at D = 430 ps and case d at D = 360 ps, each with one armed instance (arm rises at 700 ps, before the first ref edge at 1000 ps) and one plain instance (arming flop set by an fb pulse at 200 ps and both outputs cleared by a ref pulse at 400 ps). Widths are taken at vdd/2. The armed widths are means over the first three cycles, and the unarmed widths are the first cycle after closing. A pairing figure is 1 when every cycle's up minus dn time is within 10 ps of D - T (armed) or of D (plain, first cycle), and the wrong-cycle counts give how many of the first three cycles paired the plain detector wrongly.

Each column is `signoff sim signoff/horvek.toml pfd --corner X` on the schematic, for the named corner. The run takes about 2 CPU-minutes at tt.

| Figure | tt | ss | ff |
|---|---|---|---|
| input_rise_ps (10 to 90%) | 12.3 | 17.5 | 9.9 |
| input_fall_ps | 9.9 | 13.0 | 8.3 |
| lag_up_ps (a) | 60.0 | 72.7 | 52.5 |
| lag_dn_ps (a) | 39.9 | 52.7 | 32.4 |
| reset_ps (a, overlap of up and dn) | 39.9 | 52.7 | 32.4 |
| lead_up_ps (b) | 39.2 | 51.9 | 31.8 |
| lead_dn_ps (b) | 59.2 | 72.0 | 51.8 |
| fine_net_ps (e, up minus dn at 2 ps) | 1.95 | 1.98 | 1.94 |
| armed_up_ps (c) | 39.2 | 51.9 | 31.8 |
| armed_dn_ps (c) | 109.3 | 122.2 | 101.9 |
| unarmed_up_ps (c) | 468.5 | 481.2 | 461.2 |
| unarmed_dn_ps (c) | 40.5 | 53.9 | 32.8 |
| right_pairing_armed (c) | 1 | 1 | 1 |
| wrong_pairing_unarmed (c) | 1 | 1 | 1 |
| unarmed_wrong_cycles (c, of 3) | 1 | 1 | 1 |
| short_right_pairing_armed (d) | 1 | 1 | 1 |
| short_unarmed_wrong_cycles (d, of 3) | 3 | 3 | 3 |

The reset overlap is 40 ps at tt, inside the 30 to 50 ps target, and spreads from 32 ps (ff) to 53 ps (ss).
