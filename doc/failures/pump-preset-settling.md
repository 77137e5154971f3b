# Pump preset too slow from the comparator ladder

## What failed

The first preset plan took the three levels from the comparator ladder, 200k from vdd to vss with a few microamps in it, through the transmission gates. With that ladder in place of the preset ladder, the pump testbench at tt left vctrl at 0.27 vdd after 6 ns of preset at 0.6 vdd from 0 V, at 0.33 vdd after 6 ns at 0.4 vdd, and at 0.40 vdd after 6 ns at 0.5 vdd.

## Cause

The switch was not the limit. A tap of a 200k ladder has about 48k of source resistance, so with the 200 fF filter the time constant is close to 10 ns, while the logic holds the preset for a few nanoseconds at a time.

## Fix

The preset now has its own 10k ladder, switched on by a header and a footer only while preset is high, and the 200k ladder stays for the comparator taps. The selected tap drives vctrl with about 2.5k plus 1.5k of switch. From 0 V, vctrl comes within 1 mV of its final value at 0.6 vdd in 4.3 ns at tt, 5.2 ns at ss and 3.0 ns at ff. The price is 70 uA (tt) while preset is high, and nothing while the loop runs.
