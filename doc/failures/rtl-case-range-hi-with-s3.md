# rtl cases: range_hi never reads with s3 after a step inside 1.6 to 2.4 GHz

## What failed

The case of design review K18, a step from 1.6 to 2.2 GHz while locked, is meant to show range_hi stepping the band with s3 = 1. On the tt fit it steps the band with s3 = 0 (case step_1.6_to_2.2ghz_range_hi_with_s3), and so it does on the logic before the change, which blocked only range flags read with s3. A first try of a larger step, to 2.4 GHz, read s3 = 0 as well, and one to 2.6 GHz read s3 = 1 with early = 1, so range_hi did not count there either and the loop relocked.

## Cause

The loop locks at 1.6 GHz on band 12, whose fast rail is 552 ps. s3 reads from a line of 4/3 T plus 8/3 of the sense offset (17 ps), which is 623 ps at 2.2 GHz and 573 ps at 2.4 GHz, and the pump takes vctrl from 0.406 V to the rail before the first sample after the step (the first sample already reads 1.24 T). No locked band reaches the trip at its fast rail anywhere in 1.6 to 2.4 GHz, because its fast edge lies under T at the lock and its fast rail is about 0.9 of that. Past 1.5 T less the early window (37 ps), tap 8 wraps round to the next reference edge and reads early, which is the 2.6 GHz try.

## Fix

The 1.6 to 2.2 GHz case stays in as a listed miss with this reason. A second case, step_1.6ghz_to_rail_between_s3_and_early, takes the reference that puts band 12's fast rail midway between the two trips, 2.52 GHz on the tt fit (396.5 ps, both trips about 6 ps from the rail). There the first band change is a step to band 11 with s3 = 1, early = 0 and range_hi read, and it fails on the logic of commit daa142a, which restarted instead. The new band still closes long and the loop relocks on band 4, 28 reference cycles later than the old logic's relock.
