# Beta-multiplier: 20 nm stacks track temperature and the resistors more steeply

## What failed

The kit draws only 20 nm gates, so the beta-multiplier's 800 nm core and mirror became series stacks of eight 20 nm gates with the same fins, and the bias generator's fixed leg and half tails became stacks of eight as well. With an all-lvt core, R1 at 1.38k and 92-fin copies, the stage current matched the old one at tt within 2%, but it read 8% high at ff, 105 C and 0.665 V and 15% high at ss with fast passives. The first is the crossing of the project row line_reaches_1g6_hot_low, which had 1.8% of margin (636.4 against 625 ps), so the row would have failed.

## Cause

An 800 nm device has five times the gate length of a stack of eight 20 nm gates, so at the same fins and current the stack runs deeper in weak inversion. Its drop across R1 is then closer to n Ut ln 4, which grows with absolute temperature, and its current follows 1/R1 more closely than the old core did. Relative to tt, the all-lvt stacks gave the stages 6% more current at ff, 105 C and 0.665 V and 13% more at ss with fast passives.

## Fix

The degenerated side's stack (Nn2, 512 fins) now has six slvt gates at its source and two lvt gates at its drain. The threshold step between the two kinds adds about 30 mV to the drop across the resistor, and that share does not grow with temperature, so the current's dependence on temperature and on res_scale comes back close to the old core's. R1 is 2.1k for 41.6 uA at tt, and the fixed leg and half tails have 90 of the diode's 128 fins. We kept the diode at 128 fins so that the pump's 32-fin reference still carries a quarter of its current. A mix of two kinds in one stack is unusual, but no mirror copies Nn2. Every copy is of the all-lvt diode Nn1.

The stage current at 0.4 vdd (0.6 vdd for the ss corner and ss at 0 C), read after the 100 us supply ramp in hand runs of the bias bench's deck with vctrl held by a source, schematic:

| Case | 800 nm core | all-lvt stacks | six slvt gates in Nn2 |
|---|---|---|---|
| tt | 113.9 uA | 115.8 uA | 111.6 uA |
| ss (0.6 vdd) | 152.6 uA | 159.9 uA | 148.9 uA |
| ff | 137.8 uA | 141.4 uA | 137.6 uA |
| ff, 105 C, 0.665 V | 173.9 uA | 187.7 uA | 172.2 uA |
| ss, fast passives | 167.4 uA | 192.4 uA | 166.5 uA |
| ss, 0 C (0.6 vdd) | 120.8 uA | 123.6 uA | 121.1 uA |

We set the level about 1% under the old one at ff, 105 C and 0.665 V, which puts tt 2% and ss 2 to 4% under it. On the new core the delayline bench reads line_max_ps 642.3 at ff, 105 C and 0.665 V (`signoff sim signoff/horvek.toml delayline --corner ff`, which runs the project rows' conditions at ff too, schematic, working tree on 06658f9 with the circuits of 1191a43), 5.9 ps more than before.
