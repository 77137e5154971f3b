# Random jitter: a held bias point with a non-physical operating point

## What failed

The noise bench at ss read a random jitter of 104 ps in the CI run of commit 12e12de, against 1.19 ps in a hand run of the same bench at ss the hour before (schematic, an estimate). The stage's share alone read 104 ps.

## Cause

The bench holds the stage's input and both switching nodes at points of the transition and takes the noise current of each held node. At ss and 105 C, with the input at 0.6147 V, ngspice solved the operating point with 26 MA through the source that holds the first inverter's output, and the noise at that point was a thousand times that of its neighbours. Moving the input by 1 mV either way gives the physical point, with 90 uA through the same source, so the model has a singular point there and the transient's own sample happened to land on it.

## Fix

The bench solves every held point first and reads the current its sources carry. A point over 10 mA has its input moved by 1 mV, and a point still over the limit fails the bench. The CI run of commit 042a879 moved one point at ss and read 1.19 ps, and tt and ff read as before (1.46 and 1.40 ps).
