# Charge pump

The pump block (horvek_pump) holds the loop's charge pump, the 200 fF filter capacitor, the resistor ladder for the range comparators and the preset switch with its level decode. It has 82 transistors (all LVT), 7 resistors and the filter capacitor, plus the wire load on each internal net. The pump is cascoded on both sides and biased from the beta-multiplier's nbias, with switches between each current source and its cascode.

```
 vdd ── up source (38) ── up switch (19) ── up cascode (76, 40n) ──┐
                                                                  ├── vctrl ── 200 fF ── vss
 vss ── dn source (38) ── dn switch (19) ── dn cascode (76, 40n) ──┘        │
                                                                           ├── preset switches (8 + 8 fins each)
 nbias ─► 2-fin sink ─► pmos reference stack ─► vbp ─► copy ─► nmos stack ─► vbn      ▲
          self-cascode stacks ─► vcp, vcn                                             │
 preset ladder 10k (on only while preset) ─► taps 0.4 / 0.5 / 0.58 / 0.6 vdd ─────────┘
 comparator ladder 200k (always on) ─► ref_lo 0.4 vdd, ref_hi 0.6 vdd
```

## Ports

| Port | Direction | Meaning |
|---|---|---|
| up | in | from the detector, high pumps vctrl up |
| dn | in | from the detector, high pumps vctrl down |
| nbias | in | gate of the beta-multiplier's 2-fin diode, about 11 uA a 2-fin device |
| preset | in | high ties vctrl to the selected tap and holds both pump switches open |
| level0, level1 | in | preset level, see the decode table |
| vctrl | out | control voltage on the filter capacitor |
| ref_lo | out | 0.4 vdd tap of the comparator ladder |
| ref_hi | out | 0.6 vdd tap of the comparator ladder |
| vdd, vss | supply | |

## Pump

Each output stack is a source of 38 fins, a switch of 19 fins and a cascode of 76 fins at 40 nm, and carries 50 uA at 1.3 uA a fin. At ss the control window leaves 266 mV a stack. We give the source 60 to 90 mV, the switch 15 to 35 mV and the cascode the rest, which is at least 146 mV at either window edge at ss. The source then sits at the knee of its curve (about 70% of its saturated current), so the mirrors must see the same drain voltage as the output devices. Every reference stack is therefore the output stack at 8 to 38 scale, with a dummy switch held on, and its source gate is tied to its cascode drain. The 2-fin sink on nbias copies the beta-multiplier's diode and sets vbp through the pmos stack. A pmos copy of that current sets vbn through the nmos stack, so the up and down currents both come from the same 11 uA. The cascode gates come from self-cascode stacks, two devices that share a gate with the lower one half the size, which put the cascode source 55 to 100 mV from the rail at the output devices' current density.

The absolute current follows the beta-multiplier (49 uA at tt, 50 uA at ss, 62 uA at ff). The up current falls and the down current rises a little as vctrl goes up, because the cascodes have finite output resistance. The two match near 0.4 vdd and differ most at 0.6 vdd, by 2.0% at tt and 2.8% at ss.

The switches sit between source and cascode, so the cascode screens vctrl from the switch's own charge. When a switch opens, the source node goes to the rail and the cascode source drifts toward its gate voltage less a threshold, and both nodes are recharged at the next pulse. This charge is nearly the same on the two sides. The up input goes through a NAND with preset_b and two inverters, the down input through a NAND and one inverter, and the last inverters are sized so that equal up and down pulses give equal charge. With 40 ps pulses on both inputs vctrl drifts by 0.03 mV a cycle at tt and 0.19 mV at ss. The loop cancels such a drift with a phase offset of drift x C / I, which is 0.1 ps at tt, 0.8 ps at ss and 0.4 ps at ff. At the window edges the static mismatch adds reset width x dI/I, about 1.1 ps for 40 ps and 2.8%. Note that the down switch closes about 4 ps before the up switch (tt). This does not change the charge, but it puts a step of about 1 mV on vctrl for those 4 ps in every cycle.

The output stacks kick the bias lines through their gate capacitance at every pulse. Each of vbp, vbn, vcp and vcn has a MOS capacitor of 200 fins at 100 nm (about 33 fF), nmos to vss for the nmos gates and pmos to vdd for the pmos gates, which holds the kick to 11 mV or less.

## Ladders and preset

The comparator ladder is 200k from vdd to vss (3.5 uA at tt) with taps ref_lo and ref_hi. It is always on. Its taps drive the two range comparators, each of which switches a 5 fF hold capacitor onto its input while clk_logic is high.

The preset has its own ladder of 10k, because a tap must drive 200 fF quickly. A 200k tap has about 48k of source resistance, a time constant near 10 ns. The 10k ladder draws 70 uA, so a 64-fin pmos header and a 48-fin nmos footer switch it on only while preset is high. Their drops of 7 to 9 mV each pull the 0.4 and 0.6 vdd taps toward mid-rail by 1.5 to 3 mV. At 0.6 vdd the preset therefore sits just inside the ref_hi threshold. The 0.58 vdd tap is where the band search presets vctrl: a band that reads short there still reaches T with 0.02 vdd of control to spare, so the loop never locks on the 0.6 vdd edge where range_hi can trip. Each tap reaches vctrl through a transmission gate of 8 fins a side (about 1.5k at mid-rail at ss). From 0 V, vctrl comes within 1 mV of its final value at 0.6 vdd in 4.3 ns at tt and 5.2 ns at ss.

