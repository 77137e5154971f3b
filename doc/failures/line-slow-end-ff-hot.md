# Delay line: slow end short of 1.6 GHz at ff, 105 C and 0.665 V

## What failed

In the crossing sweep the delayline bench at ff, 105 C and 0.665 V read line_max_ps 623.8 against the 625 ps of the line_reaches_1g6 row (band 15 at 0.4 vdd, running line, `signoff sim signoff/horvek.toml delayline --corner ff --at temp=105 --at vdd=0.665` on d03186d, schematic). Every other row of the bench was met at that crossing and at the other three.

## Cause

The slow end is set by the stage current at 0.4 vdd, and at this crossing that current is the highest of any crossing. The bias bench reads 199.1 uA in the stage at the slow edge, against 185.8 uA at ss with fast passives, 106.1 uA at ff with slow passives and 97.3 uA at ss and 0 C (Crossings, bias section, d03186d, schematic). The resistors at 0.8 raise the beta-multiplier's current to 16.1 uA in its mirror, about twice the 8.3 uA at ss and 0 C. With ff devices at 105 C the control pair also adds a large share at 0.4 vdd, so the stage carries 12.4 times the mirror current against 10.7 times at ss with fast passives. Both of these crossings have the band capacitors at cap_scale 0.9 and the supply at 0.665 V, and the 7% more current at ff shows as a line 3% shorter (623.8 against 644.5 ps).

## Fix

The bit 3 load Ccap3 goes from 7.65 fF to 8.3 fF (times cap_scale). It only moves bands 8 to 15, so band 0 and the line_min_ps figures stay where they were. The band 0 to 1 step, which sets the smallest overlap at ss with fast passives, does not move either. The cost is a larger step from band 7 to band 8, whose overlap at ff, 105 C and 0.665 V falls from 85.4% to 77.2%. We left the bias alone, because less current at the slow edge would also move the delay gain and the lock point in every band.

The figures below come from the crossing sweep of the delayline bench (`python3 -m horvek.sweeps crossings --bench delayline`, schematic), before on d03186d and after on edde855 with the new Ccap3. Each is from the crossing's own run.

| Crossing | line_max_ps before | line_max_ps after | line_min_ps | overlap_min_pct |
|---|---|---|---|---|
| ff, 105 C, 0.665 V | 623.8 | 636.3 | 218.4 | 62.04 |
| ss, 0 C | 1237.8 | 1266.0 | 346.7 | 76.19 |
| ss, fast passives | 644.5 | 657.0 | 251.7 | 29.32 |
| ff, slow passives | 1596.0 | 1635.0 | 362.5 | 82.59 |

line_min_ps and overlap_min_pct read the same before and after. With every wire load doubled, the ff, 105 C and 0.665 V crossing reads 654.4 ps at the slow end (641.8 ps before), and the smallest overlap at ss with fast passives and doubled wire load stays at 23.77%.

At the plain corners the slow end grows and nothing else moves (`signoff sim signoff/horvek.toml delayline --corner C`, schematic, on edde855 with the new Ccap3):

| Corner | line_min_ps | line_max_ps | overlap_min_pct |
|---|---|---|---|
| tt | 273.9 | 976.7 | 75.46 |
| ss | 315.8 | 1006.4 | 58.14 |
| ff | 234.0 | 844.1 | 79.44 |

The same runs give 29.32% (band_overlap_fast_passives) and 55.10% (band_overlap_wire2) at ss.
