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

Every seed now meets 1.6 GHz at ss with fast passives, but with 5.4 ps to spare and far from 4 sigma. At ff, 105 C and 0.665 V two seeds still miss. Both crossings run in CI as project rows on the worst seed, and the first is listed as missed. What is left is in the bias generator: the fold and the diodes must copy the summed current with about a third of today's spread, for example as stacks of 20 nm gates at a higher gate drive, and the bias then needs its own mismatch run for the stage current as well as the line's range.
