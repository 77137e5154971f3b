# Mismatch bench

ASAP7 has no mismatch models, so the mismatch bench (horvek/mismatch.py) draws its own. It reads the cells that signoff hands it, takes the line fixture (supply, beta-multiplier, vctrl and band sources, the reference through 200 ohm and the 20 fF receiver loads) and expands every subcircuit into one flat netlist. Each transistor is then named by its instance path, for example `xline.xs3.nns1`. The devices are sorted by that name and each one gets its own `delvtrand`, drawn from a numpy generator seeded with the seed number, with a sigma of 15 mV/sqrt(nfin). Seeds 1 to 20 are fixed in the bench. Every device of the line carries a draw: the beta-multiplier, the bias generator, the input buffer, the ten stages (the dummies 0 and 9 too), the ten phase buffers and the tap loads. Because the netlist is flattened, the ten copies of the stage get ten different sets of shifts. The bench does not depend on device names or counts, so a redesigned stage or bias is picked up as it is.

## How a corner runs

The bench first works on the line without shifts. It runs the search as the logic does, a four-step binary search at the search tap (0.58 vdd) that keeps the slowest band whose line is shorter than 500 ps. Every trial is a short run of two reference edges, and it reads the second edge from buf0 to phase8, because the first edge through an idle line is about 37 ps slower (tt). One more short run at 0.5 vdd gives the slope, a short run near the predicted set point gives the second point, and the nominal line is set by interpolation and checked.

Each seed then runs on one of four workers, each in its own folder under $SIGNOFF_DIR and with one ngspice thread. The threshold shifts of the beta-multiplier move every stage's current by -38% to +29% over the 20 seeds, so most seeds need another band (see the failure note "Mismatch bench: a seed's line out of reach of the nominal band"). A seed's first trial is the nominal band at the search tap. The nominal trials, scaled by that delay, predict the band, and the seed steps down until its trial reads short. The chosen band's trial and a short run near the predicted set point give two points, vctrl is interpolated between them, and a check run with the reference at 2.0 GHz (50% duty) for three cycles reads the line. If the line is off 500 ps by more than 1 ps, one more step is taken along the secant from the check to the nearest earlier point on the other side of 500 ps, and checked again. A seed that ends in band 15 must read long in band 15 at the slow edge (0.4 vdd), as the search requires. A seed whose line is still off, a band 15 that reads short at the slow edge, a failed ngspice run or a missing edge stops the bench with an error and no figures.

The figures come from the last full cycle of the check run, which starts at the third rising edge of buf0. All edges are taken at vdd/2. The intervals run from buf0 to phase1, phase1 to phase2, and so on to phase8, and each phase's duty cycle is its high time over its period.

| Figure | Meaning |
|---|---|
| spacing_error_ps | largest abs(interval - 62.5 ps) over all seeds and intervals (row phase_spacing, max 5 ps, stretch 3 ps) |
| duty_min_pct, duty_max_pct | lowest and highest duty cycle of phase1 to phase8 over all seeds (rows duty_low and duty_high, 47% to 53%) |
| spacing_sigma_ps | standard deviation of all 160 intervals, for information |
| spacing_worst_seed, spacing_worst_phase | where the worst interval is, as the seed and the phase at its end |
| duty_min_seed, duty_min_phase, duty_max_seed, duty_max_phase | where the duty extremes are |
| nominal_spacing_error_ps, nominal_duty_min_pct, nominal_duty_max_pct | the same figures on the line without shifts |
| vctrl_min_frac, vctrl_max_frac, band_min, band_max | where the seeds' lines were set |
| nominal_power_mw, power_max_mw | supply power of the fixture over the measured cycle |
| extra_checks | how many seeds needed a second check |
| cpu_s | CPU seconds of the bench and all its ngspice runs |

The bench also prints each seed's band, vctrl, line, intervals and duty cycles. `--workers N` (or HORVEK_MISMATCH_WORKERS) sets the number of workers, which is 4 by default. `--only GLOB` keeps the shifts of the devices whose flat name matches and sets the others to zero, with the same draws as the full run.

