# Mismatch bench

ASAP7 has no mismatch models, so the mismatch bench (horvek/mismatch.py and horvek/offsets.py) draws its own. Every transistor of the macro carries a threshold shift (`delvtrand`) with a sigma of 15 mV/sqrt(nfin): the line, its bias and buffers, the beta-multiplier, the detector, the pump, the comparators, the sense flops, the windows, the divider and the dummy loads. A stack of N gates gets N shifts, one a gate.

Each shift is drawn from the seed and the device's flat instance name inside horvek_dll, for example `xline.xs3.nns1a` or `xpump.nup_src`. The name's SHA-256 (its first eight bytes) and the seed go into numpy's SeedSequence, which seeds a generator for that device alone. A device added in one block therefore leaves every other draw alone, and a device keeps its shift in every bench that contains it. Seeds 1 to 20 are fixed in the bench.

The bench reads the cells that signoff hands it and expands every subcircuit of a fixture into one flat netlist. The fixtures name their instances as the macro does (xbmr, xline, xpfd, xpump, xcomp_lo, xcomp_hi, xdummy0_s1 and so on), so a device's flat name is its name in the macro. Before any run the bench flattens horvek_dll itself and checks that every transistor of every fixture is a device of the macro under that name. Loads that a fixture adds in place of a macro block are named `xbench_*` and get no shift. The bench does not depend on device names or counts, so a redesigned block is picked up as it is.

## How a corner runs

The bench first works on the line without shifts. It runs the search as the logic does, a four-step binary search at the search tap (0.58 vdd) that keeps the slowest band whose line is shorter than 500 ps. Every trial is a short run of two reference edges, and it reads the second edge from buf0 to phase8, because the first edge through an idle line is about 37 ps slower (tt). One more short run at 0.5 vdd gives the slope, a short run near the predicted set point gives the second point, and the nominal line is set by interpolation and checked.

The line fixture holds the supply, the beta-multiplier, the vctrl and band sources, the reference through 200 ohm, the line with its duty stage and the 20 fF receiver loads, and it starts every latch of the duty stage cleared (see the failure note "Duty stage: latches start at their metastable point"). Each seed then runs on one of four workers, each in its own folder under $SIGNOFF_DIR and with one ngspice thread. The threshold shifts of the beta-multiplier and the bias move every stage's current, so most seeds need another band (see the failure note "Mismatch bench: a seed's line out of reach of the nominal band"). A seed's first trial is the nominal band at the search tap. The nominal trials, scaled by that delay, predict the band, and the seed steps down until its trial reads short. The chosen band's trial and a short run near the predicted set point give two points, vctrl is interpolated between them, and a check run with the reference at 2.0 GHz (50% duty) for three cycles reads the line. The check run carries the macro's detector and pump on buf0 and phase8 and the detector's dummy inputs on phase1 to phase7, as horvek_dll has them, so that it doubles as the first run of the static error below. If the line is off 500 ps by more than 1 ps, one more step is taken along the secant from the check to the nearest earlier point on the other side of 500 ps, and checked again. A seed that ends in band 15 must read long in band 15 at the slow edge (0.4 vdd), as the search requires.

Once a seed's line is set, the same worker composes its static phase error and measures its comparators, as described below. A seed whose line is still off, a band 15 that reads short at the slow edge, a failed ngspice run or a missing edge stops the bench with an error and no figures.

The spacing and duty figures come from the last full cycle of the check run, which starts at the third rising edge of buf0. All edges are taken at vdd/2. The intervals run from buf0 to phase1, phase1 to phase2, and so on to phase8, and each phase's duty cycle is its high time over its period.

The duty cycles are then moved to the seed's lock point. The check run holds the line within 1 ps of 500 ps, while the seed's own detector and pump hold it at 500 ps plus the seed's static error. Phases 1 to 4 are high for half the line and phases 5 to 8 for the period less half the line, so a line longer by e raises the first four by e/2T and lowers the last four as much. The bench adds this for e equal to the static error less the check run's own error, so each seed's duty cycles are those of its closed loop. A seed whose pump stalled keeps the duty cycles of its check run, and the bench counts such seeds as duty_lock_missing.

## Static phase error over the seeds

Twenty closed loops a corner would cost over 150 CPU-minutes, so the bench composes each seed's static error from short runs instead. It adds the macro's detector (armed 50 ps into the run) and pump to the seed's line fixture, on buf0 and phase8, with buf0's wire, and the detector's dummy inputs on phase1 to phase7. In the macro buf0 and phase8 carry nothing else besides their receivers. The detector, pump and dummies run from a supply of their own, so the fixture's power is still the line's. vctrl stays on the fixture's source, which holds it and takes the pump's current. Every device carries the seed's shifts, so the run contains the reset overlap times the pump's dI/I, the detector's own path mismatch, the mismatch of the edge detectors, latches and buffers of tap 0 and tap 8 and the pump's charge injection, all driven by the seed's real tap edges.

A run reads one edge pair: phase8's rise that follows buf0's third rise, against buf0's fourth rise. The error of that pair is phase8 against buf0 plus T, with the sign of the loop bench's signed_error_ps. The charge is the source's current integrated over the period centred on buf0's fourth rise, positive when the pump charges vctrl. The detector only counts a buf0 edge after the first phase8 edge, so the third pair is the second that the detector compares.

