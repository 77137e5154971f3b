# Pump drift with equal up and down pulses

## What failed

With equal 40 ps up and down pulses at 2 GHz, the first full pump moved vctrl down by 1.33 mV a cycle at tt. The loop would cancel that with a phase offset of about 6 ps, against 2 ps budgeted for the pump. That version had 36-fin switches and no decoupling on the bias lines, which swung by up to 100 mV at every pulse.

## Cause

Decoupling the bias lines with about 33 fF each cut the kicks to about 10 mV but left the drift at -1.26 mV a cycle, so the kicks were not the cause. Integrating the cascode currents showed 2.06 fC a pulse from the up side against 2.32 fC from the down side. Halving the switches to 18 fins brought the drift to -0.59 mV a cycle. The rest came from the drive. The down path has one stage less, and its switch gate stayed above half swing for 43.2 ps against 41.3 ps for the up gate. The up current also starts a few picoseconds later and rises more slowly.

## Fix

The switches are now 19 fins, and the last inverter of the up path is 4:4 instead of 4:2, so the up gate turns on sooner and stays on about 1 ps longer than the down gate. The drift is 0.03 mV a cycle at tt, 0.19 mV at ss and -0.13 mV at ff, or 0.1 to 0.8 ps of phase offset.
