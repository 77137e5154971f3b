# Agreement bench: a run ended by SIGTERM from outside the bench

## What failed

The agreement bench at tt (`signoff sim signoff/horvek.toml agreement --corner tt --at temp=25`, schematic, commit e301ec3) printed every figure of the model fit and then stopped with "the command of bench agreement exited with -15", so model_agreement was not measured.

## Cause

The bench's shell got SIGTERM while ngspice ran the transistor deck, about 12 minutes into the run on a machine loaded to 12 to 14 on 8 cores. Nothing in the bench or in signoff sends that signal at that point, and the run's own limit is 40 minutes, so the signal came from outside the project's processes. The fit's figures up to there matched the CI run of commit 848f58b.

## Fix

None was needed in the project. The same command run again read 14.1054%, as in the CI run of commit 848f58b, in 451 CPU s.
