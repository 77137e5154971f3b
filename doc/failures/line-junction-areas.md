# Delay line: junction areas slow band 0 past 2.4 GHz at ss

## What failed

With junction areas on every device (see the junction note), the shortest line (band 0 at 0.6 vdd) grew from 306.6 to 419.1 ps at tt and reached 506.9 ps at ss, against at most 416.7 ps for 2.4 GHz. Even band 0 then read long at 2.0 GHz at ss. The figures are from the delayline bench on the schematic.

## Cause

Each stage node carries the drains of its two 3-fin switches and of the four band switches, 14 fins in all, and these drains had carried only their overlap capacitance. Their junctions add about a third to the node, and the starving current was sized without them.

## Fix

The stage current is 1.5 times what it was. Scaling only the fixed and control legs of the bias did not work: the 4-fin pmos diode then pulled vbp so low that both legs ran in triode, the delay gain at ss halved and bands 0 and 1 missed each other (overlap -25.4%, band 0 at 444.2 ps). The diodes and the starving devices are now 6 fins, so the current density and the headroom are as before. That gave band 0 at 400.8 ps at ss, but with a fixed switch drop a larger share of each edge no longer follows vctrl, and the overlap of bands 0 and 1 was -9.5% (a 38.6 ps span against a 42.3 ps step). The control leg's resistor went from 9k to 3.6k to widen every band's span (4.5k still gave 4.2%), and the switches of each stage became slvt, because with lvt switches the line followed the supply too closely (see "Closed loop: supply-ripple jitter over 12 ps at ss"). The figures below are from the delayline bench on the final stage and bias, on the schematic.

The slvt switches that came next, for the supply-ripple jitter (see "Closed loop: supply-ripple jitter over 12 ps at ss"), widened the spans again. With both changes the delayline bench (`signoff sim signoff/horvek.toml delayline --corner C`, schematic) gives:

| Corner | Shortest line | Longest line | Smallest overlap |
|---|---|---|---|
| tt | 257.2 ps | 876.5 ps | 62.3% |
| ss | 327.3 ps | 1022.6 ps | 28.1% |
| ff | 203.2 ps | 680.4 ps | 67.0% |

The least significant step is still the band 0 switch's own node and wire. The explicit least significant capacitor that the architecture asks for would set that step.