The first run holds vctrl at the seed's set point, and is the check run that set the line. The second run moves vctrl along the seed's own delay slope so that the error lands 2 ps past the zero predicted from the first run and two thirds of the nominal line's charge gain. The nominal gain is read across zero error, where both currents switch, and far from zero one side charges more slowly, so the lower gain aims past the zero more often. The error at zero charge is read on the straight line through the two runs. When the two runs lie on the same side of zero charge, a third run is aimed 2 ps past the zero of the first two, and the zero is read between the last two. The up and down currents charge at different rates on either side of zero error, so a zero read across that point is slightly off, and the third run avoids that. A pump whose charge falls as phase8 lags, or whose zero lies more than 40 ps beyond the last run, has stalled, and the seed gets no static error. The bench then prints the number of such seeds (static_stalled) and the first of them in place of static_error_ps and its spread, so the row static_error_mismatch reads no figure and fails, while the spacing, duty and comparator figures stand. The nominal line's pump must not stall, or the bench stops.

For example, seed 15 at tt read +0.826 fC at +0.07 ps and -0.131 fC at -26.05 ps, so its static error is -22.47 ps: phase8 settles 22.5 ps ahead of buf0 plus T. Seed 16, whose pump is weak, read -0.116 fC at -0.20 ps and -0.067 fC at +5.34 ps, and a third run read +0.006 fC at +15.65 ps, which gives +14.75 ps (run w1 below).

## Comparator offsets

Each seed's comparators run on the pump's always-on ladder. The bench takes the ladder's resistors between vdd, ref_hi, ref_lo and ground from the pump's netlist as they are, adds the two comparators (range_lo's with ref_lo on its plus input, range_hi's with ref_hi on its minus input) and a clk_logic of four reference periods. Each comparator's vctrl input has its own source, through 1k and 10 fF. One run makes nine decisions a comparator, a binary search 0.1 vdd either side of the comparator's nominal tap, one decision a clock cycle. The output is read 0.8 ns after clk_logic falls, and the source is moved while the input switches are open. The trip point lies midway between the highest input read on the low side and the lowest read on the high side, within 0.14 mV. The offset is the trip point less the tap's own level in the same run.