## Range under mismatch

The bench above sets every seed's line at 2.0 GHz only. A second mode of the same script reads how far each seed's line reaches at both ends, so that we know whether a die still covers 1.6 and 2.4 GHz. It flattens the line as above and draws exactly the bench's shifts for seeds 1 to 20, with the beta-multiplier and the bias generator mismatched too. Each seed's line_min (band 0 at 0.6 vdd) and line_max (band 15 at 0.4 vdd) are read as the delay-line bench reads them: the second edge from buf0 to phase8 at vdd/2, with the reference period within 10% of the delay. A seed's first run of each end uses the nominal line's delay as the period. A delay more than 10% off its period is run again at that delay, and a run in which the second edge never arrives is repeated at twice the period, up to three runs in all. A reading that is still off after three runs, a failed ngspice run or a garbled record stops the run with an error and no figures.

The mode is set with HORVEK_MISMATCH_RANGE=1 (or `--range`) and started through signoff, which supplies the corner's models, cells and temperature:

    HORVEK_MISMATCH_RANGE=1 HORVEK_MISMATCH_WORKERS=1 signoff sim signoff/horvek.toml mismatch --corner tt

In this mode the script prints none of the bench's own figures, so signoff reports the mismatch rows as not measured and exits 1. The range figures are read from the run's command.log (under build/signoff/horvek.sim.mismatch/spec/mismatch/CORNER/):

| Figure | Meaning |
|---|---|
| line_min_worst_ps, line_min_worst_seed | longest line_min over the seeds, and its seed |
| line_max_worst_ps, line_max_worst_seed | shortest line_max over the seeds, and its seed |
| line_min_margin_ps, line_max_margin_ps | distance of the worst seed from its row, positive where the row is met |
| line_min_best_ps, line_max_best_ps | the other end of each spread |
| nominal_line_min_ps, nominal_line_max_ps | the line without shifts |
| range_rows_missed | seeds that miss either row |
| range_extra_runs | runs beyond one for each end and seed |
| line_reaches_2g4_max_ps, line_reaches_1g6_min_ps | the limits of the two rows (416.7 and 625 ps), read from the specification's limits file |

The smallest overlap between adjacent bands is not read. It needs all 32 band ends of every seed, about 80 CPU minutes a corner against the 6.5 minutes of the two ends.

## Time step

