# Pump: preset short of its tap

## What failed

The pump bench took the preset's settling time against vctrl's own value at the end of each 6 ns interval, so it could not fail. Measured against the ladder tap that the level selects, read on the tap node, vctrl never came within 1 mV of the 0.64 vdd closing tap in its 6 ns at tt: it ended 1.6 mV short (0.4412 V against 0.4428 V).

## Cause

The preset ladder and switches were sized for a 200 fF filter. The filter is now 340 fF, and the tap's source resistance (about 2.3k) and the 8-fin transmission gate (about 1.5k) give a time constant near 1.3 ns. Going from 0 V to within 1 mV of 0.45 V takes about six time constants, near 8 ns.

## Fix

The preset ladder is 5k instead of 10k, with a header and footer of twice the fins, and the transmission gates are 16 fins a side. vctrl now comes within 1 mV of its tap in 4.1 ns at tt and 5.2 ns at ss, and ends 0.16 to 0.26 mV from it. The ladder draws 140 uA while preset is high and nothing while the loop runs, so the power at lock does not change. The bench now reads each tap at the end of its interval and measures against it, and a preset that never comes within 1 mV fails its measure and voids the run.
