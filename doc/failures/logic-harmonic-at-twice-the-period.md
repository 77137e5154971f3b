# Logic: a loop held at twice the period did not set harmonic_seen

## What failed

The rtl bench case harmonic_while_locked locks band 15 at a 767.5 ps reference and then steps the reference to 349.1 ps, so the line is 2.2 T. The logic lost lock and relocked on band 3, but harmonic_seen stayed 0 (model around the Verilated logic of commit b8b9460 with the cases of commit dde9ecd, on the tt fit made before commit 90caa39).

## Cause

The armed detector kept pairing tap 8 with the reference edge two periods on and pulled the line to exactly 2 T within about three reference cycles. s2 read 1 on only two reference edges, and neither fell on a clk_logic edge. At exactly 2 T, tap 2's falling edge lands on the sense clock, inside the sense flop's offset, so s2 reads 0 from then on. s3 = 1 put every sample out of lock, so the loss was flagged, but nothing marked it as a harmonic.

## Fix

harmonic_seen is now also set by s3 = 1 with early = late = 0. The window pair reads in lock only with tap 8 rising within the window of the sense clock, which for a line under 2.67 T and over 1.33 T (s3 = 1) means exactly 2 T. The case now reads harmonic_seen 1 and lost_lock 1 and relocks on band 3, and the other cases are unchanged.

On the tt fit of commit 90caa39 the case locks band 15 at 796.6 ps, steps to 362.2 ps and relocks on band 3, with harmonic_seen set, and it still fails on the logic of commit b8b9460.

A reading of this logic later showed that the macro's line stops short of 2 T, where this condition never reads, and the condition was replaced by s3 = 1 on 8 samples in a row (failure note "Logic: a loop pulled long short of twice the period ran out its wait without harmonic_seen").
