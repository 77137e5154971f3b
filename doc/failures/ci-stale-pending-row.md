# CI: a pending row left behind after the row was met

## What failed

The CI run of commit 4445157 ended SIGNOFF FAIL on one item, "nothing fails under the pending row horvek:spec:lock_time_1g6: remove the row". Every built row was met and all three faults were caught.

## Cause

The row lock_time_1g6 had been pending because the model found no band for 1.6 GHz at ff. The running-line bench and the longer band loads brought ff's slowest line to 826 ps, the model then locked at 1.6 GHz in 491 cycles, and signoff treats a pending row with nothing failing under it as a failure.

## Fix

The row was removed from signoff/pending in the next commit. Also the characterisation's `fit` command picked its worker folder by the HORVEK_WORKERS count rather than by the folders it had made, so `HORVEK_WORKERS=3` crashed it; it now indexes the folders it made.
