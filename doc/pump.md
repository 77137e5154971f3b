# Charge pump

The pump block (horvek_pump) holds the loop's charge pump, the 340 fF filter capacitor, the resistor ladder for the range comparators and the preset switch with its level decode. Every transistor is LVT with the kit's 20 nm gate, and a longer device is a series stack of 20 nm gates with the same fins, each shared node carrying its junction areas and its wire load. The pump is cascoded on both sides and biased from the beta-multiplier's nbias, with switches between each current source and its cascode.

```
 vdd ── up source (3 x 114) ── up switch (19) ── up cascode (2 x 76) ──┐
                                                                       ├── vctrl ── 340 fF ── vss
 vss ── dn source (3 x 114) ── dn switch (19) ── dn cascode (2 x 76) ──┘        │
                                                                                ├── preset switches (16 + 16 fins each)
 nbias ─► sink (8 x 32) ─► pmos reference stack ─► vbp ─► copy stack ─► nmos reference stack ─► vbn   ▲
          self-cascode stacks ─► vcp, vcn                                                            │
 preset ladder 5k (on only while preset) ─► taps 0.4 / 0.5 / 0.58 / 0.64 vdd ─────────────────────────┘
 comparator ladder 200k (always on) ─► ref_lo 0.4 vdd, ref_hi 0.6 vdd
```

## Ports

| Port | Direction | Meaning |
|---|---|---|
| up | in | from the detector, high pumps vctrl up |
| dn | in | from the detector, high pumps vctrl down |
| nbias | in | gate of the beta-multiplier's diode |
| preset | in | high ties vctrl to the selected tap and holds both pump switches open |
| level0, level1 | in | preset level, see the decode table |
| vctrl | out | control voltage on the filter capacitor |
| ref_lo | out | 0.4 vdd tap of the comparator ladder |
| ref_hi | out | 0.6 vdd tap of the comparator ladder |
| vdd, vss | supply | |

## Pump

Each output stack is a source of three 20 nm gates of 114 fins, a switch of 19 fins and a cascode of two gates of 76 fins, and carries about 50 uA. At ss the control window leaves 266 mV a stack. We give the source 60 to 90 mV, the switch 15 to 35 mV and the cascode the rest. The source then sits at the knee of its curve, so its mirrors must see the same drain voltage as the output devices, and every reference stack carries a dummy switch held on.

The sink on nbias is a stack of eight 20 nm gates of 32 fins, a quarter of the beta-multiplier's diode at the diode's own stack depth, so the fin ratio sets its current. It sets vbp through the pmos reference stack, which is the up stack at 8 to 38 scale. A copy stack on vbp, device for device the same as the up stack, carries the full pump current into the nmos reference stack, which is device for device the down stack and sets vbn. The cascode gates come from self-cascode stacks, two stacks that share a gate with the lower one half the fins, run at the output devices' current density. Each is fed from vbp or vbn by a stack of twelve 20 nm gates of 24 fins, and the self-cascode stacks are eight gates of 16 fins over eight gates of 8 fins.

### Matching

The loop cancels the up and down currents' difference with a phase offset of the reset overlap times dI/I, so the mirrors are sized for their spread over the seeds. The pmos reference stack and the sink set vbp for the up source and the copy alike, so their mismatch moves both currents together and cancels in dI/I. What is left are two pairs: the up stack against the copy, and the down stack against the nmos reference. This is why the copy and the nmos reference are 1:1 with the outputs while the pmos reference stays small.

At the knee's current density the sources run at a gm/Id of 11 to 17 /V, so only area brings the spread down. With 1:1 single-gate sources of 38 fins the spread was 7.5% sigma at tt, with two gates of 76 fins 3.5%, and with three gates of 114 fins 2.8% (see the failure note "Pump: up and down currents over the seeds"). A stack of N gates of N times the fins has the same current density and the same saturation voltage as one gate, so the stacks cost no headroom. An estimate from the first pump's sensitivities, scaled to the new sizes, puts most of the remaining spread in the sources and about a third in the cascodes.

The spread is measured by a short script, run outside the tree on the working tree of commit 06658f9 (schematic, about 1 CPU-minute a corner), that draws delvtrand (15 mV/sqrt(nfin)) on every device of the pump, one draw a gate, seeds 1 to 20, and reads the up and down currents with vctrl held at 0.4, 0.5 and 0.6 vdd. The beta-multiplier in that run has its diode as a stack of eight 20 nm gates of 128 fins (1.55k), so that the sink mirrors it as it will in the macro. The mean includes the nominal mismatch.

| Corner | dI/I at 0.4 vdd, mean / sigma | at 0.5 vdd | at 0.6 vdd | worst of 20 |
|---|---|---|---|---|
| tt | -0.30% / 2.81% | -1.30% / 2.80% | -2.33% / 2.79% | 9.44% |
| ss | +0.27% / 2.14% | -0.94% / 2.14% | -2.55% / 2.17% | 7.94% |
| ff | -0.40% / 2.87% | -1.49% / 2.86% | -2.58% / 2.83% | 9.79% |

