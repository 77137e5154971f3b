# Mismatch bench: duty_low missed at ss and 0 C

## What failed

The mismatch bench at ss and 0 C (`signoff sim signoff/horvek.toml mismatch --corner ss --at temp=0`, schematic of commit 01a2034, one worker) gave a lowest duty cycle of 46.74% at seed 11, phase8, against the 47% of row duty_low. Seed 8 also misses at phase8 with 46.93%. Rows phase_spacing and duty_high are met with 4.69 ps (seed 17, phase7) and 51.62% (seed 14, phase7), and the stretch row phase_spacing_3ps stays missed. The nominal line reads 49.61% to 49.79%, so the miss comes from the seeds' shifts.

## Cause

It is the duty error of the stages adding up along the line, as described in "Delay line: matching of the starved stage". Seed 11, phase8 is the lowest duty cycle at every corner, and it falls from 47.56% at ss and 105 C to 46.74% at 0 C. At ss and 0 C the seeds sit in bands 2 to 7 at 0.538 to 0.580 vdd, and seed 11 runs in band 2 at 0.543 vdd. Its duty cycle falls steadily from phase1 (48.96%) to phase8, so every stage adds to it.

## Fix

Not fixed. The stage and bias are unchanged, and the row stays missed at this crossing. The earlier attempts show that the duty error only falls as the square root of the stage's width and current, so the next step (four times the stage of attempt 2 instead of three) costs about 0.16 mW of fixture power at tt for about 13% of sigma. By that rule seed 11 would read about 47.2%, which is an estimate and not a run.

The duty stage later removed the cause: every phase is now set and reset by rising tap edges through an edge detector and a set-reset latch, so the stages' rise and fall mismatch no longer adds up in the duty cycle (see "Horvek architecture", section "Changes for the duty cycle and the line's range"). At ss and 0 C the bench then reads 49.43% to 51.11% with a sigma of 0.34 points, and the row duty_low_cold is met with 47% at 9.3 sigma under the mean (run d4 in the mismatch bench's results, `HORVEK_MISMATCH_WORKERS=3 signoff sim signoff/horvek.toml mismatch --corner ss --at temp=0`, schematic of commit 027e7b0).
