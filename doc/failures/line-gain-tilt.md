# Delay line: delay gain falls toward the fast edge

## What failed

With the control pair symmetric about 0.5 vdd, the delay gain of the band kept at 2.0 GHz fell across the window far more than 30%. With the vctrl side at 8 fins and the reference side at 16, the delayline bench read 2.29, 1.66 and 0.98 ps/mV at the slow edge, middle and fast edge at tt, 1.27, 0.98 and 0.65 at ss and 2.12, 1.62 and 1.05 at ff (running line, schematic).

## Cause

The delay goes as 1/I, so at equal control transconductance the gain falls as 1/I^2 toward the fast edge. The stacks also lose headroom as their current rises, which takes away more of the gain there. A pair centred on the window has its largest transconductance in the middle and less at both edges, so nothing offsets the fall.

## Fix

The pair is made unequal so that it balances above 0.5 vdd and its transconductance rises toward the fast edge. Three settings were tried with the delay gain read at 0.40 to 0.42, 0.49 to 0.51 and 0.58 to 0.60 vdd:

| Pair fins (vctrl, reference) | Half tails | tt | ss | ff |
|---|---|---|---|---|
| 8, 16 | 6 fins | 2.29 / 1.66 / 0.98 | 1.27 / 0.98 / 0.65 | 2.12 / 1.62 / 1.05 |
| 4, 32 | 4 fins | 0.72 / 1.35 / 1.22 | 0.48 / 0.77 / 0.75 | 0.82 / 1.42 / 1.16 |
| 4, 32 | 6 fins | 1.34 / 1.53 / 1.12 | 0.86 / 0.89 / 0.68 | 1.43 / 1.67 / 1.22 |

The figures are ps/mV from the delayline bench on the schematic. The smaller tail left the offset too large against the pair's range, so the gain peaked at the fast edge instead. The last row is the design. Its gain is within 27% of the middle at every corner, and with the wire load doubled at ss it reads 0.71, 0.90 and 0.79 ps/mV.
