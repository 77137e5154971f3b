# Range comparator: kickback from the ladder tap

## What failed

The first comparator was a plain strongARM latch with its pmos input pair on the pins. With one input on a tap of the 200k comparator ladder (about 48k of source resistance and 1 fF) and the other on a 200 fF node standing for vctrl, it read 0 for every input from +5 mV to -5 mV at tt and ss, at 600 MHz. A second try put 20k and 20 fF in series with each input inside the cell. That version resolved 2 mV, but it added 20 fF to vctrl for each comparator (two of them are 20% of the filter), and the ladder side recovered so slowly (about 1.4 ns) that the decision depended on the previous cycle.

## Cause

When clk falls, the tail and the drains of the input pair swing by several hundred millivolts in a few tens of picoseconds and couple into the input gates. The charge is nearly the same on both sides, but a tap with 1 fF moves by tens of millivolts and vctrl with 200 fF by a fraction of a millivolt. This difference lands while the latch is deciding, as an input error far larger than 5 mV.

## Fix

Each input now goes through a transmission gate to a 5 fF hold capacitor. The gates conduct while clk is high (reset) and open as clk falls, before the tail switch turns on. The kick then lands on two equal isolated nodes as a common-mode step. With the same 48k tap and 200 fF source the comparator resolves 3 mV at every corner and at both window edges, and the remaining offset is -0.8 to -1.7 mV (against less than 0.1 mV with equal sources on both pins). Each comparator adds a switched 5 fF to vctrl, under 3% of the filter.
