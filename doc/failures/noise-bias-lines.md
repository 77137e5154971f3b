# Random jitter: bias-line noise common to every stage

## What failed

The first complete noise estimate misses the stretch row random_jitter (at most 1.0 ps rms from 1 MHz to 1 GHz) at every corner. It reads 1.69 ps at tt, 1.34 ps at ss and 1.62 ps at ff (`signoff sim signoff/horvek.toml noise --corner C`, schematic, an estimate). At tt the bias lines give 1.55 ps of it, the stage devices 0.63 ps and the pump 0.29 ps.

## Cause

vbn and vbp drive the starving stacks of all nine stages in the edge's path, so their noise moves every stage's delay the same way and adds up nine times in amplitude. The loop removes it only below its bandwidth (71 MHz at tt), while the noise on the lines stays flat up to about 40 MHz and falls off slowly above. A hand run of the bench's bias deck at tt with ngspice's per-device summary (10 to 100 MHz) puts about three quarters of its power in the beta-multiplier (its core pair, mirror and resistor) and the rest in the bias generator's diodes and fixed leg. Flicker noise is under 1% of it in that band, so the noise is thermal, and the usual remedy for flicker (longer starving devices) would not help.

## Fix

An RC low-pass on nbias inside the bias generator (40 kohm and 1.75 pF, a pole near 2 MHz) takes the beta-multiplier's noise off the fixed leg and the tails. The estimate then reads 1.48 ps at tt, 1.19 ps at ss and 1.41 ps at ff, still over the stretch row. Weighted by the loop as the bench weights it, the beta-multiplier was only 29% of the bias lines' power at tt. The "three quarters" above holds between 10 and 100 MHz unweighted, and most of the weighted power lies between 100 MHz and 1 GHz. The note "Random jitter: an RC filter on nbias in the bias generator" gives the runs and what leads now.