With the detector's reset overlap (34.2 ps at tt, 45.0 ps at ss, 27.7 ps at ff in the pfd bench), four sigma of dI/I at 0.5 vdd gives 3.8 ps at tt, 3.9 ps at ss and 3.2 ps at ff, and 4.3, 4.3 and 3.6 ps with the mean added. That is above the 3 ps we aim for, so the pump alone uses most of the 4 ps that the worst seed may reach. Four-gate sources and three-gate cascodes would bring it to 1.9 to 2.3 ps (see the failure note "Pump: up and down currents over the seeds").

### Pulsed charge

The DC spread above is not the whole story, because in the loop the switches open every cycle. At each pulse the output source's drain and its stack's inner nodes give up the charge they gained while the switch was open, and that charge depends on the source's drain voltage, which the cascode gate sets. A shift of vcn or vcp cancels in DC, since the reference stacks share the cascode gates, but the reference stacks never switch, so in the loop it moves the up or down charge alone. With feeds of three 6-fin gates and self-cascode stacks of 4 and 2 fins, the mismatch bench with shifts on the pump alone gave 2.17 ps sigma of static error at tt, about twice what the DC spread predicts, and the feeds and self-cascode stacks alone gave most of it (see the failure note "Pump: static error over the seeds twice the DC prediction").

The feeds and self-cascode stacks therefore have four times the gates and fins of that design, at the same currents and voltages. With shifts on the pump's devices alone (`--only xpump.*` on the mismatch bench's command, `HORVEK_MISMATCH_WORKERS=2 signoff sim signoff/horvek.toml mismatch --corner tt --at temp=25`, working tree on commit 6c83dd0, schematic, 1237 CPU seconds) the static error over seeds 1 to 20 is now -0.46 ps mean and 0.88 ps sigma, worst -2.00 ps at seed 2. The rest is shared by the output stacks and the switch drive.

