# CI: the whole run over its CPU budget

## What failed

CI runs `make test` (the model build, pytest and `signoff run signoff/horvek.toml`). It must end within 30 minutes of wall time on 8 cores and use under 200 CPU-minutes in all, so that a machine with only 2 cores still finishes within CI's 120-minute limit. The CI run of commit 848f58b (`.ci/run` on a clean clone, 8 cores) took 38.5 minutes of wall time and 257.1 CPU-minutes of user time (1.6 of system time), after two earlier rounds of cuts (below).

## Where the time goes

The command benches print their own CPU (cpu_s). The deck benches print none, so each was run alone at tt on commit 83af5d7, whose circuits are those of 848f58b (`signoff sim -j 1 signoff/horvek.toml BENCH --corner tt --at temp=25`, user time of the whole command, with every corner parameter given to the delay-line bench so that it runs once, and the slow-end bench at ff, 105 C and 0.665 V). Those runs add up to 47 CPU-minutes for the decks of a CI run, against 50 by difference from the run's total, because the machine's load moves every figure by about 15%.

| Bench | Runs in CI | CPU s of each run | CPU min |
|---|---|---|---|
| mismatch | tt, ss, ff, ss at 0 C | 1486, 1315, 1566, 1183 | 92.5 |
| loop | tt, ss, ff | 568, 585, 551 | 28.4 |
| delayline (deck) | tt, ss, ff, two crossings at ss, the band switch fault at tt | about 242 | about 24 |
| model | tt, ss, ff | 471, 446, 459 | 22.9 |
| agreement | tt, ss, ff | 426, 467, 386 | 21.3 |
| mismatch_range | ff at 105 C and 0.665 V, ss with fast passives at 0 C and 105 C | 222, 283, 195 | 11.7 |
| flow | once, and the constraint fault | 310, 281 | 9.9 |
| noise | tt, ss, ff | 166, 156, 186 | 8.5 |
| pfd (deck) | tt, ss, ff | about 142 | 7.1 |
| model, pump mirror fault | tt | 376 | 6.3 |
| divider (deck) | tt, ss, ff, ss at 0 C | about 77 | 5.1 |
| loop_lock | ss with every wire load doubled | 292 | 4.9 |
| sense (deck) | tt, ss, ff | about 72 | 3.6 |
| pump (deck) | tt, ss, ff | about 58 | 2.9 |
| bias (deck) | tt, ss, ff | about 37 | 1.9 |
| line_slow_end (deck) | ff at 105 C and 0.665 V | about 85 | 1.4 |
| rtl | once, and the search fault | about 23 | 0.8 |
| model build, pytest | once | | about 1 |

Inside the mismatch runs the static-error composition took 743, 662, 781 and 583 CPU s (static_cpu_s) and the comparator offsets 105, 107, 107 and 97 s (comparator_cpu_s). The line runs, band trials and checks took the rest. A short run of the line fixture spent about a third of its CPU on its operating point (see "Operating point: gmin stepping took a third of every short run"), and so did every run of the delay-line decks.

The wall time splits into 0.9 minutes of build and pytest, 32.2 minutes of the specification's rows and 5.4 minutes of faults. signoff runs the rows' benches eight at a time in the order of the rows, the locked rows first, and the three mismatch runs that start first each run four workers. The path that set the end ran through the delay-line bench at tt (0 to 9.1 min), the model bench at tt (to 17.1), the noise bench at tt and ff (to 23.5), the range run at ff (to 25.7) and the mismatch run at ss and 0 C (to 32.2), and then the band switch fault's delay-line run (5.4 min). With 241 CPU-minutes in the rows, eight cores cannot finish them in under 30 minutes, so the wall time follows the CPU.

## Cause

Nearly all of the CPU goes into a few transistor benches that CI repeats at every corner: the mismatch bench four times with 20 seeds each, the loop four times, the model fit seven times and the delay-line bench six times. The short runs of the mismatch, delay-line and model benches also solved their operating point from scratch in every run.

## Fix

