# Harmonic bench: the detector's inputs stop on a line near twice the period

## What failed

The harmonic bench, which forces band 15 at 2.4 GHz and closes the loop from the closing tap (`signoff sim signoff/horvek.toml harmonic --corner tt --at cwire=1.5e-16`, schematic of commit 5b94672), stopped with "no phase8 or buf0 edge read at settle cycle 5". Its phase error moved from -210 ps to -141 ps over the first five cycles as the line grew, and then phase8 passed no more edges. No row reads this bench, and before the duty stage it showed the loop settling on a line of 2 T, which s2 marks.

## Cause

Band 15 at the closing tap is about 1.6 T long at 2.4 GHz, so the armed detector pairs each phase8 edge with the wrong reference edge and the pump lengthens the line towards 2 T (see "Loop model", where the model does the same). buf0 and phase8 now come out of the duty stage's latches. Phase8 is high for T - D/2, which its buffer swallows from about 1.9 T on, and once buf0's D/2 passes T its latch is set again before its reset comes, so buf0 stops toggling too. The detector then sees no edges, the pump stops, and the line stays where it is instead of settling at 2 T.

## Fix

Not fixed in the macro. The logic never closes the loop on a long line, because it searches and closes from the fast edge, and a loop whose detector has stopped reads out of lock on the sense copies (s3 = 1), which the logic treats as a loss of lock and, with auto_relock, restarts from the search. The harmonic bench's closed loop at 2 T can no longer be shown on transistors, and the pending list keeps the bench as not working.
