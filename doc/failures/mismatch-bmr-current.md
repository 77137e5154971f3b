# Mismatch bench: the beta-multiplier of seed 3 at a quarter of its current

## What failed

With the stacked stage and the bias whose control leg's tail comes from the beta-multiplier, the full mismatch run at tt stopped at seed 3. Its line did not pass two edges within 2.1 ns in band 6 at the search tap, and buf0 never rose.

## Cause

Seed 3's operating point has 21.5 mV across the beta-multiplier's 7.5k resistor, against 80.2 mV for seed 1, so the reference current is about 27% of nominal. Its shifts are +21.6 mV on the 2-fin diode and -13.5 mV on the 8-fin device, about 35 mV against a drop of about 80 mV across the resistor. The beta-multiplier's current sets both legs of the new bias generator, so the stages starve with it. With the first bias, whose control leg did not depend on the beta-multiplier, the same seed only lost 38% of the stage current.

## Fix

Open. The pair's sigma (about 12 mV for 2 and 8 fins) must be small against the drop across the resistor. More fins on both devices at the same 1:4 ratio and a larger drop would both help, and the pump, whose current comes from the same source, gains as well. Until then the bench stops at seed 3 at tt, which is the intended result for a line that cannot be set.
