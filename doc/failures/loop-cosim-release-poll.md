# Loop bench with the logic: the release read as a failed measure

## What failed

The `--logic` run at ff (`signoff sim signoff/horvek.toml loop --corner ff` on the working tree of today, schematic, band 12) stopped at its thirtieth release poll with "Error: preset not read at poll 30". The logic had released the preset just before that reference edge, and the poll read -39 uV there. The runs at tt and ss had read a small positive value at the same point and went through.

## Cause

The deck sets preset_at to -1 before each `meas`, so that a failed measure is caught, and it took any value below 0 as that failure. A released preset pin, pulled down by the bench's driver, can sit a few microvolts below ground.

## Fix

Only a value below -0.5 V now counts as a failed measure, for preset_at and for the locked reading in the settle loop alike. With the fix the runs at tt, ss and ff on commit 68ad2cc (`make loop-logic CORNER=C`, schematic) went through their release polls and locked.
