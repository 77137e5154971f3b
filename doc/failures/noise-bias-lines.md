# Random jitter: bias-line noise common to every stage

## What failed

The first complete noise estimate misses the stretch row random_jitter (at most 1.0 ps rms from 1 MHz to 1 GHz) at every corner. It reads 1.69 ps at tt, 1.34 ps at ss and 1.62 ps at ff (`signoff sim signoff/horvek.toml noise --corner C`, schematic, an estimate). At tt the bias lines give 1.55 ps of it, the stage devices 0.63 ps and the pump 0.29 ps.

## Cause

vbn and vbp drive the starving stacks of all nine stages in the edge's path, so their noise moves every stage's delay the same way and adds up nine times in amplitude. The loop removes it only below its bandwidth (71 MHz at tt), while the noise on the lines stays flat up to about 40 MHz and falls off slowly above. A hand run of the bench's bias deck at tt with ngspice's per-device summary (10 to 100 MHz) puts about three quarters of its power in the beta-multiplier (its core pair, mirror and resistor) and the rest in the bias generator's diodes and fixed leg. Flicker noise is under 1% of it in that band, so the noise is thermal, and the usual remedy for flicker (longer starving devices) would not help.

## Fix

None is made yet, because the row is a stretch row and the fix changes the bias blocks. For the row to be met, the noise of s_n vbn + s_p vbp must fall by about a factor of 2 in amplitude between 20 and 500 MHz (1.6 at ss, 1.9 at ff, 2.2 at tt). An RC filter on nbias where it enters the bias generator, with a pole well under the loop bandwidth, would remove the beta-multiplier's share, because nbias only sets currents and never has to move fast. That is a factor of about 2 in amplitude. If the split found at tt holds at the other corners, the estimate would fall to about 1.05 ps at tt, 0.90 ps at ss and 0.99 ps at ff. More decoupling on vbn and vbp would take the rest, but it also slows the line's answer to vctrl (bias_settle_ps of the model bench), so it must be checked against the agreement row.
