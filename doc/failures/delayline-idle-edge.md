# Delay-line bench: the first edge of an idle line reads long

## What failed

The delay-line bench measured the first edge through an idle line. At ff, band 15 at 0.4 vdd read 680.4 ps, while the model's fit of the same line running at 2.0 GHz read about 613 ps. The row for 1.6 GHz passed on the bench while the running loop could not reach 625 ps (schematic, before the stage and bias rework).

## Cause

The difference comes from the band loads. Each load capacitor sits behind an nmos switch, which passes a rising node only to about vdd less a threshold within half a period. In an idle line every load node has settled at its rail, so the first falling edge has to remove the full charge. In a running line the high side holds less, and every later edge moves less charge. A hand run of the reworked line at ff shows the pattern (band 15 at 0.4 vdd, reference period 700 ps): 772.0 ps for the first edge, then 697.6, 698.8 and 698.8 ps. Band 0, which has no load switched in, reads 215.7 ps on the first edge and 216.6 ps on the fourth. The period itself matters less: at tt, band 15 at 0.4 vdd reads 852.2, 860.4 and 865.5 ps with the reference at 625, 825 and 1000 ps.

## Fix

The bench now clocks the line at a period close to the delay it measures and reads the second edge, which is within 0.2% of the fourth. The period of each run is predicted from the bands already measured. A run whose delay misses its period by more than 10%, or whose edge never arrives, is repeated once or twice at the measured delay or at twice the period. A point that still has no edge stops the bench without figures, so a broken line cannot pass as a number.

A first version caught a missing edge with a measure that was allowed to fail. signoff voids a whole run on a failed measure, so the planted band-switch fault read as a run with no value at tt. The bench now counts the crossings of buf0 and phase8 before it measures, and the same fault reads an overlap of -92.3% at tt.

The tuning bench, which draws the tuning plot, read the first edge of an idle line as well. Against its running-line version (`signoff sim signoff/horvek.toml tuning --corner tt --at temp=25`, schematic of commit cd5ade3), the first-edge deck of commit 83af5d7, run by hand on the same circuits at tt, read band 0 within 0.4%, band 8 9 to 12% long and band 15 16 to 17% long, the most at 0.4 vdd, where the loads hold the most charge. The tuning bench now clocks each point as the delay-line bench does and takes that bench's periods and repeats at the window's ends, so its band ends read the delay-line bench's within 0.003 ps at tt.