The runs use trap with a 4 ps largest step, 125 steps a reference cycle. A check run of seed 1 at band 8 and 0.55 vdd (hand run of the bench's check run, schematic, tt) moved the intervals by at most 0.11 ps and the duty cycles by at most 0.02% against a 1 ps step. A 2.5 ps step moved them by 0.04 ps and cost 20% more. The line itself reads 0.5 ps longer at 4 ps than at 1 ps, which only shifts the set point.

## Results

### Matched stage

The stage that is built now has 36-fin nmos and 48-fin pmos two-device stacks, 18-fin switches, band loads 3.75 times those of the stacked stage, and the phase buffer's input inverter and the tap loads at 6 fins. The beta-multiplier runs on 800 nm devices, so its current spreads about 6% over seeds instead of tens of percent. Every row is met at every corner (`signoff sim signoff/horvek.toml mismatch --corner C`, schematic, with two workers):

| Corner | spacing_error_ps | duty_min_pct | duty_max_pct | spacing_sigma_ps | Worst spacing | Lowest duty | Highest duty | Bands | Fixture power | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4.12 | 47.32 | 51.74 | 1.40 | seed 15, phase5 | seed 11, phase8 | seed 14, phase7 | 6 to 11 | 0.950 mW | 318 s |
| ss | 3.81 | 47.56 | 50.21 | 1.39 | seed 15, phase5 | seed 11, phase8 | seed 14, phase7 | 5 to 8 | 0.849 mW | 368 s |
| ff | 3.87 | 47.87 | 52.13 | 1.38 | seed 17, phase7 | seed 11, phase8 | seed 14, phase7 | 8 to 15 | 1.215 mW | 456 s |

The margins are small. The lowest duty cycle at tt is 0.32% inside its row, and the stretch row of 3 ps for the spacing is missed at every corner. At ff the fastest seed already needs band 15. Each further step of width and current together costs about 0.16 mW of fixture power at tt and cuts the sigma only as the square root of the step, so the stage stops here. The three attempts are in the failure note "Delay line: matching of the starved stage".

At ss and 0 C the bench misses duty_low (run m1 in the table of runs below):

| Corner | spacing_error_ps | duty_min_pct | duty_max_pct | spacing_sigma_ps | Worst spacing | Lowest duty | Highest duty | Bands | Fixture power | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, 0 C | 4.69 | 46.74 | 51.62 | 1.55 | seed 17, phase7 | seed 11, phase8 | seed 14, phase7 | 2 to 7 | 0.702 mW | 605 s |

Seed 8 is also below the row, with 46.93% at phase8. Without shifts the line reads 0.33 ps of spacing error and 49.61% to 49.79% duty cycle, so the miss is mismatch (see "Mismatch bench: duty_low missed at ss and 0 C"). Every seed was set with one check.

### Range of the matched stage under mismatch

The range mode gives these figures, in ps (runs r1 to r7 in the table of runs below):

| Run | Corner | line_min, nominal | line_min over seeds | line_max, nominal | line_max over seeds | Seeds missing a row | CPU |
|---|---|---|---|---|---|---|---|
| r1 | tt | 273.7 | 248.0 to 313.0 (seed 17) | 956.8 | 799.5 (seed 16) to 1167.7 | 0 | 391 s |
| r2 | ss | 316.0 | 298.3 to 339.3 (seed 17) | 986.3 | 883.4 (seed 16) to 1119.7 | 0 | 328 s |
| r3 | ff | 234.0 | 208.0 to 275.3 (seed 17) | 826.5 | 674.9 (seed 16) to 1039.3 | 0 | 434 s |
| r4 | ss, 0 C | 346.7 | 312.4 to 400.0 (seed 17) | 1239.1 | 1016.4 (seed 16) to 1540.8 | 0 | 561 s |
| r5 | ff, 105 C, 0.665 V | 218.4 | 205.2 to 236.5 (seed 17) | 624.5 | 557.5 (seed 16) to 713.6 | 7 | 256 s |
| r6 | ss, fast passives | 251.7 | 244.0 to 261.8 (seed 20) | 647.3 | 609.9 (seed 16) to 687.8 | 2 | 227 s |
| r7 | ss, cwire 0.3 fF | 321.1 | 303.3 to 344.7 (seed 17) | 1013.2 | 907.5 (seed 16) to 1150.4 | 0 | 334 s |

The seed in parentheses is the worst one for the row. Every seed reaches 2.4 GHz (line_min at most 416.7 ps) and 1.6 GHz (line_max at least 625 ps) at tt, ss and ff, and at ss and 0 C. The tightest margins there are line_min at ss and 0 C, 16.8 ps at seed 17, and line_max at ff, 49.9 ps at seed 16. The doubled wire load at ss (cwire 0.3 fF) makes the line slower and is met too. At ff, 105 C and 0.665 V, where the nominal line is already 0.5 ps short of 625 ps, seven seeds miss line_reaches_1g6 and seed 16 reads 557.5 ps. At ss with fast passives (resistors 0.8 and capacitors 0.9 times) seeds 16 and 4 miss with 609.9 and 624.9 ps (see "Mismatch bench: fast seeds short of 1.6 GHz at two crossings"). The nominal ends agree with the delay-line bench's figures at tt, ss and ff (in "Delay line: matching of the starved stage") within 1.7 ps.

The spread is far wider than the 5% range margin named in finding C11 of the design review. Over the seeds the fast end moves by up to -11% and +18% and the slow end by up to -18% and +26% (ff, and ss at 0 C), by about half that at ss and 105 C and at ff, 105 C and 0.665 V, and by a third of it at ss with fast passives. The two ends of a seed move together. Seed 16 is the fastest line in every run and seed 17 the slowest in all but one, because the beta-multiplier and the bias generator set every stage's current. The slow end, where the stages run at a lower current, moves the most.

| Run | Command |
|---|---|
| m1 | `HORVEK_MISMATCH_WORKERS=1 signoff sim signoff/horvek.toml mismatch --corner ss --at temp=0` |
| r1 to r3 | `HORVEK_MISMATCH_RANGE=1 HORVEK_MISMATCH_WORKERS=1 signoff sim signoff/horvek.toml mismatch --corner C` |
| r4 | `HORVEK_MISMATCH_RANGE=1 HORVEK_MISMATCH_WORKERS=1 signoff sim signoff/horvek.toml mismatch --corner ss --at temp=0` |
| r5 | `HORVEK_MISMATCH_RANGE=1 HORVEK_MISMATCH_WORKERS=1 signoff sim signoff/horvek.toml mismatch --corner ff --at temp=105 --at vdd=0.665` |
| r6 | `HORVEK_MISMATCH_RANGE=1 HORVEK_MISMATCH_WORKERS=1 signoff sim signoff/horvek.toml mismatch --corner ss --at res_scale=0.8 --at cap_scale=0.9` |
| r7 | `HORVEK_MISMATCH_RANGE=1 HORVEK_MISMATCH_WORKERS=1 signoff sim signoff/horvek.toml mismatch --corner ss --at cwire=0.3e-15` |

Every run is on the schematic of commit 01a2034, whose circuits were unchanged in the working tree used (circuits/horvek_stage.sp with md5 c4dee048e7497f4367d527593165c115). The CPU is the run's own figure cpu_s on one worker.

### Stacked stage

On the stage with the first two-device starving stacks (12 and 16 fins) and the bias whose control leg's tail comes from the beta-multiplier, the full run (`signoff sim signoff/horvek.toml mismatch --corner tt`, schematic) stops at seed 3, whose beta-multiplier runs at about a quarter of its current (see "Mismatch bench: the beta-multiplier of seed 3 at a quarter of its current"). With shifts on every device of the line but none on the beta-multiplier (`--only 'xline.*'`, hand run with the tt corner's header and cells, schematic) the figures are:

