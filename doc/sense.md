# Sense blocks

Four small blocks turn the line's timing and the control voltage into bits for the logic. The divide-by-4 (horvek_div4) makes clk_logic from buf0s. Six samplers (horvek_sampler) take taps 2, 3, 5 and 8 and the lock window pair on the rising edge of buf0s and retime them on clk_logic. Two window delays (horvek_window) shift tap 8 and buf0s by w for the window pair, and two clocked comparators (horvek_comp) flag vctrl outside 0.4 to 0.6 vdd. All four run from the macro's vdd and use lvt devices except where noted.

| Block | Ports | Transistors | Other |
|---|---|---|---|
| horvek_comp | inp, inn, clk, out, vdd, vss | 27 | two 5 fF hold capacitors |
| horvek_window | in, out, vdd, vss | 8 | |
| horvek_div4 | clk, clk_logic, vdd, vss | 26 | |
| horvek_sampler | d, clk, clk_logic, q, vdd, vss | 24 | |

## Divider

The divider is a two-bit Johnson counter of TSPC flops behind one clock inverter, so it counts on the falling edge of clk (buf0s). clk_logic therefore rises about half a reference period after the sense flops have taken their bits, and the retiming flops see settled data. A Johnson counter of two bits has only four states and all of them are in the count, so the divider needs no reset. Hand runs forced the two counter nodes and the inner flop nodes into six different states, including mid-rail, and every one divided by exactly 4 from its second clk_logic edge on, at 1.6 and 2.4 GHz and at every corner. clk_logic has a 50% duty cycle and a 4-fin output inverter for the eight samplers, two comparators and the logic's clock root.

In hand runs the divider alone divides correctly from 0.15 GHz (ff, 105 C, 0.665 V) to at least 14 GHz (ss), where the run's 8 ps input edges end the sweep. At the low end the TSPC nodes leak away: at ff, 105 C and 0.665 V it miscounts at 0.1 GHz and works at 0.15 GHz.

Note that the DC operating point of any deck that holds the divider (or a sampler) with the supply already up needs `rshunt=1e10`, because the TSPC nodes have no DC path while the clock stands still.

## Sampler

The sense flop is a TSPC flop clocked by buf0s. Its inverted output goes through a small inverter to a second TSPC flop on clk_logic, whose output drives q through a 2-fin inverter. Both flops are inverting, so q equals d as sampled.

The retiming flop's output node floats for the whole low half of clk_logic. Leakage moves it by under 15 mV in 2 ns even at ff, 105 C and 0.665 V (hand run without the keeper), so it would hold by itself. A weak feedback inverter from q (rvt, 40 nm, one fin) still holds it, for two reasons: q is then static for the logic, and a sense bit taken right on an edge (s8 at lock) settles to a rail in the latch instead of sitting mid-rail in a dynamic node.

A TSPC flop does not sample exactly at its clock edge. For a rising data edge its input node can still fall after clk has risen, so data that arrives up to 7 ps after buf0s at mid-swing is still read as 1 at tt (9 ps at ss, 5 ps at ff, hand run with a 500.5 ps data clock against 500 ps). This offset moves the coarse bits by a negligible share of T, but it moves the lock window. In the macro, early samples tap 8 delayed by w at buf0s, and late samples tap 8 at buf0s delayed by w. With the offset s and the two window delays, a tap 8 edge reads in lock between s - w(early) and s + w(late) of buf0s:

| Corner | s | w on phase8 (early) | w on buf0s (late) | In lock, tap 8 against buf0s |
|---|---|---|---|---|
| tt | +7 ps | 19.8 ps | 17.0 ps | -12.8 to +24.0 ps |
| ss | +9 ps | 26.8 ps | 22.5 ps | -17.8 to +31.5 ps |
| ff | +5 ps | 15.5 ps | 13.7 ps | -10.5 to +18.7 ps |

The window delays here are from a hand run with a phase buffer driving each window, 20 fF on phase8 and only sense loads on buf0s. The table leaves out any skew between buf0 and buf0s, which belongs to the line.

## Lock window delay

Each window delay is two inverter pairs, one fin in the first inverter and two in the others. Rise and fall pass through the same devices in turn and match within about a picosecond. w depends on the input edge, so the early delay on phase8 (20 fF) is 2 to 4 ps longer than the late delay on buf0s. Over the corners w stays between 13.7 ps (ff, buf0s) and 26.8 ps (ss, phase8), inside the 10 to 30 ps that the window pair needs.

## Comparator

The comparator is a strongARM latch with a pmos input pair (slvt, 8 fins), followed by a NOR set-reset latch and an output inverter. The pmos pair suits the 0.28 V input at 0.4 vdd, and slvt devices keep it fast at 0.6 vdd and 0.665 V, where its source-gate voltage is only 0.27 V. The latch evaluates while clk is low and is reset while clk is high, and the set-reset latch holds the decision through the reset. So out changes 30 to 65 ps after clk_logic falls and is steady for the logic's next rising edge, half a cycle later.

The inputs reach the latch through transmission gates (slvt, 2 fins a side) onto 5 fF hold capacitors. The gates conduct while clk is high and open as it falls, just before the tail switch turns on. The latch kicks its input gates by tens of millivolts as it fires, and without the gates that kick lands on a 48k ladder tap on one side and on 200 fF of vctrl on the other (see the failure note "Range comparator: kickback from the ladder tap"). Seen from vctrl, each comparator is a 5 fF capacitor switched in while clk_logic is high. It takes about 0.5 aC a cycle from vctrl (2 to 3 uV a cycle on 200 fF) and leaves 0.17 mV of ripple.