| level1 | level0 | vctrl while preset is high |
|---|---|---|
| 0 | 0 | 0.4 vdd |
| 0 | 1 | 0.5 vdd |
| 1 | 0 | 0.6 vdd |
| 1 | 1 | 0.58 vdd, the search tap |

While preset is high the NAND gates hold both pump switches open, whatever up and dn do. The decode gates are minimum size, since level and preset are static between logic cycles. The ladder enable comes one and two inverter stages after the transmission gate drives, so on release the switch opens before the ladder collapses. Releasing the preset moves vctrl by 0.3 mV or less.

The block draws 32 uA at tt with preset low and no pulses (22 uW, not counting the beta-multiplier), 42 uA with 40 ps up and dn pulses at 2 GHz, and 100 uA while preset is high.

## Testbench

The pump testbench (benches/pump.sp) runs one pump with its own beta-multiplier on separate supplies, and loads vctrl and both taps with 4-fin gates for the comparator inputs. Every bench net carries {cwire}. Two DC sweeps hold vctrl at 0.4, 0.5 and 0.6 vdd through a 1 mOhm resistor and read the current in the holding source, one with up held high and one with dn held high, preset low. The resistor is then opened and a transient starts from vctrl at 0 V. The preset selects 0.6 vdd for 6 ns, 0.4 vdd for 6 ns and 0.5 vdd for 6 ns, and is released at 18 ns. From 19 ns, up and dn get the same pulse at 2 GHz, 40 ps wide at half swing with 15 ps edges, through 500 Ohm. The drift is taken over 14 cycles, with vctrl read 50 ps before each pulse.

| Figure | Meaning |
|---|---|
| i_up_uA_040, _050, _060 | up current with vctrl held at 0.4, 0.5 and 0.6 vdd |
| i_dn_uA_040, _050, _060 | down current at the same points |
| mismatch_max_pct | largest abs(Iup - Idn) over their mean at the three points |
| drift_mv_per_cycle | vctrl change a cycle with equal 40 ps pulses, from 0.5 vdd |
| preset_lo_frac, _mid_frac, _hi_frac | vctrl over vdd at the end of each 6 ns preset interval |
| preset_settle_ns | worst time to come within 1 mV of that end value (0 V to 0.6, 0.6 to 0.4, 0.4 to 0.5 vdd) |
| preset_release_mv | vctrl step from the end of the 0.5 vdd preset to 1 ns after release |
| static_uA | pump supply current after release, no pulses |
| pulsing_uA | pump supply current with the pulses |
| preset_uA | pump supply current with preset high |

A settling time close to 6 ns means the interval was too short, and the fractions then show how far off vctrl was. The deck's measure lines also print their intermediate values (level_hi_v, settled_hi_s and the like).

Each column is `signoff sim signoff/horvek.toml pump --corner X` on the schematic. A corner takes about 1 CPU-minute.

| Figure | tt | ss | ff |
|---|---|---|---|
| i_up_uA_040 | 49.46 | 50.04 | 62.15 |
| i_dn_uA_040 | 49.44 | 49.82 | 62.24 |
| i_up_uA_050 | 49.24 | 49.71 | 61.88 |
| i_dn_uA_050 | 49.71 | 50.21 | 62.56 |
| i_up_uA_060 | 48.94 | 49.07 | 61.53 |
| i_dn_uA_060 | 49.92 | 50.47 | 62.81 |
| mismatch_max_pct | 1.99 | 2.82 | 2.05 |
| drift_mv_per_cycle | 0.025 | 0.190 | -0.125 |
| preset_lo_frac | 0.4022 | 0.4025 | 0.4024 |
| preset_mid_frac | 0.4999 | 0.4992 | 0.5003 |
| preset_hi_frac | 0.5975 | 0.5951 | 0.5981 |
| preset_settle_ns | 4.32 | 5.24 | 3.03 |
| preset_release_mv | 0.14 | 0.26 | 0.19 |
| static_uA | 31.9 | 31.5 | 40.6 |
| pulsing_uA | 42.2 | 41.1 | 53.1 |
| preset_uA | 100.4 | 85.4 | 130.6 |

The same deck at the crossings gives 34 uA and 1.5% mismatch at ss and 0 C (drift 0.11 mV a cycle), and 78 uA and 3.1% at ff, 105 C and 0.665 V (drift 0.04 mV). The current spread comes from the beta-multiplier. With cwire doubled at ss the drift grows from 0.19 to 0.29 mV a cycle and the currents do not change.

Each operating point in the run (the first one, each DC sweep and the start of the transient) needs gmin stepping, and on the way ngspice warns of a singular matrix at the internal nodes of MOS capacitors, the decoupling devices and the bench's gate loads. The stepping completes every time and the log has no error.