| Corner | spacing_error_ps | duty_min_pct | duty_max_pct | spacing_sigma_ps | Worst spacing | Lowest duty | Highest duty | Bands | CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt | 6.44 | 46.18 | 54.28 | 2.27 | seed 9, phase8 | seed 11, phase8 | seed 14, phase7 | 3 to 7 | 554 s |

Without shifts this line reads 0.15 ps of spacing error and 50.10% to 50.73% duty cycle at tt. Its bias spreads the stage current enough that the seeds use bands 3 to 7 even with the beta-multiplier nominal. The line is still settling at the second edge, so the check reads about 1.2 ps longer than the short runs. The bench takes this offset from the nominal line's first check and adds it to every seed's short runs, which saves a second check per seed. At the third cycle the line is 0.4 ps short of its settled length, while the intervals and duty cycles are within 0.07 ps and 0.01% of their settled values (hand run of seven cycles, nominal line, tt).

### First stage

The stage with single 6-fin starving devices and 3-fin switches, and the bias before it, gave these figures (`signoff sim signoff/horvek.toml mismatch --corner C`, schematic):

| Corner | spacing_error_ps | duty_min_pct | duty_max_pct | spacing_sigma_ps | Worst spacing | Lowest duty | Highest duty | Bands | CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt | 6.64 | 46.40 | 56.25 | 2.20 | seed 20, phase3 | seed 8, phase8 | seed 14, phase7 | 5 to 13 | 425 to 527 s |
| ss | 7.06 | 46.34 | 53.55 | 2.10 | seed 6, phase2 | seed 4, phase6 | seed 14, phase7 | 2 to 7 | 531 s |
| ff | no figures | | | | | | | | |

