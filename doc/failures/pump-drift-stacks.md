# Pump: drift with the three-gate sources

## What failed

With the sources as three 20 nm gates of 114 fins, equal 40 ps up and down pulses moved vctrl up by 0.42 mV a cycle at tt. The loop cancels that with a phase offset of about 2.9 ps, against 1 ps budgeted for feedthrough and leakage.

## Cause

When a switch opens, the source stack's inner nodes and its drain go to the rail, and the charge they hold is delivered at the next pulse on top of the current. The three-gate stacks hold much more of it than the single 38-fin sources did, and more on the up side. The up driver was 4:4, sized to hold the up switch on about 1 ps longer than the down switch for the first pump.

## Fix

The up driver is 3:2. At 4:2 the drift was -0.14 mV a cycle at tt and at 4:3 it was +0.20 mV. At 3:2 it is 0.07 mV a cycle at tt and 0.09 mV at ss, under 0.7 ps of phase offset at every corner.
