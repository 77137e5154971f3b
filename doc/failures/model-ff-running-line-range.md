# Model at ff: the running line does not reach 1.6 GHz

## What failed

The model bench at ff reads search_fail at 1.6 GHz: band 15 reads short at the 0.4 vdd check, so the logic reports the reference too slow. At 2.0 GHz the search already keeps band 15. The tables are the model's fit of the schematic at ff (0 C, 0.735 V), taken on a line running at 2.0 GHz.

## Cause

The stage current went up 1.5 times to keep band 0 under 416.7 ps at ss once the junction areas were in (see "Delay line: junction areas slow band 0 past 2.4 GHz at ss"). That left the slow end of the range thin at ff. The delayline bench's single edge through an idle line gives band 15 680.4 ps at 0.4 vdd, but the same band on a running line at 2.0 GHz reads about 613 ps there, under the 625 ps of 1.6 GHz. So the row line_reaches_1g6 is met as the delayline bench measures it while the running loop cannot reach 1.6 GHz at ff.

## Fix

Not made yet. The line needs more range at its slow end at ff with the ss end kept, which is the line and bias rework for the crossings. Until then lock_time_1g6 stands in signoff/pending, and the model bench prints no_lock_1600 with its reason instead of a lock time.