The hand runs drive one input from a 48k, 1 fF source like the pump's comparator ladder and the other from 200 fF like vctrl. A slow ramp of 0.1 mV a cycle at 500 MHz gives the switching point and its hysteresis, and held steps of 5, 3, 2 and 1 mV at 600 MHz give the resolution.

| Corner | Offset at 0.4 vdd | Offset at 0.6 vdd | Hysteresis | Resolved at 600 MHz | Decision |
|---|---|---|---|---|---|
| tt | -1.03 mV | -1.16 mV | under 0.1 mV | 2 mV | 36 to 54 ps |
| ss | -0.76 mV | -0.76 mV | under 0.1 mV | 2 mV | 49 to 65 ps |
| ff | -1.58 mV | -1.69 mV | under 0.1 mV | 3 mV at 0.6 vdd, 2 mV at 0.4 vdd | 28 to 45 ps |

With equal 200 fF sources on both pins the offset is under 0.1 mV (tt at 0.4 vdd, ss at 0.6 vdd), so the offsets above come from the unequal source impedances. The sign is for the ladder on inn and flips for the ladder on inp. ASAP7 has no mismatch models, so the random offset is not simulated. With the kit's 15 mV/sqrt(nfin) for the threshold, the input pair alone gives a sigma of about 7.5 mV, which moves the range thresholds by a few millivolts either way and is larger than the 5 mV resolution.

## Testbench

The divider testbench (benches/divider.sp) runs the real line (horvek_line with its beta-multiplier, a forced band and vctrl, 20 fF on every phase) and clocks everything from the line's buf0s. On buf0s sit the divider, samplers on phases 3, 5 and 8, and a pattern sampler clocked through a window delay, with a 1 fF capacitor for the clock pins of the samplers left out. On clk_logic sit the four samplers, both comparators, 1 fF for the missing sampler pins and a 2-fin inverter for the logic's clock root, and every q and out drives a 1-fin inverter. The line runs from a steady supply and starts from its operating point. The sense blocks have their own supply, which ramps from zero over 500 ps, so the divider starts unpowered in every run. The deck uses trap with a 1 ps maximum step and `rshunt=1e10`.

A calibration first sends one edge through band 0 and one through band 4 at 0.5 vdd. A straight line through the two delays picks the band for each of three runs: the line at 0.7 T at 1.6 GHz, at 1.15 T at 2.0 GHz, and at 1.5 T at 2.4 GHz. At 2.0 GHz, 0.7 T is 350 ps, below band 0 at mid-window at ss (386 ps), so that point runs at 1.6 GHz, and the 1.5 T point at 2.4 GHz keeps the run count at three. Each run is 18 reference cycles. The data source for the pattern sampler repeats 0 0 1 and changes halfway between buf0s edges.

In every run the bench checks, from cycle 5 on, that:

- clk_logic changes only after falling edges of buf0s, rises every fourth edge and falls two edges after each rise,
- the pattern sense flop holds the right bit from the middle to the end of each cycle,
- the retimed bit is right just after each clk_logic rise and still right just before the next,
- both comparators, whose inputs sit 5 mV inside or outside the ladder taps (the side changes from run to run), read right one and a half cycles after each clk_logic fall and still just before the next,
- the retimed s3, s5 and s8 are the same at every clk_logic rise, the measured line delay lies where the decode is clear (0.55 to 0.78 T, 1.03 to 1.30 T and 1.36 to 2.6 T), and the bits match the decode (s8 is not judged at 1.5 T, where tap 8 falls on the buf0s edge).

works is 1 only if the divider, sampler and decode checks pass in all three runs, and comp_works likewise for the comparators. The figures below are from `signoff sim signoff/horvek.toml divider --corner tt` (and ss, ff), on the schematic.

| Figure | tt | ss | ff |
|---|---|---|---|
| line_band0_ps | 338.6 | 386.3 | 278.1 |
| line_band4_ps | 506.1 | 587.4 | 404.6 |
| line_07t (D/T at 1.6 GHz) | 0.659 | 0.690 | 0.707 |
| s3, s5, s8 at 0.7 T | 0 0 1 | 0 0 1 | 0 0 1 |
| line_11t (D/T at 2.0 GHz) | 1.193 | 1.175 | 1.186 |
| s3, s5, s8 at 1.15 T | 0 1 0 | 0 1 0 | 0 1 0 |
| line_15t (D/T at 2.4 GHz) | 1.544 | 1.536 | 1.590 |
| s3, s5 at 1.5 T | 1 1 | 1 1 | 1 1 |
| window_ps (buf0s to the window output) | 18.1 | 24.0 | 14.7 |
| sense_power_uw at 2.0 GHz | 12.2 | 10.7 | 14.7 |
| comp_works | 1 | 1 | 1 |
| works | 1 | 1 | 1 |

sense_power_uw is the supply of the divider, four samplers, one window delay and both comparators. The macro has eight samplers (two of them dummy loads on buf0) and three window delays (one a dummy), a few microwatts more. One corner of this bench takes about 9 CPU-minutes (about half of its 420 transistors are the line's), far over the 1 minute that the plan gives it.