At ff the nominal line needs band 15, and seeds whose stage current is high need a slower band than the line has (see "Mismatch bench: fast seeds at ff out of the line's reach"). Without shifts the first line reads 0.07 ps of spacing error and 49.30% to 49.66% duty cycle at tt, and 0.10 ps and 48.60% to 49.47% at ss. Every row misses, so the errors are random and come from the devices below. The ss run was made before the secant step, and seven of its seeds needed a second check.

### Where the errors come from

These runs on the first stage keep the shifts of one group of devices and zero the rest (`python3 -m horvek.mismatch --only GLOB`, hand runs with the tt corner's header and cells, schematic). With no shifts on the beta-multiplier every seed stays in band 10.

| Shifts on | spacing_error_ps | spacing_sigma_ps | duty_min_pct | duty_max_pct |
|---|---|---|---|---|
| every device | 6.64 | 2.20 | 46.40 | 56.25 |
| stages (`xline.xs[0-9].*`) | 5.59 | 1.64 | 45.94 | 53.36 |
| phase buffers (`xline.xb[0-9]*`) | 3.20 | 1.23 | 48.62 | 50.31 |
| phase buffers, input inverter only (`xline.xb[0-9]*.n?1`) | 2.96 | 1.21 | 48.63 | 50.34 |
| phase buffers, output inverter only (`xline.xb[0-9]*.n?2`) | 0.59 | 0.21 | 49.23 | 49.80 |
| input buffer (`xline.xin.*`) | 0.09 | 0.03 | 49.17 | 49.82 |

The input buffer sees the reference's sharp edge, so its shifts move every phase's duty cycle together by under 0.2% and leave the spacing alone. Its sizes stay as they are. The stages set the duty cycle. Their rising and falling edges go through different starving devices, so each stage adds its own duty error and the error grows along the line, with the worst phases at 6 to 8. They also give most of the spacing error. The phase buffers add about as much again to the spacing, but little to the duty cycle. Nearly all of the buffer's share comes from its 3-fin input inverter, whose trip point moves on the slow tap edge (45 ps from 20% to 80% at tt). The full run is worse than the sum of the groups would suggest, because the beta-multiplier's spread puts some seeds in slow bands at a lower stage current, where the same shifts move the current more (seed 14 at band 6 gives the highest duty cycle, 56.25%, against 53.36% with shifts on the stages alone at band 10).

The phase buffer's input inverter at 6 fins, with the line's tap loads at 6 fins to match, brings the buffers' own share down to a spacing sigma of 0.97 ps and a worst interval of 2.41 ps (same hand run, tt). It makes the line about 12% slower (band 8 is kept instead of band 10) and adds 3% to the fixture's power (0.441 against 0.427 mW). The buffers alone still fill half of the 5 ps row, so the spacing row needs the stages' starving devices sized first.

The phase buffer's delay from tap 4 to phase4, with 20 fF and one detector load on phase4, is 36.4 ps rising and 42.8 ps falling (hand run, tt, first stage, nominal line at band 10, 0.55 vdd), against a design target of 20 ps. Of this the input inverter takes about 11 ps, because its input is the slow tap edge. A four-inverter chain of 3, 6, 16 and 40 fins gives 33.5 and 39.0 ps for 0.14 mW more, so the two-inverter buffer stays.

## CPU

A corner takes 430 to 560 CPU seconds in the runs above, against a budget of 600. A seed costs two or three short runs of 1.2 ns (about 5 s each) and one check run of 2.35 ns (about 8 s), and the nominal line about 40 s. A seed that needs a second check adds about 8 s, which is why the bench carries the nominal line's offset between short runs and checks (20 second checks and 764 s on the stacked stage without it).

On the matched stage the bench at ss and 0 C took 605 CPU seconds (run m1). The range mode takes 227 to 561 CPU seconds a corner (runs r1 to r7). It makes one run for each end of each seed, and up to 17 more a corner for seeds whose line is over 10% from the nominal one, which is why it is not part of the bench.