Every row is kept at every corner it has, and no limit is touched. Each cut was checked on its bench's row figures against the CI run of commit 848f58b, and the pairs with their tolerances are kept as a test case (tests/cases/cpu_cut_figures.txt). The CPU before and after comes from the old and the new version of a bench run side by side on the same machine (`signoff sim -j 1 signoff/horvek.toml BENCH --corner tt --at temp=25`, the mismatch_range and slow-end pairs one after the other), and the saving in CI is CI's own figure times that ratio.

| Cut | Commit | Row figures before and after, schematic | CPU s before, after | Saving in CI |
|---|---|---|---|---|
| Mismatch bench: every run starts from its circuit's nominal operating point | a758ddc | within 0.0002 ps and 0.0001 points at tt | 231, 161 (seeds 1 and 2 at tt, by hand) | with the next two, 35.0 min |
| Mismatch bench: comparator offsets at tt alone, since no row reads them | 18bc214 | none read | 97 to 107 at ss, ff and ss at 0 C, 0 | (above) |
| Mismatch bench: the check run carries the detector, pump and dummy loads and doubles as the first static run | cda5a3a | tt: spacing 3.3763, 3.3655 ps; duty 49.4534 to 51.0089, 49.4404 to 50.9906%; static error 3.1920, 3.1982 ps | the three cuts at tt: 1298, 882 | (above) |
| Range mode of the mismatch bench, by the first cut | a758ddc | ff, 105 C, 0.665 V: 574.1626 and 235.2495 ps both times | 261, 194 | 3.0 min |
| Model fit: comparator staircase on the pump's ladder alone | def3199 | thresholds the same to 1e-7 V at tt, ss and ff | the staircase run: 78, 13 | with the next two, 12.0 min |
| Model fit: line ramps and held runs start from the nominal operating point | 6c40f28 | a band 7 ramp moved by 0.0003 ps | a ramp: 15.7, 14.1 | (above) |
| Model bench: bands 13 to 15 only when a model reads them | 2b3dd62 | tt the same; ff: bandwidth_max_mhz 128.162, 128.149 MHz | model at tt 427, 296; at ff 368, 282; agreement at tt 352, 292 | (above) |
| Delay-line and slow-end benches start from the deck's operating point (horvek.deckrun) | 65a9c31 | tt: line_max 1054.09, 1054.10 ps; overlap 72.2045, 72.2048%; slow end at ff, 105 C, 0.665 V 673.995, 673.994 ps | slow end: 85, 59 | with the next one, 11.1 min |
| Delay-line bench in CI without its gain pass, which no row reads (make line-gain runs it) | b3b27b0 | line_min, line_max and overlap the same | delayline at tt, both cuts: 242, 135 | (above) |
| Flow without the stages' metric reports | 038deb8 | every figure the same | 342, 334 | 0.3 min |

The mismatch bench's check run now holds the macro's detector and pump on buf0 and phase8 and the detector's dummy inputs on phase1 to phase7, as horvek_dll does. Its spacing and duty figures moved by up to 0.018 ps or points at tt for that reason, not for the solver, and the test case allows 0.05 for them. At ff the 1.6 GHz search still reads bands 13 to 15, which are ramped once the model asks for them, and band 15's table then starts its ramp from band 12's delay.

The three faults on the cut benches were planted by hand in copies of commit 0029662 and rerun at their row's corner (`patch -p1` with the fault's patch, then `signoff sim -j 1 signoff/horvek.toml BENCH`). Each still fails its row with the figure of the CI run: band_overlap_tt at -88.9392%, loop_bandwidth_tt at 518.59 MHz and hold_slow at -0.016 ns.

## Estimate of the next run

The benches cut were run at one corner each, as above. For the corners not run, the estimate takes each run's CPU in the CI run of commit 848f58b times the ratio of its bench's side-by-side pair, with the comparator runs taken out of the mismatch runs at ss, ff and ss at 0 C. The benches not cut keep their CI figures.

| Bench | CPU min in the CI run of 848f58b | Estimate |
|---|---|---|
| mismatch | 92.5 | 57.5 |
| mismatch_range | 11.7 | 8.7 |
| model, with its fault | 29.2 | 20.8 |
| agreement | 21.3 | 17.7 |
| delay-line and slow-end decks | 25.6 | 14.5 |
| flow, with its fault | 9.9 | 9.6 |
| loop, loop_lock, noise, the other decks, rtl, build and pytest | 66.9 | 66.9 |
| Whole run | 257.1 | about 196 |

