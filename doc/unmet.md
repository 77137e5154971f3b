# Rows not met

These rows stand unmet at this release. For each we give the best figure, the runs behind it, what sets it and the changes that were built and measured. signoff/pending lists the same rows, and CI prints that list after the verdict.

## The line's slow end over the seeds at ff, 105 C and 0.665 V

| Row | Limit | Figure as built | Best figure of a change |
|---|---|---|---|
| line_reaches_1g6_mismatch_hot_low | worst of 20 seeds at least 625 ps | 574.1 ps (mean 681.0 ps, sigma 47.1 ps, 625 ps at 1.19 sigma, 2 seeds short) | 667.0 ps, every seed met (fold stacked six deep, commit c90be08), not kept |
| line_reaches_1g6_mismatch_fast_passives (met, under 4 sigma) | the same, ss with fast passives at 105 C and 0 C | 631.0 ps at 105 C (mean 695.0 ps, sigma 28.2 ps, 2.5 sigma) and 2.3 sigma at 0 C | |

The figures as built come from the `mismatch_range` bench in the CI run of commit ba8b9c0 (schematic, 20 seeds, every device of the macro drawn); the CI run of commit 848f58b read the same within 0.1 ps.

The nominal line reaches 675.7 ps there, 8% over 625 ps, and the seeds spread it with a sigma of 47 ps. Runs with one group of devices drawn at a time ("Delay line: slow end short of 1.6 GHz over the seeds on the stacked bias", section "Cause") put about 65% of the variance in the bias generator's summing fold, three single 20 nm devices that copy the summed current near threshold, 4% in the beta-multiplier, 2% in the control pair, and the rest in the stack diodes and half tails. Stage, buffer and load mismatch does not show.

To put 625 ps 4 sigma under a mean of 681 ps, the sigma has to fall to 14 ps. With the fold matched perfectly, the other parts alone leave 27.9 ps, and with the diodes and tails matched as well the beta-multiplier, the pair and what stacking leaves of the fold still give about 19 ps. Raising the mean instead, to about 750 ps, needs 11% more slow end. Bit 3's capacitor gives that only by closing the band 7 to band 8 overlap at ss with fast passives (25.3% at 10 fF, 23.3% at 10.1 fF, against the plan's 20%), and a larger fixed load would slow band 0's fast end, which has 17% of margin at ss and 0 C.

Three changes were built and measured on the schematic (failure note above, runs q4 to q12):

| Change | Worst seed at ff, 105 C, 0.665 V | Sigma | Other effects | Kept |
|---|---|---|---|---|
| bit 3's capacitor from 8.3 to 10 fF | 547.7 to 573.4 ps | 44.4 to 47.2 ps | band 7 to 8 overlap at ss with fast passives 34.0 to 25.3% | yes |
| fold, vbp mirror and control pair stacked four deep (commit f3c2118) | every seed met | reduced | line 5 to 12% slower at its slow end | no |
| the same stacked six deep (commit c90be08) | 667.0 ps, 4.39 sigma | 22.0 ps | delay gain at ff 1.41 to 1.97 ps/mV, model bandwidth at ff up to 153.8 MHz against 150 MHz, agreement at tt 19.56% against 20%, slow bands no longer characterised at 2.0 GHz | no |

A fourth plan, the fold alone stacked at its old copy ratio, was read against the specification and not built. By the variance split above it would leave a sigma of about 32 ps (1.75 sigma to the limit), the copy ratio set at tt would drift with corner, and the larger fold would put a pole between vctrl and the stages near the loop's bandwidth at 2.4 GHz (design review, findings P1 to P12).

What would meet the row is a bias generator whose copies are matched without moving their ratio or adding a pole in the loop, for example a fold run at a higher gate drive with the control pair's range reset around it, with the filter capacitor and the model's tables taken again. That is a redesign of the bias generator and its characterisation, left for the next revision.

## Stretch rows

| Row | Limit | Figure | Source |
|---|---|---|---|
| random_jitter | at most 1.0 ps rms | 1.21 to 1.54 ps over tt, ss and ff, an estimate | noise bench, CI run of commit ba8b9c0 |
| phase_spacing_3ps | at most 3 ps | 3.37 to 4.10 ps over tt, ss, ff and ss at 0 C | mismatch bench, CI run of commit ba8b9c0 |

The random jitter estimate is led by the bias generator's own summing diode, fixed leg and vbp fold (noise notes). By the usual scaling, thermal noise against the bias current falls as the square root of the current and flicker noise as the square root of the gate area, so halving the estimate would take about four times their current and area. No run was made of that. The spacing is set by the threshold spread of the stages, the edge detectors and the latches. The worst of 20 seeds sits 2.8 to 3.0 sigma from zero, so 3 ps needs a sigma near 1.0 ps, against 1.23 to 1.36 ps, which by the area law is about 1.6 to 1.8 times the gate area of every device in an edge's path, with the line's switched capacitance and power growing with it.

## Spacing spread at 4 sigma

Every seed meets the phase_spacing row (5 ps) at every corner, at 3.37 to 4.10 ps, but the spread's sigma is 1.23, 1.26, 1.26 and 1.36 ps at tt, ss, ff and ss at 0 C (CI run of commit ba8b9c0), so 4 sigma reaches 4.9 to 5.5 ps. The duty stage's edge detectors and latches add to every rising edge's mismatch. This is not yet a row shown out of reach: one resizing of the duty stage was being measured when this release was cut and is not in it, so it stays open with fewer than three recorded attempts.