With every device of the macro drawn (the bench's own command, `HORVEK_MISMATCH_WORKERS=2 signoff sim signoff/horvek.toml mismatch --corner tt --at temp=25`, working tree on commit 6c83dd0, schematic, 1325 CPU seconds), the static error at tt is -0.49 ps mean and 1.19 ps sigma, worst -3.23 ps at seed 2, so the mean plus four sigma is 5.26 ps against the specification's 8 ps. Before the change these read -0.59 ps, 2.38 ps and 10.1 ps.

### Switching

The switches sit between source and cascode, so the cascode screens vctrl from the switch's own charge. When a switch opens, the source node and the source stack's inner nodes go to the rail, and the cascode source drifts toward its gate voltage less a threshold. All of them are recharged at the next pulse. The up input goes through a NAND with preset_b and two inverters, the down input through a NAND and one inverter, and the last inverters are sized so that equal up and down pulses give equal charge. The three-gate sources hold more charge on their inner nodes than single gates, and with the up driver at 4:4 the drift was 0.42 mV a cycle at tt. At 3:2 it is 0.07 mV at tt and 0.09 mV at ss. The loop cancels a drift with a phase offset of drift x C / I, which is 0.7 ps or less at every corner.

### Start-up

The pump's bias is a self-biased cascode loop. vcp comes from a feed on vbn, and vbn only rises once the copy stack conducts through its cascode, whose gate is vcp. With no current anywhere vcp sits near vdd and holds every pmos cascode off, and after a 1 us supply ramp at ff or at ss and 0 C the loop stayed dead (see the failure note "Pump: bias loop dead after a fast cold ramp"). A start-up branch therefore pulls vcp down while the loop is dead. In that state the sink pulls vbp low, so a pull-up of three 1-fin gates on vbp holds node st high, and a 2-fin kick device on st pulls vcp toward vss. Once the nmos reference carries current, an 8-fin device on vbn holds st low and the kick device is off. The pull-up then mirrors the pmos reference at about 0.5 uA.

### Bias lines

The output stacks kick the bias lines through their gate capacitance at every pulse. Each of vbp, vbn, vcp and vcn has a MOS capacitor of 1000 fins (about 33 fF), nmos to vss for the nmos gates and pmos to vdd for the pmos gates.

## Ladders and preset

The comparator ladder is 200k from vdd to vss (3.5 uA at tt) with taps ref_lo and ref_hi. It is always on. Its taps drive the two range comparators, each of which switches a 5 fF hold capacitor onto its input while clk_logic is high.

The preset has its own ladder of 5k, because a tap must drive the 340 fF filter within a few nanoseconds. The ladder draws 140 uA at tt, so a 128-fin pmos header and a 96-fin nmos footer switch it on only while preset is high. Each tap reaches vctrl through a transmission gate of 16 fins a side (about 0.75k at mid-rail at ss). The closing tap at 0.64 vdd sits 0.04 vdd above the range_hi threshold, so a dead pump leaves range_hi set. The 0.58 vdd tap is where the band search presets vctrl.

| level1 | level0 | vctrl while preset is high |
|---|---|---|
| 0 | 0 | 0.4 vdd |
| 0 | 1 | 0.5 vdd |
| 1 | 0 | 0.64 vdd, the closing tap |
| 1 | 1 | 0.58 vdd, the search tap |

While preset is high the NAND gates hold both pump switches open, whatever up and dn do. The decode gates are minimum size, since level and preset are static between logic cycles. The ladder enable comes one and two inverter stages after the transmission gate drives, so on release the switch opens before the ladder collapses.

## Testbenches

The pump testbench (benches/pump.sp) runs one pump with its own beta-multiplier on separate supplies, and loads vctrl and both taps with 4-fin gates for the comparator inputs. Every bench net carries {cwire}. Two DC sweeps hold vctrl at 0.4, 0.5 and 0.6 vdd through a 1 mOhm resistor and read the current in the holding source, one with up held high and one with dn held high, preset low. The resistor is then opened and a transient starts from vctrl at 0 V. The preset selects the 0.64 vdd closing tap for 6 ns, 0.4 vdd for 6 ns and 0.5 vdd for 6 ns, and is released at 18 ns. From 19 ns, up and dn get the same pulse at 2 GHz, 40 ps wide at half swing with 15 ps edges, through 500 Ohm. The drift is taken over 14 cycles, with vctrl read 50 ps before each pulse.

Settling is measured against the ladder tap that the level selects, read on the tap node itself at the end of each interval, not against vctrl's own end value. A preset that never comes within 1 mV of its tap fails its measure and voids the run, and the project row preset_settles holds the settling time under the 6 ns interval. With the 10k ladder and 8-fin switches of the first design put back, the figure reads 6.02 ns at tt and the row fails.

| Figure | Meaning |
|---|---|
| i_up_uA_040, _050, _060 | up current with vctrl held at 0.4, 0.5 and 0.6 vdd |
| i_dn_uA_040, _050, _060 | down current at the same points |
| mismatch_max_pct | largest abs(Iup - Idn) over their mean at the three points |
| drift_mv_per_cycle | vctrl change a cycle with equal 40 ps pulses, from 0.5 vdd |
| preset_lo_frac, _mid_frac, _hi_frac | vctrl over vdd at the end of each 6 ns preset interval |
| preset_settle_ns | worst time to come within 1 mV of the selected tap (0 V to 0.64, 0.64 to 0.4, 0.4 to 0.5 vdd) |
| preset_off_tap_mv | largest distance of vctrl from its tap at the end of an interval |
| preset_release_mv | vctrl step from the end of the 0.5 vdd preset to 1 ns after release |
| static_uA | pump supply current after release, no pulses |
| pulsing_uA | pump supply current with the pulses |
| preset_uA | pump supply current with preset high |

The bias testbench (benches/bias.sp) also ramps two pumps with the supply, over 1 us and 100 us, each with one switch held on and vctrl held at 0.5 vdd by a source that follows the ramp. pump_started is 1 when both currents reach 90% of their settled values, taken from an operating point on a steady supply, by the end of each ramp, and the settled values are above 10 uA. The project row pump_starts holds it at every corner. The ramps run with 0.5 ns steps (1 us ramp) and 20 ns steps (100 us ramp), because longer steps ended in a time-step abort at nbias at ff.

## Results

The pump bench's columns are `signoff sim signoff/horvek.toml pump --corner X` on the schematic, working tree on commit 06658f9, with the sink drawn as the earlier single 800 nm gate so that it mirrors the beta-multiplier's 800 nm diode of that tree. A corner takes about 1 CPU-minute.

| Figure | tt | ss | ff |
|---|---|---|---|
| i_up_uA_040 | 49.33 | 50.62 | 57.61 |
| i_dn_uA_040 | 49.31 | 50.35 | 57.72 |
| i_up_uA_050 | 49.08 | 50.31 | 57.27 |
| i_dn_uA_050 | 49.57 | 50.69 | 58.03 |
| i_up_uA_060 | 48.77 | 49.65 | 56.89 |
| i_dn_uA_060 | 49.79 | 50.92 | 58.30 |
| mismatch_max_pct | 2.07 | 2.53 | 2.44 |
| drift_mv_per_cycle | 0.075 | 0.094 | -0.028 |
| preset_lo_frac | 0.4022 | 0.4024 | 0.4024 |
| preset_mid_frac | 0.4999 | 0.4991 | 0.5002 |
| preset_hi_frac | 0.6362 | 0.6346 | 0.6370 |
| preset_settle_ns | 4.10 | 5.16 | 2.69 |
| preset_off_tap_mv | 0.16 | 0.26 | 0.07 |
| preset_release_mv | 0.15 | 0.19 | 0.19 |
| static_uA | 70.5 | 71.7 | 82.9 |
| pulsing_uA | 82.7 | 83.4 | 97.0 |
| preset_uA | 207.5 | 179.5 | 262.8 |

The static current is about 38 uA above the first pump's at tt, nearly all of it the copy leg at the full pump current. The single 800 nm sink of these runs matched the beta-multiplier's single 800 nm diode of that tree. The diode and the sink are both stacks of eight 20 nm gates now, and the last table below holds for that design.

The bias bench's figures are `signoff sim signoff/horvek.toml bias --corner X` (and `--at temp=0` at ss) on the schematic, working tree on commit 06658f9, with the same single 800 nm sink.

| Figure | tt | ss | ff | ss, 0 C |
|---|---|---|---|---|
| pump_up_settled_ua | 49.08 | 50.31 | 57.27 | 37.17 |
| pump_dn_settled_ua | 49.57 | 50.69 | 58.03 | 37.37 |
| pump_up_fast_pct (1 us ramp) | 99.90 | 99.60 | 99.99 | 99.51 |
| pump_dn_fast_pct | 99.90 | 99.60 | 99.99 | 99.51 |
| pump_up_slow_pct (100 us ramp) | 100.0 | 100.0 | 100.0 | 100.0 |
| pump_dn_slow_pct | 100.0 | 100.0 | 100.0 | 100.0 |
| pump_started | 1 | 1 | 1 | 1 |
| started | 1 | 1 | 1 | 1 |

A corner takes 36 to 51 CPU seconds.

With the larger feeds and self-cascode stacks (working tree on commit 6c83dd0, schematic), the pump bench and the detector bench read as follows. The pump bench took 109, 111 and 86 CPU seconds and the detector bench 213, 195 and 175. The CI run of commit 848f58b, on the design as it is now, reads every figure of this table to its last digit, and the bias bench there reads settled currents of 50.59 and 51.09 uA at tt, 50.61 and 51.00 uA at ss and 60.39 and 61.20 uA at ff.

| Figure | tt | ss | ff |
|---|---|---|---|
| i_up_uA_050 | 50.58 | 50.60 | 60.39 |
| i_dn_uA_050 | 51.09 | 50.99 | 61.19 |
| mismatch_max_pct | 2.12 | 2.55 | 2.50 |
| drift_mv_per_cycle | 0.046 | 0.058 | -0.053 |
| preset_settle_ns | 4.10 | 5.16 | 2.70 |
| static_uA | 72.4 | 72.1 | 86.9 |
| pfd reset_ps | 34.2 | 45.0 | 27.7 |
| pfd up_gain_pct | 103.7 | 104.6 | 104.9 |
| pfd dn_gain_pct | 101.0 | 103.0 | 101.1 |

The bias bench reads pump_started = 1 at tt, ss and ff, with both fast-ramp currents at 99.95% or more of their settled values (67, 74 and 80 CPU seconds). The loop bench at tt (`signoff sim signoff/horvek.toml loop --corner tt --at cwire=1.5e-16`, 732 CPU seconds) locks with a static error of 0.14 ps, ripple jitter of 3.44 ps and 1.090 mW.

At the crossings, in runs made before the start-up branch was added (it moves only the static current, by about 0.6 uA), the pump bench reads 37.2 uA, 1.5% mismatch, 0.10 mV a cycle of drift and 5.25 ns of preset settling at ss and 0 C, and 73.9 uA, 3.0%, -0.02 mV and 2.97 ns at ff, 105 C and 0.665 V.

With the same sink, the loop bench (`signoff sim signoff/horvek.toml loop --corner X --at cwire=1.5e-16`, schematic) locks at every corner with a static error of 0.40 ps at tt, 0.56 ps at ss and 0.16 ps at ff, ripple jitter of 3.69, 5.83 and 2.96 ps, and 1.085 mW at tt, 115 uW under the specification's 1.2 mW. The model bench (`signoff sim signoff/horvek.toml model --corner X`, model fitted to the schematic) gives a loop bandwidth of 69.5 MHz at tt (61.8 to 70.6 MHz over 1.6 to 2.4 GHz) and 99.7 MHz at ff (96.9 to 111.6 MHz). The planted fault tests/faults/pump_mirror_slip.patch, applied to the committed tree, puts the model bench's bandwidth at tt at 1000 MHz, so loop_bandwidth fails there.

Each operating point in the run needs gmin stepping, and on the way ngspice warns of a singular matrix at the internal nodes of MOS capacitors, the decoupling devices and the bench's gate loads. The stepping completes every time and the log has no error.
