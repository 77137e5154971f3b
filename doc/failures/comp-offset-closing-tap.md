# Range comparator: random offset against the closing tap's margin

## What failed

The closing tap, where the preset leaves vctrl, is 0.04 vdd above range_hi's ladder tap, which is 26.6 mV at 0.665 V. If range_hi's own offset reaches that margin, a dead pump that leaves vctrl on the closing tap is never flagged. Over 20 seeds with 15 mV/sqrt(nfin) drawn on every device of the comparator, the offset of the 8-fin design at ss and 0.6 vdd had a mean of +2.5 mV and a sigma of 9.7 mV, with a worst of +21.3 mV (the ladder on inp, as for range_lo; the mean's sign flips for range_hi, whose ladder is on inn). The mean's size plus 4 sigma is 41 mV, well past the margin.

## Cause

The 8-fin slvt input pair alone gives a sigma of about 7.5 mV. The 2-fin cross-coupled pairs of the latch and the input switches add about 6 mV more, referred to the input.

## Fix

The input pair is 32 fins a side, the cross-coupled pmos and nmos pairs are 8 fins each and the tail switch is 16 fins, so the pair runs at the density it had before. Over the same 20 seeds the offset at ss and 0.6 vdd reads a mean of +2.8 mV, a sigma of 5.1 mV and a worst of +12.2 mV, so the mean's size plus 4 sigma is 23 mV against 26.6 mV. An intermediate step (24-fin pair, 4-fin latch, 12-fin tail) read a sigma of 6.0 mV, which put that sum at 26.5 mV. The present sizes read a sigma of 4.9 mV at ff and 0.6 vdd, and 6.0 mV at ss and 0.4 vdd, where range_lo decides.

The offsets come from a hand run of the comparator alone with the ladder's 48k and 1 fF on inp and a 200 fF source on inn, clk at 600 MHz, and a bisection to 0.6 mV on held inputs, one seed at a time (schematic, working tree on 1191a43). The shifts are drawn per device from the seed and the instance name. The mismatch bench measures the comparators in the macro, and its figures replace these once it runs on this comparator.

The larger pair adds about 1 fF of gate to each hold capacitor, so each comparator switches about 6 fF onto vctrl while clk_logic is high, against 5 fF before. The divider bench still reads comp_works = 1 at tt, ss and ff and at ss and 0 C.
