# rtl bench: a forced band that could reach T after all

## What failed

With the first tt fit, the case that forces a band unable to reach T read locked. It forced the band two below the one for 440 ps, band 3, which locked at vctrl 0.308 V.

## Cause

The case took "two bands faster" as out of reach, from the stand-in tables of the bring-up with about 20% overlap. The fitted bands overlap by 59 to 87%, so band 3 spans 373 to 464 ps over the window and holds 440 ps.

## Fix

The case now forces the slowest band whose delay at the slow edge (comp_lo) is still 10 ps under T, taken from the tables, and prints that delay. With the same fit it forces band 2 (425.9 ps), which the logic rejects at its slow-edge check.
