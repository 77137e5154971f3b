# Sense blocks

Four small blocks turn the line's timing and the control voltage into bits for the logic. The divide-by-4 (horvek_div4) makes clk_logic from buf0s. Six samplers (horvek_sampler) take taps 2, 3, 5 and 8 and the lock window pair on the rising edge of buf0s and retime them on clk_logic. The taps reach them through sense2, sense3, sense5 and sense8, phase buffers on the taps that keep the taps' own duty cycle, because the output phases come out of the duty stage's latches. Two window delays (horvek_window) shift sense8 and buf0s by w for the window pair, and two clocked comparators (horvek_comp) flag vctrl outside 0.4 to 0.6 vdd. All four run from the macro's vdd and use lvt devices except where noted.

| Block | Ports | Transistors | Other |
|---|---|---|---|
| horvek_comp | inp, inn, clk, out, vdd, vss | 27 | two 5 fF hold capacitors |
| horvek_window | in, out, vdd, vss | 12 | |
| horvek_div4 | clk, clk_logic, vdd, vss | 26 | |
| horvek_sampler | d, clk, clk_logic, q, vdd, vss | 26 | |

## Divider

The divider is a two-bit Johnson counter of TSPC flops behind one clock inverter, so it counts on the falling edge of clk (buf0s). clk_logic therefore rises about half a reference period after the sense flops have taken their bits, and the retiming flops see settled data. A Johnson counter of two bits has only four states and all of them are in the count, so the divider needs no reset. Hand runs forced the two counter nodes and the inner flop nodes into six different states, including mid-rail, and every one divided by exactly 4 from its second clk_logic edge on, at 1.6 and 2.4 GHz and at every corner. clk_logic has a 50% duty cycle and a 4-fin output inverter for the six samplers, two comparators and the logic's clock root.

In hand runs the divider alone divides correctly from 0.15 GHz (ff, 105 C, 0.665 V) to at least 14 GHz (ss), where the run's 8 ps input edges end the sweep. At the low end the TSPC nodes leak away: at ff, 105 C and 0.665 V it miscounts at 0.1 GHz and works at 0.15 GHz.

Note that the DC operating point of any deck that holds the divider (or a sampler) with the supply already up needs `rshunt=1e10`, because the TSPC nodes have no DC path while the clock stands still.

## Sampler

The sense flop is a TSPC flop clocked by buf0s. Its inverted output goes through a small inverter to a second TSPC flop on clk_logic, whose output drives q through a 2-fin inverter. Both flops are inverting, so q equals d as sampled.

The retiming flop's output node floats for the whole low half of clk_logic. Leakage moves it by under 15 mV in 2 ns even at ff, 105 C and 0.665 V (hand run without the keeper), so it would hold by itself. A weak feedback inverter from q (rvt, one fin, each side two 20 nm gates in series) still holds it, for two reasons: q is then static for the logic, and a sense bit taken right on an edge (s8 at lock) settles to a rail in the latch instead of sitting mid-rail in a dynamic node.

A TSPC flop does not sample exactly at its clock edge. For a rising data edge its input node can still fall after clk has risen, so data that arrives a few picoseconds after buf0s at mid-swing is still read as 1. We call this the sense offset s. It moves the coarse bits by a negligible share of T, but it moves the lock window. In the macro, early samples sense8 delayed by w at buf0s, and late samples sense8 at buf0s delayed by w, while the detector holds phase8 on buf0. phase8 and buf0 come from tap 8 and tap 0 through matched edge detectors, latches and buffers, so at lock tap 8 sits on tap 0 plus T. With k the delay of buf0s from tap 0 less that of sense8 from tap 8, a tap 8 edge reads in lock from s + k - w(early) to w(late) + s + k around that point, and the margins on the two sides are about w(early) - s - k and w(late) + s + k. Both must be at least 20 ps at every corner, so that a loop within the specification's static error always reads in lock.

The sense bench (benches/sense.sp) measures s, k and both window delays at the macro's loads, and it finds the two window edges directly with the early and late samplers, as tap 8 against tap 0. The margins in the table are those edges. The early one agrees with w(early) - s - k within a picosecond. The late flop is clocked by the sharp output of the late window instead of buf0s, so its own offset is smaller than s, and w(late) + s + k overstates the late margin by 1.6 to 4.3 ps. The table below is from the design before the duty stage, with phase8 and buf0 buffered taps and the 19 fF buf0s trim: `signoff sim signoff/horvek.toml sense --corner tt` (and ss, ff), on the schematic, working tree on 1191a43. The keeper's change from 40 nm gates to stacks of two 20 nm gates moved the ff row by 0.3 ps, about the bench's resolution, and left tt and ss as they were.