No row reads the offsets (the divider bench's row comparators_decide judges the comparators), so the comparators run at tt alone. `HORVEK_MISMATCH_COMPARATORS=1` runs them at any corner, and the bench prints comparators_run = 0 where they did not run.

The offsets are set against two margins. The closing tap (0.64 vdd) must stay above range_hi's trip point, so a dead pump leaves range_hi set and the loop never reads locked. Its margin is 0.64 vdd less the trip point. The lock margin is the distance from each seed's set vctrl to the nearer of 0.4 and 0.6 vdd, and the lock margin after offsets is the distance to the nearer trip point.

## Figures

| Figure | Meaning |
|---|---|
| spacing_error_ps | largest abs(interval - 62.5 ps) over all seeds and intervals (row phase_spacing, max 5 ps, stretch 3 ps) |
| duty_min_pct, duty_max_pct | lowest and highest duty cycle of phase1 to phase8 over all seeds at their lock points (rows duty_low and duty_high, 47% to 53%) |
| duty_set_min_pct, duty_set_max_pct | the same at the check runs' set points |
| duty_lock_missing | seeds whose duty cycles stay at the set point, because their pump stalled |
| spacing_mean_ps, spacing_sigma_ps | mean and standard deviation of all 160 signed interval errors |
| duty_mean_pct, duty_sigma_pct | mean and standard deviation of all 160 duty cycles at the lock points |
| duty_4sigma_low_pct, duty_4sigma_high_pct | the mean less and plus 4 sigma, which the design holds inside 47% to 53% |
| duty_set_mean_pct, duty_set_sigma_pct | mean and standard deviation at the set points |
| spacing_worst_seed, spacing_worst_phase | where the worst interval is, as the seed and the phase at its end |
| duty_min_seed, duty_min_phase, duty_max_seed, duty_max_phase | where the duty extremes are |
| nominal_spacing_error_ps, nominal_duty_min_pct, nominal_duty_max_pct | the same figures on the line without shifts, the duty cycles at its lock point |
| static_error_ps, static_error_signed_ps, static_error_worst_seed | largest magnitude of the static error over the seeds (row static_error_mismatch, max 8 ps), its sign and its seed |
| static_error_mean_ps, static_error_sigma_ps | mean and standard deviation of the seeds' static errors |
| static_unbracketed | seeds whose last two runs lie on one side of zero charge |
| static_stalled, static_stalled_seed | seeds whose pump stalled, and the first of them; with any, no static_error_ps is printed |
| nominal_static_error_ps, nominal_pump_gain_ua | the static error without shifts, and its charge gain in uA (fC a ps) |
| pump_gain_min_ua, pump_gain_min_seed | the lowest charge gain over the seeds, and its seed |
| comp_lo_offset_worst_mv, comp_hi_offset_worst_mv | offset of the largest magnitude over the seeds, with its seed in comp_*_offset_worst_seed |
| comp_lo_offset_mean_mv, comp_lo_offset_sigma_mv, comp_hi_offset_mean_mv, comp_hi_offset_sigma_mv | mean and standard deviation of the offsets |
| nominal_comp_lo_offset_mv, nominal_comp_hi_offset_mv | the offsets without shifts |
| closing_margin_min_mv, closing_margin_seed, closing_margin_sigmas | smallest margin of the closing tap over range_hi's trip point, its seed, and the margins' mean over their sigma |
| lock_margin_min_mv, lock_margin_seed | smallest distance from a seed's set vctrl to 0.4 or 0.6 vdd |
| lock_trip_margin_min_mv, lock_trip_margin_seed, lock_trip_margin_sigmas | the same to the seed's own trip points |
| vctrl_min_frac, vctrl_max_frac, band_min, band_max | where the seeds' lines were set |
| nominal_power_mw, power_max_mw | supply power of the line fixture (beta-multiplier, line and buffers, not the detector, pump or dummies) over the measured cycle |
| extra_checks | how many seeds needed a second check |
| static_cpu_s, comparator_cpu_s | CPU seconds of the static-error runs after the check and of the comparator runs, the nominal ones included |
| cpu_s | CPU seconds of the bench and all its ngspice runs |

The bench also prints each seed's band, vctrl, line, intervals, duty cycles at the set and at the lock point, static error with its runs, and trip points. `--workers N` (or HORVEK_MISMATCH_WORKERS) sets the number of workers, which is 4 by default. `--only GLOB` keeps the shifts of the devices whose flat name matches and sets the others to zero, with the same draws as the full run.

## Check of the composition

The loop bench can run with one seed's shifts on every device of the macro. With `--seed N` (or HORVEK_LOOP_SEED) it flattens its instance of horvek_dll and draws each device's shift by the same rule, under the device's name inside the macro. `make static-check SEED=N BAND=B CORNER=C` runs it through signoff in the seed's band (from the mismatch bench's log), without the ripple part, and prints the loop's figures. signoff then reports the loop's rows as not measured, which is expected. The target names the corners' own wire load, so that signoff does not also run the doubled-wire case of row lock_transistors_wire2. A check costs 5 to 8 CPU-minutes (runs c1 and c2 in the results), so it is not part of CI.

## Range under mismatch

The bench above sets every seed's line at 2.0 GHz only. A second mode of the same script reads how far each seed's line reaches at both ends, so that we know whether a die still covers 1.6 and 2.4 GHz. It flattens the line as above and draws exactly the bench's shifts for seeds 1 to 20, with the beta-multiplier and the bias generator mismatched too. Each seed's line_min (band 0 at 0.6 vdd) and line_max (band 15 at 0.4 vdd) are read as the delay-line bench reads them: the second edge from buf0 to phase8 at vdd/2, with the reference period within 10% of the delay. A seed's first run of each end uses the nominal line's delay as the period. A delay more than 10% off its period is run again at that delay, and a run in which the second edge never arrives is repeated at twice the period, up to three runs in all. A reading that is still off after three runs, a failed ngspice run or a garbled record stops the run with an error and no figures.

The mode is set with `--range` (or HORVEK_MISMATCH_RANGE=1) and started through signoff, which supplies the corner's models, cells and temperature. The bench entry mismatch_range runs it with `--range`, and signoff judges its rows:

    HORVEK_MISMATCH_WORKERS=2 signoff sim -j 1 signoff/horvek.toml mismatch_range

Without `--corner` this runs the rows' own three cases, ff at 105 C and 0.665 V and ss with fast passives (resistors 0.8 and capacitors 0.9 times) at 0 C and 105 C. Rows line_reaches_1g6_mismatch_hot_low and line_reaches_1g6_mismatch_fast_passives hold the worst seed's line_max to 625 ps there, and line_reaches_2g4_mismatch_hot_low and line_reaches_2g4_mismatch_fast_passives its line_min to 416.7 ps. `-j 1` keeps signoff from running the cases side by side, each with its own workers. At any other corner the mode can also be started through the mismatch bench, as before:

    HORVEK_MISMATCH_RANGE=1 HORVEK_MISMATCH_WORKERS=2 signoff sim -j 1 signoff/horvek.toml mismatch --corner tt --at temp=25

There the script prints none of the bench's own figures, so signoff reports the mismatch rows as not measured and exits 1, and the range figures are read from the run's command.log (under build/signoff/horvek.sim.mismatch/spec/mismatch/CORNER/). `--only GLOB` keeps the shifts of a group of devices, as in the bench, to show which group sets the spread.

| Figure | Meaning |
|---|---|
| line_min_worst_ps, line_min_worst_seed | longest line_min over the seeds, and its seed |
| line_max_worst_ps, line_max_worst_seed | shortest line_max over the seeds, and its seed |
| line_min_margin_ps, line_max_margin_ps | distance of the worst seed from its row, positive where the row is met |
| line_min_best_ps, line_max_best_ps | the other end of each spread |
| line_min_mean_ps, line_min_sigma_ps, line_max_mean_ps, line_max_sigma_ps | mean and sample standard deviation of each end over the seeds |
| line_min_4sigma_ps, line_max_4sigma_ps | the mean plus 4 sigma of line_min and the mean less 4 sigma of line_max |
| line_min_limit_sigmas, line_max_limit_sigmas | distance of each row's limit from the mean, in sigmas, positive on the side that meets the row |
| nominal_line_min_ps, nominal_line_max_ps | the line without shifts |
| range_rows_missed | seeds that miss either row |
| range_extra_runs | runs beyond one for each end and seed |
| line_reaches_2g4_max_ps, line_reaches_1g6_min_ps | the limits of the two rows (416.7 and 625 ps), read from the specification's limits file |

A spread needs two seeds or more, so a run of one seed stops with an error. We design for the limit at 4 sigma from the mean or more.

The smallest overlap between adjacent bands is not read. It needs all 32 band ends of every seed, about 16 times the CPU of the two ends.

## Time step

The runs use trap with a 4 ps largest step, 125 steps a reference cycle. A check run of seed 1 at band 8 and 0.55 vdd (hand run of the bench's check run, schematic, tt) moved the intervals by at most 0.11 ps and the duty cycles by at most 0.02% against a 1 ps step. A 2.5 ps step moved them by 0.04 ps and cost 20% more. The line itself reads 0.5 ps longer at 4 ps than at 1 ps, which only shifts the set point.

The static-error runs use the same 4 ps step, and the comparator runs trap with a 4 ps largest step (see "Mismatch bench: time step too small in the comparators' search"). The static error composed without shifts agrees with the loop bench, which runs gear at 2.5 ps, within 0.2 ps (see the results below).

## Results

### Duty stage

These runs are on the design with the duty stage: every phase and buf0 out of a reset-dominant latch set by its own tap's edge detector and reset through a driver by the tap half a period later, the sense copies of taps 0, 2, 3, 5 and 8, and a copy of the detector's input on phases 1 to 7. The pump, detector and comparators are those of runs x1 to x4 below. Each run is `HORVEK_MISMATCH_WORKERS=3 signoff sim signoff/horvek.toml mismatch --corner C --at temp=T` on the schematic of commit 027e7b0, and the CPU is the bench's own cpu_s. The duty cycles are read at each seed's lock point.

| Run | Command's corner and temperature |
|---|---|
| d1 | `--corner tt --at temp=25` |
| d2 | `--corner ss --at temp=105` |
| d3 | `--corner ff --at temp=0` |
| d4 | `--corner ss --at temp=0` |

| Run | Corner | duty_min_pct (seed, phase) | duty_max_pct (seed, phase) | duty mean, sigma % | mean less and plus 4 sigma | At the set point: min, max, sigma % | Nominal line |
|---|---|---|---|---|---|---|---|
| d1 | tt | 49.26 (seed 11, phase1) | 51.23 (seed 17, phase8) | 50.16, 0.34 | 48.78, 51.53 | 49.27, 51.24, 0.35 | 50.07 to 50.24 |
| d2 | ss | 49.26 (seed 17, phase4) | 51.00 (seed 17, phase8) | 49.95, 0.32 | 48.68, 51.22 | 49.25, 50.97, 0.32 | 49.89 to 50.01 |
| d3 | ff | 49.41 (seed 11, phase2) | 51.08 (seed 17, phase8) | 50.18, 0.32 | 48.90, 51.47 | 49.42, 51.11, 0.33 | 50.08 to 50.26 |
| d4 | ss, 0 C | 49.43 (seed 11, phase1) | 51.11 (seed 17, phase8) | 50.18, 0.34 | 48.80, 51.55 | 49.34, 51.08, 0.36 | 50.09 to 50.25 |

| Run | Corner | spacing_error_ps (seed, phase) | spacing mean, sigma ps | Bands | Fixture power, nominal | CPU (static part, comparators) |
|---|---|---|---|---|---|---|
| d1 | tt | 3.91 (seed 9, phase6) | -0.00, 1.28 | 6 to 12 | 1.062 mW | 1000 s (485 s, 97 s) |
| d2 | ss | 3.51 (seed 14, phase3) | -0.00, 1.26 | 4 to 8 | 0.930 mW | 884 s (434 s, 95 s) |
| d3 | ff | 3.67 (seed 9, phase6) | 0.03, 1.20 | 8 to 15 | 1.352 mW | 1034 s (504 s, 95 s) |
| d4 | ss, 0 C | 4.05 (seed 14, phase3) | 0.04, 1.35 | 2 to 7 | 0.814 mW | 1037 s (499 s, 102 s) |

| Run | Corner | static_error_ps (seed) | mean, sigma ps | mean's size plus 4 sigma | nominal | Weakest pump gain |
|---|---|---|---|---|---|---|
| d1 | tt | -3.24 (seed 2) | -0.33, 1.26 | 5.37 | -0.01 | 45.1 uA (seed 9), nominal 56.9 uA |
| d2 | ss | -3.84 (seed 2) | -0.48, 1.66 | 7.12 | -0.11 | 50.6 uA (seed 3), nominal 54.1 uA |
| d3 | ff | 2.23 (seed 18) | 0.13, 1.04 | 4.27 | 0.14 | 52.5 uA (seed 16), nominal 71.9 uA |
| d4 | ss, 0 C | -3.98 (seed 2) | -0.62, 1.79 | 7.77 | -0.08 | 32.0 uA (seed 13), nominal 35.0 uA |

The duty rows are met at every corner with room. The duty cycle's sigma over the seeds fell from 0.72 to 0.97 points to 0.32 to 0.34, and 47% and 53% now lie 8.3 to 9.9 sigma from the mean, where they lay about 3 sigma away before (runs x1 to x4). Moving a seed to its lock point moves its phases by up to 0.20 (ff) to 0.42 points (ss and 0 C), up for phases 1 to 4 and down for phases 5 to 8 or the other way round, and the extremes over the seeds moved by under 0.1 point. What is left is the mismatch of the four stages' rising delays between a phase's set and reset taps, and of the edge detectors, latches and buffers, which see the slow tap edge only at the edge detector's input. Every phase's highest duty cycle at every corner is seed 17's phase8, whose high time runs from tap 8 to tap 4 of the next cycle.

The spacing moved the other way. Every rising edge now passes the edge detector and the latch as well as the phase buffer, and the spacing sigma is now 1.28, 1.26, 1.20 and 1.35 ps at tt, ss, ff and ss at 0 C, against 1.19, 1.14, 1.21 and 1.28 ps in runs x1 to x4. The row phase_spacing is met with 0.95 ps to spare at the worst (ss and 0 C), but 4 sigma of the spread is now 4.8 to 5.4 ps against the 5 ps row, over it at tt, ss and ss at 0 C, where before it was over only at ss and 0 C. The edge detector's nmos on the slow tap edge gives most of an edge's mismatch (0.49 ps a sigma of its threshold, hand runs of the line fixture at tt with one device shifted at a time), as the phase buffer's input inverter did before. The latch's pull-up pair adds 0.29 ps and the phase buffer after it 0.24 ps. The tap input's size is fixed by the tap load, so a smaller spread needs wider latch devices and a faster latch output, which would cost much of the 27 uW left under the power row (see "Horvek architecture", section "Changes for the duty cycle and the line's range"). The stretch row phase_spacing_3ps is missed at every corner.

The static error is as before: the mean's size plus 4 sigma is 5.37, 7.12, 4.27 and 7.77 ps against 5.26, 7.10, 4.82 and 7.77 ps in runs x1 to x4, still under 8 ps and closest at ss and 0 C. The comparator figures are those of the unchanged comparators, within 0.3 mV of runs x1 to x4.

The bench's CPU did not grow with the duty stage, although the line fixture went from 337 to 491 transistors and the macro from 946 to 1044: 884 to 1037 s a corner against 964 to 1132 s, on a machine shared with other work.

### Whole macro mismatched, pump with matched cascode gates

These runs are on the design as it stands: every gate at 20 nm, the pump with 1:1 copy and nmos reference stacks, three-gate sources and the enlarged cascode-gate feeds and self-cascode stacks, the shorter detector reset and the 32-fin comparator inputs. Each is `HORVEK_MISMATCH_WORKERS=2 signoff sim signoff/horvek.toml mismatch --corner C --at temp=T` on the schematic of commit a6e2291, and the CPU is the bench's own cpu_s.

| Run | Corner | spacing_error_ps (seed, phase) | spacing mean, sigma ps | duty_min_pct (seed, phase) | duty_max_pct (seed, phase) | duty mean, sigma % | Bands | CPU |
|---|---|---|---|---|---|---|---|---|
| x1 | tt | 2.86 (seed 6, phase8) | 0.00, 1.19 | 47.75 (seed 6, phase8) | 52.89 (seed 16, phase8) | 49.81, 0.92 | 6 to 12 | 1081 s |
| x2 | ss | 2.80 (seed 20, phase8) | -0.00, 1.14 | 47.50 (seed 8, phase4) | 51.40 (seed 16, phase8) | 49.17, 0.72 | 4 to 8 | 964 s |
| x3 | ff | 3.30 (seed 1, phase4) | 0.03, 1.21 | 48.01 (seed 6, phase8) | 53.52 (seed 16, phase8) | 50.19, 0.97 | 8 to 15 | 1094 s |
| x4 | ss, 0 C | 3.45 (seed 20, phase2) | -0.03, 1.28 | 46.95 (seed 6, phase8) | 52.75 (seed 16, phase8) | 49.65, 0.95 | 2 to 7 | 1132 s |

| Run | Corner | static_error_ps (seed) | mean, sigma ps | mean's size plus 4 sigma | nominal | Weakest pump gain | Static CPU |
|---|---|---|---|---|---|---|---|
| x1 | tt | -3.23 (seed 2) | -0.49, 1.19 | 5.26 | -0.47 | 40.5 uA (seed 7), nominal 56.7 uA | 552 s |
| x2 | ss | -3.91 (seed 2) | -0.52, 1.65 | 7.10 | -0.12 | 51.7 uA (seed 11), nominal 54.0 uA | 488 s |
| x3 | ff | 2.35 (seed 8) | 0.20, 1.16 | 4.82 | 0.53 | 40.0 uA (seed 4), nominal 61.3 uA | 562 s |
| x4 | ss, 0 C | -4.24 (seed 2) | -0.77, 1.75 | 7.77 | -0.24 | 35.7 uA (seed 11), nominal 37.3 uA | 572 s |

| Run | Corner | range_lo offset: worst (seed), mean, sigma mV | range_hi offset: worst (seed), mean, sigma mV | Closing margin, least (seed), spread | Lock margin, least (seed) | Lock margin after offsets, least (seed), spread | Comparator CPU |
|---|---|---|---|---|---|---|---|
| x1 | tt | -11.9 (seed 17), -5.2, 4.8 | -7.8 (seed 4), -2.4, 4.1 | 22.4 (seed 19), 7.4 sigma | 13.2 (seed 5) | 9.5 (seed 5), 2.6 sigma | 131 s |
| x2 | ss | -12.1 (seed 17), -4.9, 5.1 | -8.7 (seed 17), -2.8, 4.3 | 21.3 (seed 19), 6.9 sigma | 15.4 (seed 10) | 8.0 (seed 10), 2.8 sigma | 138 s |
| x3 | ff | -12.2 (seed 17), -5.7, 4.6 | -7.3 (seed 4), -1.9, 4.1 | 22.9 (seed 19), 7.6 sigma | 17.4 (seed 11) | 11.5 (seed 11), 3.3 sigma | 134 s |
| x4 | ss, 0 C | -11.3 (seed 17), -4.8, 4.7 | -7.9 (seed 4), -2.5, 4.1 | 21.3 (seed 19), 7.1 sigma | 12.9 (seed 6) | 7.8 (seed 6), 2.6 sigma | 132 s |

The static error's worst seed is under 4 ps at tt, ss and ff and 4.24 ps at ss and 0 C, and the mean's size plus 4 sigma is under 8 ps everywhere, 7.77 ps at ss and 0 C at the most. Against the first pump (runs w1 to w4 below) the spread fell from 11 ps of sigma to 1.2 to 1.8 ps. The pump with 1:1 stacks but the first cascode-gate feeds read 5.73 ps at tt, 5.98 ps at ss, 3.81 ps at ff and 8.45 ps at ss and 0 C (sigma 2.38, 2.68, 1.90 and 3.54 ps, same command on commit 1b248ee), which is why the project row static_error_mismatch_cold exists (see the failure note "Pump: static error over the seeds twice the DC prediction").

A closed loop with seed 9's shifts at ss (`make static-check SEED=9 BAND=6 CORNER=ss`, schematic, commit 1b248ee, 296 CPU s) locked at -6.115 ps against -5.977 ps composed on the same circuits, within 0.14 ps.

Duty and spacing do not depend on the pump, so they read the same on both pumps. duty_high misses at ff (53.52% at seed 16, phase8) and duty_low at ss and 0 C (46.95% at seed 6, phase8, project row duty_low_cold). With sigmas of 0.7 to 1.0 points the 3% limits sit at about 3 sigma from the mean, short of the 4 sigma we design for (see the failure note "Mismatch bench: duty_high missed at ff with the whole macro drawn").

The closing tap stays at least 21.3 mV above range_hi's trip point on every seed, 6.9 sigma or more of that margin's spread. The lock margin after the offsets is thinner, 7.8 to 11.5 mV at 2.6 to 3.3 sigma, at the seeds' set points for a 500 ps period.

### Range over the seeds with the whole macro drawn

These runs of the range mode draw every device of the macro by its flat name, with the bias generator and the beta-multiplier on stacks of 20 nm gates. Runs q1 to q3 are on the stage with bit 3's capacitor at 8.3 fF (commit bb778b9), and q4 to q6 with 10 fF (commit 38b5a88, whose circuits are those of commit 0c81a02). Runs q7 to q9 add the first step of the bias generator's matching, its fold and vbp mirror as stacks of four 20 nm gates and its control pair as stacks of two (commit f3c2118), and q10 to q12 stacks of six and four (commit c90be08). That bias was not kept, because it slowed the line's slow end and raised the delay gain at ff beyond what the loop's bandwidth row allows, so the design runs on the bias of runs q4 to q6. All are schematic, with two workers, and the CPU is the run's own cpu_s. Figures are in ps.

| Run | Case | Bit 3 | line_max nominal | line_max mean, sigma | Worst line_max (seed) | Best | Limit from the mean | Seeds under 625 ps | Worst line_min (seed) | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| q1 | ff, 105 C, 0.665 V | 8.3 fF | 645.5 | 649.0, 44.4 | 547.7 (seed 7) | 733.3 | 0.54 sigma | 4 | 235.1 (seed 19) | 116 s |
| q2 | ss, fast passives, 105 C | 8.3 fF | 661.7 | 663.7, 26.7 | 602.7 (seed 7) | 715.3 | 1.45 sigma | 1 | 261.6 (seed 19) | 98 s |
| q3 | ss, fast passives, 0 C | 8.3 fF | 728.1 | 742.2, 61.9 | 608.9 (seed 7) | 861.1 | 1.89 sigma | 1 | 273.6 (seed 19) | 138 s |
| q4 | ff, 105 C, 0.665 V | 10 fF | 675.7 | 681.1, 47.2 | 573.4 (seed 7) | 770.8 | 1.19 sigma | 2 | 235.1 (seed 19) | 128 s |
| q5 | ss, fast passives, 105 C | 10 fF | 691.8 | 695.3, 28.3 | 630.4 (seed 7) | 749.8 | 2.49 sigma | 0 | 261.6 (seed 19) | 97 s |
| q6 | ss, fast passives, 0 C | 10 fF | 761.4 | 778.1, 65.8 | 636.3 (seed 7) | 904.6 | 2.33 sigma | 0 | 273.6 (seed 19) | 159 s |
| q7 | ff, 105 C, 0.665 V | 10 fF | 715.2 | 714.9, 25.0 | 652.9 (seed 7) | 765.3 | 3.60 sigma | 0 | 230.2 (seed 9) | 111 s |
| q8 | ss, fast passives, 105 C | 10 fF | 694.4 | 693.4, 15.1 | 657.4 (seed 7) | 723.5 | 4.53 sigma | 0 | 252.6 (seed 9) | 103 s |
| q9 | ss, fast passives, 0 C | 10 fF | 759.7 | 763.0, 29.6 | 693.3 (seed 7) | 823.6 | 4.66 sigma | 0 | 257.0 (seed 9) | 129 s |
| q10 | ff, 105 C, 0.665 V | 10 fF | 720.0 | 721.5, 22.0 | 667.0 (seed 7) | 764.2 | 4.39 sigma | 0 | 229.0 (seed 9) | 110 s |
| q11 | ss, fast passives, 105 C | 10 fF | 694.5 | 694.3, 13.1 | 662.6 (seed 7) | 719.8 | 5.28 sigma | 0 | 251.1 (seed 9) | 127 s |
| q12 | ss, fast passives, 0 C | 10 fF | 759.0 | 763.6, 24.8 | 703.4 (seed 7) | 813.0 | 5.60 sigma | 0 | 254.6 (seed 9) | 146 s |

| Run | Command |
|---|---|
| q1 | `HORVEK_MISMATCH_RANGE=1 HORVEK_MISMATCH_WORKERS=2 signoff sim signoff/horvek.toml mismatch --corner ff --at temp=105 --at vdd=0.665` |
| q2, q3 | `HORVEK_MISMATCH_RANGE=1 HORVEK_MISMATCH_WORKERS=2 signoff sim signoff/horvek.toml mismatch --corner ss --at res_scale=0.8 --at cap_scale=0.9`, which also runs the case at 0 C for row duty_low_cold |
| q4 to q12 | `HORVEK_MISMATCH_WORKERS=2 signoff sim -j 1 signoff/horvek.toml mismatch_range` |

The fast end does not move with bit 3 and meets line_reaches_2g4 on every seed, 273.6 ps at the worst, with a mean of 219.9, 251.3 and 255.2 ps and a sigma of 8.7, 5.5 and 10.6 ps in the three cases. At the slow end the sigma is 6.9% of the mean at ff, 105 C and 0.665 V, 4.1% at ss with fast passives and 8.5% with fast passives at 0 C, so no case has its limit at 4 sigma. At ff, 105 C and 0.665 V the seeds run from -15% to +14% of the nominal line, against -10.7% to +14.3% in the first run of the range mode (run r5 below), so the first run's single draw on each 800 nm device was not what set the spread. The draws are new, so seed 7 is now the fastest line and seed 19 the slowest. With 10 fF every seed meets 1.6 GHz at ss with fast passives, and seeds 7 and 12 still miss at ff, 105 C and 0.665 V (616.9 ps at seed 12). The bias generator's PMOS summing fold gives about 65% of the variance (hand runs with `--only`, see the failure note "Delay line: slow end short of 1.6 GHz over the seeds on the stacked bias").

With the bias generator's copies stacked (runs q10 to q12, not kept) every seed met both rows at both crossings, and the slow end's limit lies 4.39 sigma from the mean at ff, 105 C and 0.665 V, 5.28 sigma at ss with fast passives and 5.60 sigma there at 0 C. The slow end's sigma is 3.0%, 1.9% and 3.2% of the mean. Part of the margin at ff, 105 C and 0.665 V comes from a nominal line 44 ps slower, because the stacked copies no longer run above their fin ratio. The rest of the spread is led by the beta-multiplier and by the stack diodes that the stages copy, as the failure note gives.

### Whole macro mismatched, first pump

These runs draw every device of the macro by its name, on the circuits of commit 06658f9 with the bench of commit 1f3ff0c (schematic, three workers):

| Run | Command |
|---|---|
| w1 | `HORVEK_MISMATCH_WORKERS=3 signoff sim signoff/horvek.toml mismatch --corner tt --at temp=25` |
| w2 | `HORVEK_MISMATCH_WORKERS=3 signoff sim signoff/horvek.toml mismatch --corner ss --at temp=105` |
| w3 | `HORVEK_MISMATCH_WORKERS=3 signoff sim signoff/horvek.toml mismatch --corner ff --at temp=0` |
| w4 | `HORVEK_MISMATCH_WORKERS=3 signoff sim signoff/horvek.toml mismatch --corner ss --at temp=0` |

Each `--at temp` names the corner's own temperature (or 0 C for w4), so signoff runs that one case. Without it, signoff also runs the corner at 0 C for the crossing of row duty_low_cold.

| Run | Corner | spacing_error_ps | Worst spacing | Spacing mean, sigma (ps) | duty_min_pct | duty_max_pct | Duty mean, sigma (%) | Bands | CPU |
|---|---|---|---|---|---|---|---|---|---|
| w1 | tt | 3.18 | seed 1, phase4 | -0.01, 1.21 | 47.75 (seed 8, phase4) | 52.89 (seed 16, phase8) | 49.84, 0.97 | 6 to 11 | 844 s |
| w2 | ss | 2.82 | seed 20, phase8 | -0.01, 1.13 | 47.35 (seed 12, phase7) | 51.40 (seed 16, phase8) | 49.12, 0.74 | 5 to 8 | 863 s |
| w3 | ff | 3.21 | seed 1, phase4 | 0.05, 1.21 | 48.09 (seed 6, phase8) | 53.75 (seed 16, phase8) | 50.22, 0.99 | 8 to 15 | 807 s |
| w4 | ss, 0 C | 3.29 | seed 20, phase2 | -0.02, 1.29 | 46.86 (seed 6, phase8) | 52.75 (seed 16, phase8) | 49.64, 0.98 | 2 to 7 | 892 s |

| Run | Corner | static_error_ps | Mean, sigma (ps) | Without shifts (ps) | Stalled pumps | Lowest pump gain | Static CPU |
|---|---|---|---|---|---|---|---|
| w1 | tt | -22.47 (seed 15) | -0.84, 11.11 | 0.01 | 0 | 7.1 uA (seed 16), nominal 51.2 uA | 425 s |
| w2 | ss | -19.81 (seed 2) | -1.98, 9.26 | -0.79 | 0 | 32.1 uA (seed 16), nominal 52.8 uA | 441 s |
| w3 | ff | no figure | - | 0.09 | 1 (seed 16) | 29.6 uA (seed 13), nominal 74.1 uA | 406 s |
| w4 | ss, 0 C | no figure | - | -0.92 | 1 (seed 16) | 26.0 uA (seed 15), nominal 37.9 uA | 453 s |

| Run | Corner | range_lo offset: worst, mean, sigma (mV) | range_hi offset: worst, mean, sigma (mV) | Closing margin, least (mV) | Lock margin, least (mV) | Lock margin after offsets, least (mV) | Comparator CPU |
|---|---|---|---|---|---|---|---|
| w1 | tt | -18.4 (seed 17), -5.9, 9.4 | 14.6 (seed 19), -1.3, 8.0 | 13.4 (seed 19), 3.7 sigma | 14.1 (seed 11) | 3.3 (seed 17), 2.1 sigma | 86 s |
| w2 | ss | -18.6 (seed 15), -5.3, 10.0 | 14.7 (seed 19), -1.5, 8.1 | 11.9 (seed 19), 3.5 sigma | 15.9 (seed 12) | 13.1 (seed 13), 2.1 sigma | 85 s |
| w3 | ff | -19.4 (seed 17), -6.7, 9.3 | 14.5 (seed 19), -1.4, 8.0 | 14.9 (seed 19), 3.9 sigma | 15.6 (seed 4) | 3.7 (seed 4), 1.9 sigma | 66 s |
| w4 | ss, 0 C | -17.8 (seed 17), -5.5, 9.4 | 14.7 (seed 19), -1.2, 8.0 | 11.9 (seed 19), 3.5 sigma | 13.4 (seed 18) | 11.9 (seed 18), 2.6 sigma | 81 s |

Rows phase_spacing, duty_low and duty_high are met at tt and ss. At ff duty_high is missed with 53.75% (see "Mismatch bench: duty_high missed at ff with the whole macro drawn"), and at ss and 0 C duty_low_cold stays missed with 46.86% at seed 6, phase8 (see "Mismatch bench: duty_low missed at ss and 0 C"). The stretch row phase_spacing_3ps is met at ss only. The line's figures moved against the earlier draw because the seeds are new dice. Taken at 4 sigma of the spread, the spacing (sigma 1.13 to 1.21 ps) reaches 4.8 ps, inside the 5 ps row, while the duty cycle (sigma 0.74 to 0.99%) reaches 46 to 54%, beyond the 47% to 53% rows.

The static error comes from the pump (see "Mismatch bench: static phase error over the seeds"). Its sigma of 9 to 11 ps puts the 8 ps row inside one sigma, and the worst seed reads 2.5 to 3.8 times the limit. At ff and at ss and 0 C seed 16's pump stalls, so the row reads no figure there. The worst of the other seeds is -19.90 ps at ff and -30.19 ps at ss and 0 C, both on seed 15. Every other seed's last two runs lay on both sides of zero charge.

The comparators' offsets have a sigma of 8 to 10 mV. range_lo's comparator sits 5 to 7 mV low on average, and both comparators read 2 to 4 mV low without shifts. The closing tap stays above range_hi's trip point on every seed, by 11.9 mV at the least (ss, seed 19), 3.5 sigma of the margins' spread. The lock margin is thinner. The seeds set their lines at 0.51 to 0.58 vdd, 13 to 16 mV from a threshold at the closest, and with its own offsets seed 17 at tt sits 3.3 mV under its range_hi trip point, 2.1 sigma of that margin's spread. These are the set points of a line one period long, and the static error moves a locked loop's vctrl further: seed 15's closed loop (run c1 below) locked at 0.5859 vdd (410.1 mV), 3.7 mV under its range_hi trip point of 413.8 mV.

### Check of the composition at tt

The composed static error was checked against one closed loop with seed 15's shifts on every device, the worst seed at tt (run c1, `HORVEK_LOOP_SEED=15 HORVEK_LOOP_BAND=6 signoff sim signoff/horvek.toml loop --corner tt` on the bench of commit 01c99c9, which is what `make static-check SEED=15 BAND=6` ran then, schematic). The loop settled after 27 cycles and locked at -22.12 ps, with 0.59 ps of wander over the static window and vctrl at 0.5859 vdd, in 316 CPU seconds. The bench composes -22.47 ps for that seed (run w1), 0.35 ps from the loop, and -21.70 ps with the earlier aim of its second run, which needed a third run (bench of commit 01c99c9). Without shifts the bench composes +0.01 ps at tt and -0.79 ps at ss, against magnitudes of 0.04 and 0.96 ps from the loop bench in the datasheet (CI run of commit 12e12de, whose circuits are those of these runs).

A second closed loop with seed 16's shifts (run c2, `HORVEK_LOOP_SEED=16 HORVEK_LOOP_BAND=8 signoff sim signoff/horvek.toml loop --corner tt`, same bench, schematic, 477 CPU seconds) shows the seed whose pump is weakest. Its error moved from -50.1 ps to +3.1 ps in 60 cycles, still rising by 0.3 ps a cycle, and the loop never read settled, on its way to the bench's +14.75 ps (see "Mismatch bench: the pump's bias stalls on seed 16").

### Matched stage

The results from here on were made with the earlier draw, which went through the line fixture's devices in name order from one generator a seed and left the detector, pump and comparators without shifts. Their seed numbers therefore name other dice than the runs above.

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

With the duty stage a corner takes 884 to 1037 CPU seconds (runs d1 to d4). With every device mismatched on the first pump, a corner took 807 to 892 CPU seconds (runs w1 to w4). The line runs take 330 to 360 s of it, as before: a seed costs two or three short runs of 1.2 ns (about 5 s each) and one check run of 2.35 ns (about 8 s), and the nominal line about 40 s. A seed that needs a second check adds about 8 s, which is why the bench carries the nominal line's offset between short runs and checks (20 second checks and 764 s on the stacked stage without it). The static error takes two or three runs of 1.95 ns a seed with the detector and pump on the line (about 8 s each), 406 to 453 s a corner for the 20 seeds and the nominal line, and the comparators one run of 17.8 ns a seed (about 4 s), 66 to 86 s. With the second run aimed at the nominal gain itself, 7 of the 20 seeds at ff needed a third run and the static part took 629 s (bench of commit ecb6f73). The bench prints both parts as static_cpu_s and comparator_cpu_s.

The older runs above, with shifts on the line alone, took 430 to 560 CPU seconds a corner. On the matched stage the bench at ss and 0 C took 605 CPU seconds (run m1). The range mode took 227 to 561 CPU seconds a corner on one worker then (runs r1 to r7), and takes 97 to 159 CPU seconds a case now on two (runs q1 to q6), two to four seconds for a run of one end. It makes one run for each end of each seed, and up to 17 more a corner for seeds whose line is over 10% from the nominal one. It is a bench entry of its own (mismatch_range), so CI runs it only for the rows at the two crossings.