A model of signoff's scheduling, eight runs at a time in the order of the rows sharing eight cores, puts the CI run of 848f58b at 36.4 minutes against the 38.5 it took, and the next run at 28 minutes: about 23 for the rows, whose CPU over eight cores sets them, and 4 for the faults, of which the flow's rerun is the longest. With the model's own error that is 28 to 30 minutes. Putting the long project rows first (the mismatch run at ss and 0 C, loop_lock) moved nothing in the model, so the rows keep their order.

Both limits are met by the estimate, but with 4 CPU-minutes and about a minute of wall time to spare. What is left, by size:

- The loop bench (33 CPU-minutes with loop_lock) is at its definition's minimum after settling: 16 cycles for the four clk_logic samples of the lock bits, a 4 ns lead that stays 0.5 ns clear of the low readings, and one ripple period. Its band trials and the noise bench's, 28 short runs of the line fixture, still solve their operating point from scratch, about 1 CPU-minute in all (horvek/loopbench.py).
- The detector bench runs two pumps with a switch held on for the full currents through its whole 2.8 ns at 1 ps, about a quarter of its devices, 1.7 CPU-minutes over three corners.
- The sense bench's binary search solves nine operating points a corner, 0.4 CPU-minutes in all.
- The comparator staircase keeps its 1 ps step. At 1.5 ps range_lo read one staircase step lower at ff, and the ladder alone saves more without moving a threshold.

## Earlier rounds

These sections are kept as they stood after the second round. Of its list of cuts not made, the mismatch bench's first static run and comparator offsets, the comparator staircase and the delay-line bench's gain pass are dealt with above.

### The first runs

A CI run of `make test` on a clean clone took 216 CPU minutes in all and 40.6 minutes of wall time on 8 cores. CI must stay under 200 CPU minutes, so that a machine with only 2 cores still finishes within CI's 120-minute limit, and new benches are still being added.

The CI run of commit c670a91 (`make test` through .ci/run on a clean clone, 8 cores) then took 245 CPU minutes of user time and 37 minutes of wall time. The set-reset latches of the duty change add about 15% to every bench that holds the line, so about 70 CPU minutes have to go.

### Where the time goes

The command benches print their own CPU (cpu_s). In the CI run of commit c670a91 they read as follows.

| Bench | Runs in CI | cpu_s of each run | CPU min |
|---|---|---|---|
| mismatch | tt, ss, ff, ss at 0 C | 1233, 1077, 1289, 1176 | 79.6 |
| loop | tt, ss, ff | 661, 682, 635 | 33.0 |
| loop_lock | ss with cwire 0.3 fF | 313 | 5.2 |
| agreement | tt; ss and ff stopped in the fit | 582 | 9.7 |
| model | tt; ss and ff stopped in the fit | 341 | 5.7 |
| noise | tt, ss, ff | 157, 165, 171 | 8.2 |
| flow | no corners | 405 | 6.8 |
| flow_constraint_slip | flow | 414 | 6.9 |
| pump_mirror_slip | model at tt, ss, ff (ss stopped in the fit) | 322, 303 | 10.4 |

Inside the mismatch runs the static-error composition took 566 to 687 s a corner and the comparator offsets 144 to 153 s (static_cpu_s and comparator_cpu_s), and the line runs the rest.

The printed figures add up to 165 CPU minutes. The other 80 minutes are the deck benches, which print no CPU, the five fits that stopped early, the builds and pytest (20 s). The deck benches were run again at tt, one at a time, on commits 21c4f92 and 9e54a1c, which differ only in the loop bench (`signoff sim -j 1 signoff/horvek.toml BENCH --corner tt --at temp=25`, the delay-line bench with every corner parameter given so that it runs once, user and system time of the whole command).

| Bench | CPU s at tt, lightly loaded | Runs in CI |
|---|---|---|
| delayline | 120 | tt, ss, ff, three project rows, and the band switch fault at tt, ss and ff |
| pfd | 116 | tt, ss, ff |
| pump | 57 | tt, ss, ff |
| divider | 45 | tt, ss, ff, ss at 0 C |
| sense | 45 | tt, ss, ff |
| bias | 33 | tt, ss, ff |
| rtl | 18 | once, and the search decision fault |