| Corner | s | w on phase8 (early) | w on buf0s (late) | k | Early margin | Late margin |
|---|---|---|---|---|---|---|
| tt | 8.0 ps | 40.9 ps | 42.0 ps | 0.4 ps | 31.9 ps | 47.8 ps |
| ss | 11.9 ps | 57.2 ps | 58.6 ps | 0.3 ps | 44.1 ps | 66.6 ps |
| ff | 5.8 ps | 30.9 ps | 31.9 ps | 0.5 ps | 24.4 ps | 36.6 ps |

With the duty stage the same bench at tt reads s of 5.6 ps, w of 36.2 ps (early, on sense8) and 37.9 ps (late, on buf0s), k of 0.6 ps, and margins of 30.3 ps early and 44.7 ps late (`signoff sim signoff/horvek.toml sense --corner tt --at temp=25`, schematic of commit 2be313f, 1.0 CPU minute). sense8 carries no receiver, so its edge and the early window are faster and s is smaller than phase8's was. Both margins lose 1.6 and 3.1 ps and stay over 20 ps. The bench has not been run at ss and ff on this design.

Before the duty stage, the trim slows the buf0s edge, which raises s by 2 to 5 ps, and the late margin is now 13 to 23 ps larger than the early one. The smallest margin is the early one at ff. Without the trim the same bench read the late margin at ff as the smallest, 26.6 ps (see the failure note "Lock window: buf0s ahead of buf0"). A centred window would need an early delay a few picoseconds longer than the late one.

## Lock window delay

Each window delay is three inverter pairs. The first four inverters have one fin, which keeps the load on sense8 and buf0s light and makes the delay long, and the last pair has two fins to drive a sampler input. Rise and fall pass through the same devices in turn and match within about a picosecond. w depends on the input edge. buf0s with its trim has a slightly slower edge than phase8, so the late delay is 0.9 to 1.4 ps longer than the early delay. The window is sized for the early margin at ff, the smallest of the six, and is therefore wide at ss.

## Detector loads

buf0 and every phase carry a 20 fF receiver and one detector input, real or dummy. buf0 drives the detector's ref input and phase8 its fb input, and phases 1 to 7 each carry horvek_pfd_load (circuits/horvek_dummies.sp, included by horvek_dll), a copy of the clock devices of the two detector flops that each input drives. Each pair of copies is an inverter, so its drains swing as the flops' do. The sense flops and windows no longer load the phases, since they read the sense copies. horvek_sampler_load and horvek_window_load, the input stages of a sampler and of a window, stay in the sense and divider benches, where they stand for the inputs on sense8 that a bench leaves out.

## Sense clock trim

buf0s drives the clock pins of the s2, s3, s5, s8 and early sense flops, the late window and the divider. sense8 drives the data inputs of s8 and the late flop and the early window, and its first inverter drives the edge detector of tap 7 as well. At lock the detector holds phase8 on buf0 plus T, so the window is centred when sense8 trails buf0s by what phase8 trails buf0. The two copies come out nearly balanced, and a 0.5 fF capacitor on buf0s, scaled by cap_scale (horvek_buf0s_trim, in horvek_dll), takes the rest out. The sense and divider benches instantiate the same subcircuit, so the trim is retuned in one place.

The skew below is sense8 against buf0s less phase8 against buf0, rising edges, from an open-loop deck of horvek_dll at 2.0 GHz (vctrl held at 0.5 vdd, detector not armed, bands 8, 6 and 11 at tt, ss and ff, hand runs on the schematic of commit 027e7b0). Positive means the window sits late.

| Corner | Skew without trim | Skew with 0.5 fF | buf0 from tap 0 | buf0s from tap 0 |
|---|---|---|---|---|
| tt | +0.46 ps | +0.08 ps | 53.4 ps | 19.6 ps |
| ss | +0.35 ps | -0.26 ps | 73.0 ps | 23.9 ps |
| ff | +0.46 ps | +0.20 ps | 41.5 ps | 16.1 ps |

The trim of the design before the duty stage was 19 fF, because buf0s then stood against buf0 with its 20 fF receiver (see the failure note "Lock window: buf0s ahead of buf0").

## Comparator

The comparator is a strongARM latch with a pmos input pair (slvt, 32 fins) and 8-fin cross-coupled pairs, followed by a NOR set-reset latch and an output inverter. The pmos pair suits the 0.28 V input at 0.4 vdd, and slvt devices keep it fast at 0.6 vdd and 0.665 V, where its source-gate voltage is only 0.27 V. The latch evaluates while clk is low and is reset while clk is high, and the set-reset latch holds the decision through the reset. So out changes 30 to 65 ps after clk_logic falls and is steady for the logic's next rising edge, half a cycle later.

