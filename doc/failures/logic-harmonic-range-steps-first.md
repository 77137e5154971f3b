# Logic: a loop pinned at its slow rail stepped its band before the harmonic check

## What failed

With harmonic_seen set by s3 = 1 on 8 samples in a row and range flags counted as before, the three cases of a loop pinned at its slow rail at 1.6 GHz (harmonic_slow_rail_1.6ghz, _every_close and _hold) still failed exactly as on the older logic: each close stepped the band after 136 reference cycles, and harmonic_seen stayed 0 (copy of the logic of commit 9532347 with the s3 term taken out of the range flags, model on the tt fit of commit 90caa39).

## Cause

A loop pulled long at a reference where no band reaches 2 T rails at vctrl 0 V, which is below the range_lo trip. range_lo on 2 samples asks for a band step, and it comes well before 8 samples of s3. The step goes to a slower band, which lengthens the line further, closes again from the fast edge and is pulled long again, until the fifth request fails the search.

## Fix

A range flag read with s3 = 1 does not count toward a band step. s3 = 1 is a line over 1.33 T, which one band step never mends, and a line in a good lock or after a reference step the loop can follow never reads it, so no other case changed. The pinned loop now reaches the harmonic check on its eighth sample.
