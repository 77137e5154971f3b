# Logic: a SETTLE write while locked held locked at 1

## What failed

The rtl bench cases settle_raised_while_locked_relock and _tracked lock at 2.0 GHz, write SETTLE = 4096, and step the reference to 2.2 GHz 100 logic cycles later. On the logic of commit b8b9460, locked fell only 15 888 and 15 880 reference cycles after the step, with 3971 and 3969 samples out of lock in a row (model around the Verilated logic, on the tt fit made before commit 90caa39).

## Cause

The lock detector compared its settle count with the live register. A larger SETTLE written while locked made every sample "not yet settled" again, which stopped the loss and range checks with locked held at 1 until the count reached the new value.

## Fix

The lock detector takes its own copy of SETTLE at each release of the preset and counts against it until the next release (design review K1 and K7). Locked now falls 4 samples out of lock after the step with tracking off (lost_lock) and after 2 with tracking on (a band step), and the next lock waits the new count from its release (16 415 reference cycles).

On the tt fit of commit 90caa39 band 7 reaches 2.2 GHz inside the window, so those two cases lose no lock and are listed as known misses. The same cases with the reference stepped past the locked band's fast edge fail on the logic of commit b8b9460 in the same way (locked fell 15 888 and 15 880 cycles after the step) and pass on the present logic.
