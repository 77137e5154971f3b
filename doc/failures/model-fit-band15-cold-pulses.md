# Model fit: band 15 at 0 C swallowed its pulses at the slow end

## What failed

The tt fit of the present circuits (`python3 -m horvek.characterise fit --out model/params_tt.txt` in the environment of `signoff sim signoff/horvek.toml model --corner tt --at temp=25`, schematic of commit dde9ecd) stopped with "line_b15_0C: 4 delays measured, 5 needed".

## Cause

The ramp holds vctrl at its floor of 0.28 vdd and then drives it up. At tt and 0 C, band 15's low pulse closes up stage by stage there (falls about 145 ps a stage, rises about 133 ps), and from tap 6 on it no longer reaches the threshold, so taps 7 and 8 stay high. Held runs at a 500 ps reference show the line still running at 0.40 vdd, with tap 8's low level at only 0.13 V, and stuck at 0.34 vdd. At a 625 ps reference it runs at 0.34 vdd. The pulses came back only once the bias had risen to about 0.44 vdd, so the ramp kept four edges, the slowest 665 ps. That is under the 1.4 periods at which the fit accepts lost pulses, so it asked for five. Band 15 at 0 C with bit 3 at 7.65 fF ran down to 0.34 vdd (987 ps there in the committed fit before), and bit 3 at 10 fF made it slower.

## Fix

The fit now counts the edges that a ramp swallows between two that went through, and treats a ramp with any as it treats a line over 1.4 periods: three delays do, and its table continues the slope of its lowest 0.02 vdd down to 0.34 vdd (counted in table_extended_points). No other run of the tt fit swallowed an edge, so their tables are as before.

Band 15 at tt and 0 C loses its pulses below about 0.4 vdd at 2.0 GHz, at the comparator's range_lo threshold. No bench reads the line there (the delay-line bench runs ff at 0 C, where the line is fast), and the loop at 2.0 GHz never uses band 15.

## Reach in the loop

The pulses close up once the line is long against the period, so we looked for the longest line that the logic loads and then decodes, at a reference from 1.6 to 2.4 GHz. The SAR's first trial (band 8 at the search tap, 0.58 vdd) is its longest, because every later trial either adds a bit to a band that has just read short, which stays under about 1.3 T, or drops to a faster band. The slow check loads band 15 at 0.4 vdd only after band 15 has read short at the search tap, so it is reached only where that band's delay there is under 625 ps. CLOSE uses the closing tap, which is faster than the search tap, and in RUN the loop holds the line near T. A band step up comes with the line still short of T at 0.4 vdd, so band 15 can reach the slow end of this note only for a period above 1 ns. A forced band is loaded at the search tap at any reference, which makes band 15 forced at 2.4 GHz the longest line the logic loads anywhere.

Each point was run as a held line on the fit's own fixture (`python3 -m horvek.heldline --band B --vctrl V --period-ps P` in the environment of a signoff run at the corner, with the crossing's temperature, supply, passives or wire load in the header, schematic of commit 38e8bfc, one ngspice thread, about 20 CPU s a run). A run judges its last six periods, and a point is clean when every tap comes within 0.1 vdd of both rails on every pulse and every edge reaches tap 8.

| Corner | SAR first trial: band 8, 0.58 vdd, 416.7 ps | Slow check: band 15, 0.4 vdd | Forced band 15, 0.58 vdd, 416.7 ps |
|---|---|---|---|
| tt | 507.0 ps (1.22 T) | not reached (band 15 reads long) | 710.2 ps (1.70 T) |
| ss | 576.2 ps (1.38 T) | not reached | 731.1 ps (1.75 T), tap 8 low only to 0.16 V |
| ff | 425.0 ps (1.02 T) | 880.6 ps at 609.8 ps (1.44 T) | 593.7 ps (1.42 T) |
| ss, 0 C | 626.8 ps (1.50 T) | not reached | 915.0 ps (2.20 T), taps 6 to 8 stuck high |
| ff, 105 C, 0.665 V | 379.8 ps (0.91 T) | 667.5 ps at 535.9 ps (1.25 T) | 530.5 ps (1.27 T) |
| ss, fast passives | 423.3 ps (1.02 T) | 687.2 ps at 612.8 ps (1.12 T) | 591.8 ps (1.42 T) |
| ff, slow passives | 695.8 ps (1.67 T) | not reached | 954.1 ps (2.29 T), tap 8 stuck high |
| ss, doubled wire load | 583.9 ps (1.40 T) | not reached | 760.1 ps (1.82 T), tap 8 stuck high |
| tt, 0 C | 525.0 ps (1.26 T) | not reached (758.5 ps at the search tap at 625 ps) | 731.7 ps (1.76 T) |

Every point without a remark is clean. The slow check's period is the shortest at which band 15 still reads short at the search tap (603.0 ps at ff and 607.2 ps with fast passives, both at 625 ps, and 530.5 ps at ff, 105 C and 0.665 V). A forced band's own slow check follows the same rule, and the longest we found is band 2 at ff with slow passives, 661.1 ps at 422.2 ps (1.57 T), clean. Before the search the logic holds band 8 at mid-rail, where the line reads 2.05 T at ff with slow passives and 1.73 T at ss and 0 C, both clean, and nothing is sampled there. The same fixture repeats the held runs of this note at tt and 0 C: at 500 ps, 0.40 vdd reads 2.01 T with tap 8's low at 0.135 V, and 0.34 vdd passes only its first edge (2.43 T) and leaves taps 7 and 8 high, while at 625 ps 0.34 vdd runs clean at 1.86 T.

So no point of the SAR, its slow check or the locked loop drops an edge. Band 15 forced at 2.4 GHz does, at ss and 0 C, at ff with slow passives and with doubled wire load at ss. Its check still reads long there, as it must for a band that can't reach T at the search tap, so it ends in search_fail. Tap 3 keeps swinging, so s3 reads 1 (the sense copies at each buf0s rise read s2 s3 s5 s8 = 1111, 1101 and 0101 in the three runs, taken at half swing without the flop's offset). s3 reads 1 for any line of 1.33 to 2.67 T while tap 3 swings, and the longest forced line is 2.29 T. The case stays on the pending list with these figures.