CPU time grows with the machine's load. The loop bench at tt took 661 CPU s in CI and 358 s run alone on commit 21c4f92 with the same figures, and the agreement bench 582 against 389 s, so CI's figures are 1.5 to 1.85 times those of a quiet machine. At that rate the deck benches take 50 to 60 CPU minutes of a CI run, 9 to 11 of them in the band switch fault.

The faults rerun their row at every corner of the row, after the specification's rows.

| Fault | Row | Reruns | Wall time in CI |
|---|---|---|---|
| band_switch_miswired | band_overlap | delayline at tt, ss, ff | 9.3 min, the last of the four |
| pump_mirror_slip | loop_bandwidth | model at tt, ss, ff | 5.1 min |
| flow_constraint_slip | hold_slow | flow | 5.0 min |
| search_decision_slip | logic_failures | rtl | 0.4 min |

The critical path of the 37 minutes ran through the delay-line bench at tt (5.4 min), the loop bench at tt (16.0 min), the mismatch bench at ss and 0 C (6.3 min), which signoff started late, and the band switch fault (9.3 min). On a 2-core machine the wall time is close to the total CPU over two, so only the total counts there.

The fits at ss and ff stopped early in that run (see "Model bench: line ramp and comparator runs on the stacked bias and the larger comparator"). With them running through, and with the comparator staircase at a 1 ps step, which alone takes about 60 CPU s of a fit at every corner, the next CI run will carry about 20 CPU minutes more than the 245.

### Cause

Nearly all of the CPU goes into a few long transistor runs that CI repeats. The loop bench runs at tt, ss and ff and again at ss with doubled wire load, so its whole-macro run counts four times. The model fit runs nine times, at every corner in the model bench, again in the agreement bench and again in the planted pump mirror slip, which reruns the model bench at every corner. The flow runs twice, once for its own rows and once for the planted constraint slip.

