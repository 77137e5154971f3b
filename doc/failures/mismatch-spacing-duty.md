# Mismatch bench: spacing and duty rows missed on the first stage

## What failed

The first full mismatch run (`signoff sim signoff/horvek.toml mismatch --corner tt`, schematic) gave a spacing error of 6.64 ps against 5 ps, and duty cycles from 46.40% to 56.25% against 47% to 53%. ss gave 7.06 ps and 46.34% to 53.55%. The line without shifts reads 0.07 ps and 49.30% to 49.66% at tt, so the misses are all mismatch.

The stacked stage that followed does no better with shifts on every device of the line except the beta-multiplier: 6.44 ps, and 46.18% to 54.28% at tt (hand run with `--only 'xline.*'`).

## Cause

Runs with shifts on one group only (see the mismatch bench's document) put the duty error on the stages (45.94% to 53.36% on their own) and split the spacing error between the stages (sigma 1.64 ps) and the phase buffers (1.23 ps). The stages' starving devices are single 6-fin devices, and a rising and a falling edge go through different ones, so the duty error of each stage adds up along the line. The phase buffer's share comes almost entirely from its 3-fin input inverter, whose trip point moves on the slow tap edge. Seeds that the beta-multiplier's spread sends to slow bands run at a lower stage current and lose more.

## Fix

Both rows are met at tt, ss and ff with the stage at three times its width and current, the 6-fin buffer input and the resized beta-multiplier (4.12 ps and 47.32% to 51.74% at tt, 3.81 ps and 47.56% to 50.21% at ss, 3.87 ps and 47.87% to 52.13% at ff). The attempts and their figures are in "Delay line: matching of the starved stage".
