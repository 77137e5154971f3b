# Mismatch bench: fast seeds short of 1.6 GHz at two crossings

## What failed

The range mode of the mismatch bench reads line_max below the 625 ps of line_reaches_1g6 on some seeds at two crossings, on the schematic of commit 01a2034:

| Crossing | Nominal line_max | Seeds below 625 ps |
|---|---|---|
| ff, 105 C, 0.665 V | 624.5 ps | 16 (557.5 ps), 7 (590.0), 4 (591.9), 12 (599.6), 9 (610.1), 10 (613.7), 19 (622.7) |
| ss, resistors 0.8 and capacitors 0.9 times | 647.3 ps | 16 (609.9 ps), 4 (624.9) |

The runs were `HORVEK_MISMATCH_RANGE=1 HORVEK_MISMATCH_WORKERS=1 signoff sim signoff/horvek.toml mismatch --corner ff --at temp=105 --at vdd=0.665` and the same with `--corner ss --at res_scale=0.8 --at cap_scale=0.9`. line_min is met on every seed at both, at most 236.5 and 261.8 ps. On such a die the search would end in search_fail at 1.6 GHz, because band 15 reads short at the slow edge. At the first crossing the nominal line itself is 0.5 ps short (623.8 ps on the delay-line bench, listed under the pending key crossing-ff-hot-low).

## Cause

The line has little range to spare at its slow end at these two crossings, and mismatch moves the whole line. Over the seeds line_max spreads from -10.7% to +14.3% of nominal at the first crossing and from -5.8% to +6.3% at the second, and by up to -18% and +26% at ff and 0 C. The spread follows the stage current that the beta-multiplier and the bias generator set, so seed 16 is the fastest line in every run.

## Fix

Not fixed. The line needs more delay at its slow end, about 12% at ff, 105 C and 0.665 V to cover seed 16, or a bias whose current spreads less over seeds. Either change moves the band overlap and the delay gain, so the delay-line, mismatch and loop benches would have to be run again. The circuits are unchanged, and both cases stay open.
