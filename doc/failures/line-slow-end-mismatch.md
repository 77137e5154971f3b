# Delay line: slow end short of 1.6 GHz over the seeds on the stacked bias

## What failed

With the bias on stacks of 20 nm gates and every device of the macro drawn by its flat name, the range mode of the mismatch bench still reads line_max (band 15 at 0.4 vdd) below the 625 ps of line_reaches_1g6 on some seeds. On the stage with bit 3's capacitor at 8.3 fF (schematic, commit bb778b9, runs q1 to q3 in "Range over the seeds with the whole macro drawn" of the mismatch bench's notes):

| Crossing | Nominal | Mean, sigma | Worst seed | Seeds below 625 ps |
|---|---|---|---|---|
| ff, 105 C, 0.665 V | 645.5 ps | 649.0, 44.4 ps | 547.7 ps (seed 7) | 4 (seeds 7, 12, 2, 5) |
| ss, fast passives, 105 C | 661.7 ps | 663.7, 26.7 ps | 602.7 ps (seed 7) | 1 |
| ss, fast passives, 0 C | 728.1 ps | 742.2, 61.9 ps | 608.9 ps (seed 7) | 1 |

The fast end meets line_reaches_2g4 on every seed, at 273.6 ps at the worst (ss with fast passives, 0 C, seed 19).

## Cause

The spread did not shrink with the stacked bias. At ff, 105 C and 0.665 V the slow end has a sigma of 6.9% of its mean, and the seeds run from -15% to +14% of the nominal line, against -11% to +14% in the first run. The first run's overstated draw on the 800 nm devices was therefore not what set it.

