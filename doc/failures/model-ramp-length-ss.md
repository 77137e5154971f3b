# Model fit: a slow band's ramp ended too early at ss

## What failed

The model bench at ss on the two-device stacks, run with one worker (`HORVEK_WORKERS=1`), stopped on band 14 at 105 C with "2 delays measured, 3 needed". Its ramp ran to 5.73 ns, and the third edge would have reached phase8 at about 5.99 ns.

## Cause

Each ramp's length comes from the slowest delay of the band below it, grown by 15% a band and a 10% margin. Band 13 swallowed its first pulses low in the window, as slow bands at ss do, so it measured only its three faster edges (813, 772 and 741 ps) against an estimate of about 1190 ps. Band 14 was then sized from 813 ps. With two workers bands 13 and 14 can both be sized from band 12 (944 ps), which is why the order of the runs decided whether the bench passed.

## Fix

A band that measured fewer than `SAMPLES_OWN - 2` delays keeps the larger of its own maximum and the estimate it was run with, so the next band's ramp is long enough. In the run above band 14 is then sized from 1194 ps and its ramp runs to 6.16 ns.