Runs of one bench at one corner (`signoff sim signoff/horvek.toml BENCH --corner C` on commit 06658f9, schematic, with 4 to 9 of the machine's 8 cores busy) split as follows.

| Run | CPU s | Where it goes |
|---|---|---|
| loop at ss | 795 | 24 s band trials, 770 s for 66.75 ns of the whole macro (about 11.5 s a nanosecond), 40 ns of it the ripple lead-in and period |
| agreement at tt | 580 | 240 s block fit (16 line ramps of 9 to 12 s, sense walk 24 s, comparators 15 s, detector 7 s, held-vctrl runs 14 s), 337 s for the 48-cycle macro run |
| model at tt | about 245 | the same block fit and the harness |
| flow | 387 | detailed routing 190 s, global routing 45 s (33 s of it pin access), about 5 s of library reading in each of the other 18 steps |

### Fix

The loop bench reads its jitter window 6 ns after the ripple starts instead of 20 ns, which takes 14 ns off every loop run (about 160 CPU s at ss). At ss the 6 ns lead reads up to 4% high, because a little of the loop's answer to the ripple's onset is still in the window (see "Loop model", section "CPU time"). The agreement run is now as long as the model needs to settle, so it compares 32 cycles at tt and 24 at ff instead of 48, and ss keeps all 48.

Two other cuts were tried and not kept. KLU on the line ramps gave no saving that could be told from the machine's load, and a denser floorplan for the flow routed in the same number of iterations (see the failure note "Flow: detailed routing takes most of the CPU budget").

These cuts take 56 ns of the whole macro off the four loop runs and 20 ns off the agreement runs, about 15 CPU minutes a CI run at 12 to 13 CPU s a nanosecond, the rate of these runs. The row on lock with every wire load doubled now reads the loop bench without its ripple part (`loop_lock`).

#### Second round

Every cut below keeps each row and its limit. A cut bench was run before and after at tt, and where noted at another corner, one run at a time on a lightly loaded machine, so its CPU is lower than in CI. The saving in CI is that CPU scaled by the bench's own ratio between CI and the quiet machine above.

| Cut | Check (schematic) | CPU before, after | Saving in CI |
|---|---|---|---|
| The pump mirror fault reruns loop_bandwidth_tt, a copy of loop_bandwidth at tt alone | the fault read 666 MHz at tt against at most 150 MHz in the CI run of commit c670a91 | 3 model runs, 1 model run | the runs at ss and ff, about 10 min |
| The band switch fault reruns band_overlap_tt, a copy of band_overlap at tt alone | the fault read -66.7% at tt against at least 10% in the same run | 3 delay-line runs, 1 | 240 s on the quiet machine, about 6 min |
| The row at ff, 105 C and 0.665 V reads the new line_slow_end bench, the delay-line bench's runs for the slow ends alone, in place of the whole bench | 642.289 ps with both (limit at least 625), 998.427 ps with both at tt | 98.4 s, 48.2 s | about 1.3 min |
| The agreement bench ramps only the bands that the search tries at 2.0 GHz (8, 12, 10 and 9 at tt) | step_error_pct 16.383% with both fits at tt and 9.136% at ss, the bandwidth the same | 388.6 s, 295.0 s at tt; 388.1 s, 309.3 s at ss | about 6 min over three corners |
| The loop bench's jitter window starts 4 ns after the ripple, not 6 ns | every figure the same at tt, jitter_pp_ps 3.438 ps | 357.8 s, 352.4 s at tt | 2 ns of the macro a corner, about 1.3 min |

Together these save about 25 CPU minutes of a CI run. The runs were `signoff sim -j 1 signoff/horvek.toml BENCH --corner C` with the loop bench at `--at cwire=1.5e-16`, the delay-line benches at ff with `--at temp=105 --at vdd=0.665` and at tt with `--at temp=25 --at vdd=0.7` (the whole bench also with every corner parameter), on commit 21c4f92 for the loop bench before and 9e54a1c for the rest, and on those commits with each cut for the after runs (the agreement pair at ss on 4413f3b, with and without the cut, as given in "Loop model", section "CPU time"). Each pair is kept as a test case with its tolerance: the ripple lead within 1% of the 6 ns lead at tt, ss and ff ("Loop model", section "CPU time"), the agreement fit within 0.25 points of step_error_pct (same section), and the slow end equal to the delay-line bench's to 0.001 ps ("Horvek architecture", section "Verification"). The fault rows are checked against the rows they copy, figure and limits alike.

The pump mirror fault's bandwidth and the band switch fault's overlap come from the CI run of commit c670a91, where they were read at tt as part of the three-corner reruns. With the copies at tt alone, the band switch fault no longer sets the end of the CI run, and the flow fault, at 5 minutes, does.

#### Cuts not made

These are left open, in order of the time they would save.

- In the mismatch bench the first static run holds vctrl at the seed's set point, where the line's check run has just run. If the check run carried the detector and pump in place of their dummy loads, that first static run would go, about a third of the 566 to 687 CPU s a corner that the composition took in CI, so about 13 minutes over the four runs.
- No row reads the mismatch bench's comparator offsets (the divider bench's comparators_decide row judges the comparators), and they take 144 to 153 CPU s a corner. Measured at tt only, or in a make target, they would save 7 to 10 minutes.
- The comparator staircase of the model and agreement fits runs at a 1 ps step with a 0.5 ps first step. At a 1.5 ps step it ran through at tt, ss and ff (the decks of this fit on the CI run's netlists, trap) in 39 to 46 CPU s against 58 to 61 s, with the same thresholds at tt and ss and range_lo one staircase step (1.5 mV) lower at ff. Gear at 2 ps stopped with a time step too small at 16.5 ns at every corner. The 1.5 ps step would save about 3 minutes over seven fits.
- Two of the detector bench's five pumps only give the full up and down currents, which are DC, and run through the whole 2.8 ns transient at 1 ps. The bench takes 116 CPU s at tt on a quiet machine.
- The two project rows at ss that rerun the delay-line bench read only overlap_min_pct, but run its delay-gain pass too, 6 of its 38 runs.
- Each flow run spends about 10 CPU s in the final report and 1 s in the picture, which no row reads.