The inputs reach the latch through transmission gates (slvt, 2 fins a side) onto 5 fF hold capacitors. The gates conduct while clk is high and open as it falls, just before the tail switch turns on. The latch kicks its input gates by tens of millivolts as it fires, and without the gates that kick lands on a 48k ladder tap on one side and on 200 fF of vctrl on the other (see the failure note "Range comparator: kickback from the ladder tap"). Seen from vctrl, each comparator is a 5 fF capacitor and about 1 fF of input gate switched in while clk_logic is high. On the first comparator, with 8-fin inputs, this took about 0.5 aC a cycle from vctrl (2 to 3 uV a cycle on 200 fF) and left 0.17 mV of ripple.

The hand runs drive one input from a 48k, 1 fF source like the pump's comparator ladder and the other from 200 fF like vctrl. A slow ramp of 0.1 mV a cycle at 500 MHz gives the switching point and its hysteresis, and held steps of 5, 3, 2 and 1 mV at 600 MHz give the resolution.

| Corner | Offset at 0.4 vdd | Offset at 0.6 vdd | Hysteresis | Resolved at 600 MHz | Decision |
|---|---|---|---|---|---|
| tt | -1.03 mV | -1.16 mV | under 0.1 mV | 2 mV | 36 to 54 ps |
| ss | -0.76 mV | -0.76 mV | under 0.1 mV | 2 mV | 49 to 65 ps |
| ff | -1.58 mV | -1.69 mV | under 0.1 mV | 3 mV at 0.6 vdd, 2 mV at 0.4 vdd | 28 to 45 ps |

The table is from the first comparator, whose input pair had 8 fins and its cross-coupled pairs 2 fins. With equal 200 fF sources on both pins its offset was under 0.1 mV (tt at 0.4 vdd, ss at 0.6 vdd), so the offsets above come from the unequal source impedances. The sign is for the ladder on inn and flips for the ladder on inp. On the present sizes a hand run with held inputs, clk at 600 MHz and a bisection to 0.6 mV reads -2.2 mV at 0.6 vdd at tt, ss and ff, and -2.2 mV (tt, ss) to -2.8 mV (ff) at 0.4 vdd, in the same sign. The larger pair takes a larger kick from the latch, which adds about 1 mV to the offset that the unequal sources leave.

ASAP7 has no mismatch models, so the random offset comes from our own draws of 15 mV/sqrt(nfin) on every device of the comparator, from the seed and the instance name. Over 20 seeds at ss and 0.6 vdd the offset's sigma is 5.1 mV (9.7 mV on the first comparator), so 4 sigma is 20 mV against the 26.6 mV between range_hi's tap and the closing tap at 0.665 V (see the failure note "Range comparator: random offset against the closing tap's margin").

## Testbenches

### Divider

The divider testbench (benches/divider.sp) drives taps 0, 3, 5 and 8 of a line of delay D from sources through 200 ohm with 15 ps edges, each into its copy (buf0s, sense3, sense5, sense8) and an edge detector as in the line, so tap k trails tap 0 by kD/8. The first inverters of sense3, sense5 and sense8 drive the edge detectors of taps 2, 4 and 7, and sense8 carries dummies for the early window and the late sampler. On buf0s sit the divider, samplers on sense3, sense5 and sense8, and a pattern sampler clocked through a window delay, with a 1 fF capacitor for the clock pins of s2 and early and the macro's buf0s trim. On clk_logic sit the four samplers, both comparators, 1 fF for the missing sampler pins and a 2-fin inverter for the logic's clock root, and every q and out drives a 1-fin inverter. The sense blocks have their own supply, which ramps from zero over 500 ps, so the divider starts unpowered in every run. The deck uses gear with a 2.5 ps maximum step and `rshunt=1e10`, as the loop deck does.

The line itself is left out, because it is half the devices and the divider row is about the divider, the samplers and the retiming. The loop bench reads the sense bits on the running line at lock at every corner. Three runs set D to 0.7 T at 1.6 GHz, 1.15 T at 2.0 GHz and 1.5 T at 2.4 GHz, 18 reference cycles each. The data source for the pattern sampler repeats 0 0 1 and changes halfway between buf0s edges.

In every run the bench checks, from cycle 5 on, that:

