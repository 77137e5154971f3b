# rtl bench: negative cases passed on a sequencer stuck in INIT

## What failed

A planted copy of the logic that never leaves INIT (tests/faults/sequencer_stuck_init.patch) passed pump_dead, pump_reversed and forced_band_unreachable with the cases of commit b8b9460 (model around the Verilated logic, on the tt fit made before commit 90caa39).

## Cause

The three cases ran 2400 reference cycles, inside the 768-cycle retry of a failed search, and passed on "never locked" alone. A sequencer that never searches never locks either.

## Fix

Each case now runs to the logic's bound for a sequence without lock and must end in its own path: search_fail after at least 3072 reference cycles at mid-rail (the retry), with range steps for the two pumps and none for the forced band, which must never close the loop. On the present logic they end in search_fail at reference cycle 5263 (pumps) and 3371 (forced band). On the planted copy all three fail, and a pytest case in tests/test_rtlbench.py keeps that check.
