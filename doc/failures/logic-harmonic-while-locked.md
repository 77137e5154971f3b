# Logic: a locked loop pulled to twice the period sets lost_lock without harmonic_seen

## What failed

The rtl bench case harmonic_while_locked locks band 15 at 796.6 ps and steps the reference to 362.2 ps, a line of 2.2 T. It asked for harmonic_seen, and on the logic of commit 9532347 it reads lost_lock alone, then relocks on band 3 (model on the tt fit of commit 90caa39).

## Cause

The model's detector pulls the line to 2 T within about three reference cycles. s2 reads 1 on two reference edges, neither of them a clk_logic edge, and from then on s3 = 1 puts every sample out of lock, so locked falls on the fourth sample, before s3 has read 8. The flag came from the older condition of s3 = 1 with the window pair in lock, which holds only because the model's line reaches exactly 2 T. On the macro the line stops short of 2 T with tap 8 early, where that condition never read (failure note "Logic: a loop pulled long short of twice the period ran out its wait without harmonic_seen").

## Fix

No change to the logic. Delaying the loss of lock to give s3 its 8 samples would leave locked set on a line a third off T, so a locked loop pulled long is reported as a loss of lock, unless s2 reads 1. The case now asks that locked falls within 4 samples out of lock and that the loop relocks on another band without relock_fail, and prints harmonic_seen. The register map states the behaviour.