- clk_logic changes only after falling edges of buf0s, rises every fourth edge and falls two edges after each rise,
- the pattern sense flop holds the right bit from the middle to the end of each cycle,
- the retimed bit is right just after each clk_logic rise and still right just before the next,
- both comparators, whose inputs sit 5 mV inside or outside the ladder taps (the side changes from run to run), read right one and a half cycles after each clk_logic fall and still just before the next,
- sense8 trails buf0s by the share of a period that D sets, within 0.05 T, the retimed s3, s5 and s8 are the same at every clk_logic rise, and they match the decode (s5 and s8 are not judged at 1.5 T, where taps 5 and 8 fall near a buf0s edge).

works is 1 only if the divider, sampler and decode checks pass in all three runs, and comp_works likewise for the comparators. A run that aborts leaves a short time axis, and that counts as an error of both kinds. The project row comparators_decide holds comp_works at 1 at every corner. The figures below are from `signoff sim signoff/horvek.toml divider --corner tt` (and ss, ff), on the schematic, working tree on 1191a43 with the 32-fin comparator, before the duty stage, when the bench drove phase buffers with 20 fF and the 19 fF trim.

| Figure | tt | ss | ff |
|---|---|---|---|
| tap8_lag_07t (phase8 after buf0s, share of T, at 1.6 GHz) | 0.699 | 0.699 | 0.699 |
| s3, s5, s8 at 0.7 T | 0 0 1 | 0 0 1 | 0 0 1 |
| tap8_lag_11t (at 2.0 GHz) | 0.149 | 0.149 | 0.149 |
| s3, s5, s8 at 1.15 T | 0 1 0 | 0 1 0 | 0 1 0 |
| tap8_lag_15t (at 2.4 GHz) | 0.499 | 0.499 | 0.499 |
| s3, s5 at 1.5 T | 1 1 | 1 1 | 1 1 |
| window_ps at 2.0 GHz (buf0s to the window output) | 42.7 | 59.0 | 32.7 |
| sense_power_uw at 2.0 GHz | 20.8 | 18.9 | 24.3 |
| comp_works | 1 | 1 | 1 |
| works | 1 | 1 | 1 |
| CPU time of the corner | 1.2 min | 1.6 min | 1.6 min |

With the duty stage the bench at tt reads works = 1 and comp_works = 1, with tap8_lag of 0.699, 0.148 and 0.498 at 0.7 T, 1.15 T and 1.5 T, the bits of the table above, window_ps of 38.6 to 38.9 and sense_power_uw of 16.9 to 20.9 (`signoff sim signoff/horvek.toml divider --corner tt --at temp=25`, schematic of commit 2be313f, 1.1 CPU minutes). The bench has not been run at ss and ff on this design.

Before the duty stage, with the trim on buf0s the phases no longer trail it, and tap8_lag sits within 0.001 T of the line's share at every corner (it read 0.712 to 0.729 at 0.7 T without the trim). The crossing at ss and 0 C (the run of the project row divider_cold within `signoff sim signoff/horvek.toml divider --corner ss`, schematic, 1.6 CPU minutes) also reads works = 1 and comp_works = 1, with s3, s5 and s8 of 0 0 1 at 0.7 T and tap8_lag_07t of 0.699.

A corner takes about 1.5 CPU minutes, against 7 to 10 with the line in the bench, and is still over the 1 minute budgeted for it. sense_power_uw is the supply of the divider, four samplers, one window delay and both comparators at 2.0 GHz. The macro has six samplers and three window delays (one a dummy) and the input-stage dummies, a few microwatts more.

### Sense path

The sense bench (benches/sense.sp) drives tap 0 and three copies of tap 8 from sources through 200 ohm into phase buffers. Tap 0 drives buf0s and an edge detector, and each copy of tap 8 drives its copy of sense8 and an edge detector, as every tap does in the line, while each copy's first inverter drives the edge detector of tap 7. buf0s carries the clock pins of the macro (the s2, s3, s5, s8 and early samplers, the late window and the divider) and the trim. Each copy of sense8 carries the whole load of sense8, with one instance real and the others as dummy loads: the s8 sampler on the first copy, the early window and its sampler on the second, and the late sampler, clocked through the late window, on the third. The lock point is tap 8 on tap 0 plus T, where the detector holds the matched latched outputs, so the margins are read as tap 8 against tap 0 and the bench needs no latch. Nine runs of three reference cycles bisect the three copies' timing side by side, and each run reads the sense flops just after the third buf0s edge. The skews are measured at mid-swing on the nodes, not taken from the sources, and each is resolved to about 0.3 ps. The bench prints s, both w, k, the estimates from them (early_estimate_ps, late_estimate_ps) and the margins, which are the sampler edges. A search that never read both levels prints no figures. A corner takes 2.2 (tt, ff) to 3.5 (ss) CPU minutes.
