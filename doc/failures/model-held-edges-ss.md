# Model fit: the first held edge of a slow band read a higher vctrl at ss

## What failed

Once every ramp ran through at ss on the two-device stacks, the agreement bench stopped with "band 7 at 105 C: delay does not fall as vctrl rises". The model bench fits the same ramps and stops the same way.

## Cause

A slow band's ramp waits three periods before the drive moves, so its first two whole edges see the same vctrl. The first of them reads 0.303 vdd and 785.4 ps, the second 0.295 vdd and 784.3 ps. The first edge still finds the bias as the idle line left it, before the running line has pulled vbn and vbp down, and it also runs through a line that has not yet run, which makes it slower. The two points were 0.008 vdd apart, more than the 0.005 vdd within which points are merged, so after sorting by vctrl the delay rose by 1.1 ps.

## Fix

Every edge launched before the drive moves is now merged into one point, whatever vctrl it reads. At ss band 7 then falls over its whole ramp. On the tt ramps of an agreement run, bands 5 to 7 move by up to 1.5 ps at 0.34 vdd, under 0.2 ps from 0.44 vdd up, and every other band stays as it was.
