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

The bias's 800 nm devices are stacks of 20 nm gates now, and every device of the macro is drawn by its flat name. Measured again on that bias with bit 3 at 8.3 fF, the spread is as wide as before, and the fastest seed is seed 7 (547.7 ps at ff, 105 C and 0.665 V, 602.7 ps at ss with fast passives and 608.9 ps with fast passives at 0 C). The bias generator's PMOS summing fold sets most of it (see "Delay line: slow end short of 1.6 GHz over the seeds on the stacked bias").

Bit 3's capacitor is 10 fF now, as far as the band 7 to 8 overlap at ss with fast passives allows. Every seed then reaches 1.6 GHz at ss with fast passives (630.4 ps at 105 C and 636.3 ps at 0 C at the worst), while at ff, 105 C and 0.665 V two seeds still miss (573.4 ps at seed 7), schematic, commit 38b5a88. Both crossings are project rows on the range mode's worst seed (line_reaches_1g6_mismatch_hot_low and line_reaches_1g6_mismatch_fast_passives, with their fast-end rows), and the first is listed as missed until the bias spreads less.
