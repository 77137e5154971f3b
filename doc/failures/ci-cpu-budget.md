# CI: the whole run over its CPU budget

## What failed

A CI run of `make test` on a clean clone took 216 CPU minutes in all and 40.6 minutes of wall time on 8 cores. CI must stay under 200 CPU minutes, so that a machine with only 2 cores still finishes within CI's 120-minute limit, and new benches are still being added.

## Cause

Nearly all of the CPU goes into a few long transistor runs that CI repeats. The loop bench runs at tt, ss and ff and again at ss with doubled wire load, so its whole-macro run counts four times. The model fit runs nine times, at every corner in the model bench, again in the agreement bench and again in the planted pump mirror slip, which reruns the model bench at every corner. The flow runs twice, once for its own rows and once for the planted constraint slip.

Runs of one bench at one corner (`signoff sim signoff/horvek.toml BENCH --corner C` on commit 06658f9, schematic, with 4 to 9 of the machine's 8 cores busy) split as follows.

| Run | CPU s | Where it goes |
|---|---|---|
| loop at ss | 795 | 24 s band trials, 770 s for 66.75 ns of the whole macro (about 11.5 s a nanosecond), 40 ns of it the ripple lead-in and period |
| agreement at tt | 580 | 240 s block fit (16 line ramps of 9 to 12 s, sense walk 24 s, comparators 15 s, detector 7 s, held-vctrl runs 14 s), 337 s for the 48-cycle macro run |
| model at tt | about 245 | the same block fit and the harness |
| flow | 387 | detailed routing 190 s, global routing 45 s (33 s of it pin access), about 5 s of library reading in each of the other 18 steps |

## Fix

The loop bench reads its jitter window 6 ns after the ripple starts instead of 20 ns, which takes 14 ns off every loop run (about 160 CPU s at ss). At ss the 6 ns lead reads up to 4% high, because a little of the loop's answer to the ripple's onset is still in the window (see "Loop model", section "CPU time"). The agreement run is now as long as the model needs to settle, so it compares 32 cycles at tt and 24 at ff instead of 48, and ss keeps all 48.

Two other cuts were tried and not kept. KLU on the line ramps gave no saving that could be told from the machine's load, and a denser floorplan for the flow routed in the same number of iterations (see the failure note "Flow: detailed routing takes most of the CPU budget").

These cuts take 56 ns of the whole macro off the four loop runs and 20 ns off the agreement runs, about 15 CPU minutes a CI run at 12 to 13 CPU s a nanosecond, the rate of these runs. That is short of the 60 CPU minutes that are needed. The larger savings need changes outside these benches. The row on lock with every wire load doubled reads only locked, and the loop bench can now stop after its static window (`--no-ripple`), which at ss takes 26 ns more off that run (280 CPU s in all) if the row is given a bench that runs it so. The agreement bench compares one band, but the model harness refuses a parameter file without all 16 bands, so the agreement fit still ramps every band.