Runs with the shifts of one group of devices kept and the rest zeroed (`python3 -m horvek.mismatch --range --workers 2 --only GLOB` by hand, with the header and cells of run q4's folder, ff, 105 C, 0.665 V, schematic, commit f074726) show where it comes from:

| Shifts on | line_max mean | Sigma | Worst (seed) |
|---|---|---|---|
| every device (run q4) | 681.1 ps | 47.2 ps | 573.4 ps (7) |
| bias generator and beta-multiplier (`xline.xbias.*`, `xbmr.*`) | 682.2 ps | 47.3 ps | 573.8 ps (7) |
| PMOS summing fold (`xline.xbias.np*`) | 675.1 ps | 38.0 ps | 595.6 ps (12) |
| beta-multiplier (`xbmr.*`) | 676.3 ps | 9.4 ps | 645.1 ps (7) |
| control pair (`xline.xbias.nc*`) | 675.5 ps | 7.3 ps | 665.5 ps (3) |

The stages, buffers and loads add nothing that shows. The fold's three single 20 nm devices (Np0, Np1 and Np2, 32, 96 and 32 fins) carry about 65% of the variance. They copy the summed current at a low gate drive, where the 2.7 mV threshold sigma of a 32-fin device moves the current by several percent. The beta-multiplier gives about 4%, the control pair about 2%, and the bias generator's diodes and tail stacks the remaining 29%, by difference.

To put 625 ps at 4 sigma from the mean at ff, 105 C and 0.665 V, the slow end would need a sigma of about 14 ps with today's mean, or a mean near 860 ps with today's sigma. The band loads cannot give the second. At ss with fast passives a band spans only 12% from 0.6 to 0.4 vdd, so bit 3's capacitor closes the overlap between band 7 and band 8 before it adds much: 60.3% at 8.3 fF, 35.3% at 9.5 fF, 23.3% at 10.1 fF (delay-line bench at that crossing, schematic, the circuits of commit bb778b9 with only Ccap3 changed). A larger fixed load would lengthen band 0 as well, whose fast end already reads 346 ps at ss and 0 C and 345 ps at ff with slow passives.

## Fix

Bit 3's capacitor Ccap3 goes from 8.3 fF to 10 fF (times cap_scale), which lengthens bands 8 to 15 by about 5% and leaves band 0 where it was. The delay-line bench reads, on the circuits of commit bb778b9 (before) and commit 0c81a02 (after), schematic, each case's own run (`signoff sim signoff/horvek.toml delayline --corner C` with the case's temperature, supply and passives given by `--at`):

| Case | line_min_ps | line_max_ps | overlap_min_pct | band_2g0 | kdl_2g0 (ps/mV) |
|---|---|---|---|---|---|
| tt, 25 C | 276.7 | 998.4 to 1053.9 | 76.3 to 72.2 | 8 | 1.437 to 1.362 |
| ss, 105 C | 320.3 | 1042.6 to 1099.4 | 60.8 to 53.5 | 6 | 0.895, unchanged |
| ff, 0 C | 233.2 | 845.7 to 891.1 | 80.0 to 76.8 | 12 to 11 | 1.624 to 1.412 |
| ff, 105 C, 0.665 V | 218.8 | 642.3 to 674.0 | 63.2 to 58.2 | 14 | 0.934 to 0.826 |
| ss, fast passives | 250.7 | 659.5 to 690.8 | 34.0 to 25.3 | 12 to 11 | 0.540 to 0.536 |
| ss, 0 C (after) | 346.2 | 1348.6 | 72.3 | 5 | 1.304 |
| ff, slow passives (after) | 344.8 | 1635.9 | 77.4 | 4 | 2.027 |

The shortest line does not move, so the fast end keeps 17% of margin at its worst corner (ss and 0 C). The smallest overlap is now the band 7 to 8 step at ss with fast passives, 25.3%. The delay gain at 2.0 GHz falls by 5% at tt and by 12% to 13% at ff and at ff, 105 C and 0.665 V, because 500 ps now lies nearer the fast edge of the band that the search keeps, where the gain is lower. At ss and with fast passives it moves by under 1%. That lowers the loop bandwidth where it is highest and leaves ss, where it is lowest, alone. The model bench on the new stage meets every row it feeds (`signoff sim signoff/horvek.toml model --corner C --at temp=T`, model, circuits of commit 0c81a02):

| Corner | Bandwidth at 2.0 GHz | Bandwidth over 1.6 to 2.4 GHz | Lock at 2.0, 1.6, 2.4 GHz | Band at 1.6 GHz | CPU |
|---|---|---|---|---|---|
| tt, 25 C | 72.7 MHz | 61.2 to 72.7 MHz | 443, 443, 443 cycles | 12 | 259 s |
| ff, 0 C | 100.1 MHz | 99.2 to 115.6 MHz | 443, 491, 443 cycles | 15 | 254 s |

The loop, mismatch (at 2.0 GHz) and agreement benches have not been run on the new stage.

Over the seeds (runs q4 to q6, `HORVEK_MISMATCH_WORKERS=2 signoff sim -j 1 signoff/horvek.toml mismatch_range`, schematic, commit 38b5a88):

| Crossing | Nominal | Mean, sigma | Worst seed | Limit from the mean | Seeds below 625 ps |
|---|---|---|---|---|---|
| ff, 105 C, 0.665 V | 675.7 ps | 681.1, 47.2 ps | 573.4 ps (seed 7) | 1.2 sigma | 2 (seeds 7, 12) |
| ss, fast passives, 105 C | 691.8 ps | 695.3, 28.3 ps | 630.4 ps (seed 7) | 2.5 sigma | 0 |
| ss, fast passives, 0 C | 761.4 ps | 778.1, 65.8 ps | 636.3 ps (seed 7) | 2.3 sigma | 0 |

Every seed then met 1.6 GHz at ss with fast passives, but with 5.4 ps to spare and far from 4 sigma, and at ff, 105 C and 0.665 V two seeds still missed. Both crossings run in CI as project rows on the worst seed. What was left was in the bias generator.

### Matching of the bias generator

The fold copied the summed current near threshold. At ff, 105 C, 0.665 V and 0.4 vdd Np0 carried 51 uA on 32 fins with a source-gate voltage of 0.238 V against a threshold of 0.235 V, and a gm/I of 16.6 per volt, so its 2.7 mV threshold sigma moved the copy by 4.4%. At that gate drive a wider device at the same length changes little, since the copy error is gm/I times the threshold shift. A stack of N gates with N times the fins keeps the density and the drop of the single device and divides its offset by N. The fold (Np0, Np1, Np2), the nmos mirror of the vbp path (Nns, Nns2) and the control pair (Nc1, Nc2) were rebuilt that way, in two steps:

| Devices | Before | Step 1 (commit f3c2118) | As built (commit c90be08) |
|---|---|---|---|
| Np0, Np1, Np2 | 1 gate of 32, 96, 32 fins | 4 gates of 128, 384, 128 | 6 gates of 192, 576, 192 |
| Nns, Nns2 | 1 gate of 16, 48 | 4 gates of 64, 192 | 6 gates of 96, 288 |
| Nc1, Nc2 | 1 gate of 4, 32 | 2 gates of 8, 64 | 4 gates of 16, 128 |

The stack diodes (Nnd, Npd) keep the stages' depth of two and their fins, because a deeper diode would no longer copy at its fin ratio and a wider one would need more current. The fixed leg and the half tails keep the beta-multiplier's depth of eight for the same reason.

We sized the stacks on an estimate of the stage current's spread. Each device of the bias generator and the beta-multiplier had its threshold moved by one sigma (15 mV/sqrt(nfin)) in turn, with a copy of the stage's nmos and pmos stacks on vbn and vbp at vdd/2, and the shares were added as independent (hand runs of operating points, ff, 105 C, 0.665 V, vctrl 0.4 vdd, schematic):

| Sigma of the stack current | Before | Step 1 | As built |
|---|---|---|---|
| nmos stack, every device | 5.31% | 3.04% | 2.85% |
| pmos stack, every device | 8.21% | 3.31% | 2.83% |
| mean of the two, bias generator only | 5.52% | 2.13% | 1.74% |

The bias generator's own share falls by 3.2 times. Before, Nns and Nns2 gave a third of the variance, as much as the fold's pmos side. What is left is led by parts that the bias generator cannot shrink without more current: the beta-multiplier (about 1.8% of the current), the vbn and vbp stack diodes (0.9% and 0.7%) and the fixed leg (0.7%).

The range mode on each step (`HORVEK_MISMATCH_WORKERS=2 signoff sim -j 1 signoff/horvek.toml mismatch_range`, schematic, runs q4 to q6 before, q7 to q9 for step 1 and q10 to q12 as built, figures in ps):

| Case | Bias generator | line_max nominal | Mean, sigma | Worst seed | Limit from the mean | Seeds below 625 ps |
|---|---|---|---|---|---|---|
| ff, 105 C, 0.665 V | before | 675.7 | 681.1, 47.2 | 573.4 (seed 7) | 1.19 sigma | 2 |
| | step 1 | 715.2 | 714.9, 25.0 | 652.9 (seed 7) | 3.60 sigma | 0 |
| | as built | 720.0 | 721.5, 22.0 | 667.0 (seed 7) | 4.39 sigma | 0 |
| ss, fast passives, 105 C | before | 691.8 | 695.3, 28.3 | 630.4 (seed 7) | 2.49 sigma | 0 |
| | step 1 | 694.4 | 693.4, 15.1 | 657.4 (seed 7) | 4.53 sigma | 0 |
| | as built | 694.5 | 694.3, 13.1 | 662.6 (seed 7) | 5.28 sigma | 0 |
| ss, fast passives, 0 C | before | 761.4 | 778.1, 65.8 | 636.3 (seed 7) | 2.33 sigma | 0 |
| | step 1 | 759.7 | 763.0, 29.6 | 693.3 (seed 7) | 4.66 sigma | 0 |
| | as built | 759.0 | 763.6, 24.8 | 703.4 (seed 7) | 5.60 sigma | 0 |

The fast end meets line_reaches_2g4 on every seed, 254.6 ps at the worst. The slow end's sigma falls by 2.1 to 2.7 times, less than the bias generator's share, because the beta-multiplier and the stage now weigh more. With the shifts of one group kept (`--only`, hand runs with the header and cells of run q7's folder, step 1), the bias generator gives a sigma of 17.1 ps, the beta-multiplier 11.3 ps and the line's stages, loads and input buffer (`xline.x[!b]*`) 4.2 ps. Seed 7 is the fastest line in the bias generator's draw and in the beta-multiplier's, so the full run's 25.0 ps is more than their root sum of squares.

Part of the margin at ff, 105 C and 0.665 V is a slower nominal line, not a smaller spread. The single-gate copies ran above their fin ratio, because their drains sat higher than the diodes' and drain-induced barrier lowering raised their current. The stacks copy at the ratio. At 0.4 vdd the nmos and pmos stack currents of the same hand fixture fall by 4.2% and 8.4% at tt, by 6.5% and 12.0% at ff and by 4.3% and 8.5% at ff, 105 C and 0.665 V, and move by under 1.5% at ss with fast passives. With today's spread and the former nominal line (675.7 ps) the limit would sit 2.3 sigma from the mean at ff, 105 C and 0.665 V. The slower line raises the delay gain and the loop bandwidth at tt and ff, as the benches below show.

The added gate area loads sum, ns and the pair's sources. An AC run from vctrl to the current of a copy of the nine stages' starving stacks on vbn and vbp (hand run, schematic, vctrl 0.5 vdd) puts the path's -3 dB point, the pmos side being the lower, at:

| Corner | Before | As built |
|---|---|---|
| tt | 885 MHz | 416 MHz |
| ss | 631 MHz | 324 MHz |
| ss, 0 C | 674 MHz | 353 MHz |
| ff | 1220 MHz | 515 MHz |
| ff, 105 C, 0.665 V | 1105 MHz | 467 MHz |

The loop's bandwidth is lowest at ss, where the pole is 0.32 GHz, and highest at ff, where it is 0.52 GHz, 3.5 times the loop bandwidth there. Stacks of eight would take about 3% more off the estimated spread, and with the gate area growing as the square of the depth they would bring the pole at ff to about twice the loop bandwidth, so the stacks stop at six.

Headroom holds at every corner. The top gate of the Nns2 stack keeps 6 mV over its saturation voltage at ss with fast passives and vctrl at 0.64 vdd, where vbp is lowest (207 mV), and 75 mV or more at ss and at ss and 0 C. The pair's vctrl side keeps 47 mV or more over its saturation voltage at the closing tap. The bias bench starts the bias and the pump at tt, ss, ff and ss at 0 C (`signoff sim signoff/horvek.toml bias --corner C`, with `--at temp=0` for the last, schematic, commit c90be08).

The delay-line bench on the built bias (`signoff sim signoff/horvek.toml delayline --corner C`, with `--at temp=105` at ss, schematic, commit c90be08) against the circuits of commit 0c81a02 above:

| Case | line_min_ps | line_max_ps | overlap_min_pct | band_2g0 | kdl_2g0 (ps/mV) |
|---|---|---|---|---|---|
| tt, 25 C | 276.7 to 279.9 | 1053.9 to 1137.1 | 72.2 to 76.4 | 8 | 1.362 to 1.604 |
| ss, 105 C | 320.3 to 320.8 | 1099.4 to 1153.2 | 53.5 to 61.1 | 6 | 0.895 to 1.078 |
| ff, 0 C | 233.2 to 241.0 | 891.1 to 1000.5 | 76.8 to 80.5 | 11 to 10 | 1.412 to 1.970 |
| ss, fast passives | 250.7 to 246.3 | 690.8 to 693.7 | 25.3 to 38.0 | 11 | 0.536 to 0.653 |

The loop bench at tt locks in band 7 after 19 cycles with a static error of 0.187 ps, and reads 1.055 mW against 1.092 mW before, because the copies no longer run above their ratio (`signoff sim signoff/horvek.toml loop --corner tt --at cwire=1.5e-16`, schematic, commit c90be08, 363 CPU seconds).

The model bench at ff meets every row it feeds (`signoff sim signoff/horvek.toml model --corner ff`, model, commit c90be08, 271 CPU seconds). Lock takes 443, 491 and 443 cycles at 2.0, 1.6 and 2.4 GHz as before, and the band at 1.6 GHz is still 15. The bandwidth at 2.0 GHz rises from 100.1 to 136.8 MHz, and over 1.6 to 2.4 GHz from 99.2 to 115.6 MHz to 131.8 to 146.3 MHz, 3.7 MHz under the 150 MHz row. The pole of the bias path at ff (0.52 GHz) is 3.5 times that.

The model bench no longer runs at tt and ss. Its characterisation ramps vctrl through every band with the reference at 2.0 GHz, and a band over about 1.3 to 1.5 periods long there loses pulses in the line. With the slower line, bands 13 to 15 lose them over most of the window: band 14 at tt keeps only the edges above 0.605 vdd, so the bench stops with "the ramp covers 0.605 to 0.801 vdd, not 0.34 to 0.66" (tt) and "line_b13_105C: 3 delays measured, 6 needed" (ss). The bench extends a slow band's table only where its lowest kept delay is over 1.4 periods, and here the kept delays are all shorter. The bench needs to ramp a band that long at a longer reference period, which has not been done. Until then the model rows at tt and ss are listed as not measured.

## Not kept

The stacked fold was taken out again, and the bias generator is the one of runs q4 to q6. The model bench's characterisation was then changed to ramp a slow band at a longer reference period (`signoff sim signoff/horvek.toml model --corner C`, model, on the circuits of commit c90be08). It ran through at tt, ss and ff, but a middle band ramped at 650 ps read 1.8 to 6.5 ps longer than at 500 ps and at 1275 ps 5.2 to 17.2 ps longer, so tables taken that way do not hold at the periods where the loop runs. On those tables the bandwidth at ff over 1.6 to 2.4 GHz read up to 153.8 MHz against 150 MHz, and the agreement at tt 19.56% against 20%. Both point the same way: the stacked copies raised the delay gain at ff by 40%, and the loop gain with it.

So the slow end at ff, 105 C and 0.665 V still misses on two seeds (573.4 ps at the worst, runs q4 to q6), and stays on the pending list. Three changes were made and measured: bit 3's capacitor from 8.3 to 10 fF (kept), the fold stacked four deep (q7 to q9) and six deep (q10 to q12). The next step is a matched fold whose copies keep the old ratio, so that the nominal line and the delay gain stay where they are, with the filter capacitor resized if the gain still moves, and the model's tables taken at the periods the loop uses.
