# Mismatch bench: duty_high missed at ff with the whole macro drawn

## What failed

With every device of the macro drawn by its name (run w3 of the mismatch bench's results, `HORVEK_MISMATCH_WORKERS=3 signoff sim signoff/horvek.toml mismatch --corner ff --at temp=0`, schematic, bench of commit 1f3ff0c on the circuits of commit 06658f9), the highest duty cycle at ff is 53.75% at seed 16, phase8, against the 53% of row duty_high. The row was met at ff with the earlier draw (52.13%). Rows phase_spacing and duty_low stay met with 3.21 ps and 48.09%. The nominal line reads 49.95% to 50.31%, so the miss comes from the seeds' shifts.

## Cause

The new draw gives every seed other shifts, so these 20 seeds are another sample of dice, as the design review found with its own fresh draw (finding G3). Seed 16's duty cycle climbs from 50.68% at phase1 to 53.75% at phase8, so every stage adds to it, as in "Delay line: matching of the starved stage". The same seed reads 52.89% at tt, the highest there too. The duty cycles over all seeds and phases have a sigma of 0.99% at ff, so the row's 3% margin sits at about 3 sigma.

## Fix

Not fixed here. The bench's draws are not tuned to meet the row. A duty cycle set by construction, or a duty corrector, is the remedy that the design review names, and the limit should then sit at 4 sigma of the spread or more.

The duty stage later took both edges of every phase from rising tap edges, through an edge detector and a set-reset latch (see "Horvek architecture", section "Changes for the duty cycle and the line's range"). The same bench at ff then reads 49.41% to 51.08% with a sigma of 0.32 points, and 53% lies 8.8 sigma above the mean (run d3 in the mismatch bench's results, `HORVEK_MISMATCH_WORKERS=3 signoff sim signoff/horvek.toml mismatch --corner ff --at temp=0`, schematic of commit 027e7b0).
