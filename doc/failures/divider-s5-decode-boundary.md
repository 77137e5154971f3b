# Divider bench: s5 read 1 with the line at 0.74 T, ss and 0 C

## What failed

A run of the divider bench at ss and 0 C (`signoff sim signoff/horvek.toml divider --corner ss --at temp=0`) read works = 0. With the line at 0.74 T of a 1.6 GHz reference, s5 read 1 where the bench expected 0, and tap 5 was still high at the sense edge.

## Cause

The bit was judged too close to its decode boundary. Neither the line's duty cycle nor a fault of the sense flop is the cause.

Tap 5 of a line of delay D falls at 5D/8 + T/2, so with ideal buffers s5 turns from 0 to 1 at D = 0.8 T. At 0.74 T the fall comes 23.4 ps before the next buf0s edge. The buffers of phases 3, 5 and 8 drive 20 fF and the detector loads, while the buffer of buf0s drives only clock pins, so in the bench the phases trail buf0s by 16 ps at ss and 0 C (tap8_lag_07t reads 0.7257 for taps placed at 0.7 T). That leaves 7.5 ps, which is less than the sense flop needs for a falling data edge at this corner. A copy of the divider bench with the 1.6 GHz point moved gave these readings, on the schematic at ss and 0 C:

| Line | phase5 falls before buf0s | Duty of phase5 | s5 |
|---|---|---|---|
| 0.70 T | 23.1 ps | 49.99% | 0 |
| 0.74 T | 7.5 ps | 50.00% | 1 |

So the flop needs between 7.5 and 23.1 ps of setup for falling data at ss and 0 C.

The line keeps its duty cycle. A running line at ss and 0 C (band 2, vctrl 0.5 vdd, 1.6 GHz, D = 0.709 T, from a probe deck on the line fixture, schematic) gives these duty cycles in the last of 12 cycles:

| Tap | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|---|
| Line node | 49.51% | 49.56% | 49.62% | 49.68% | 49.74% | 49.80% | 49.86% | 49.93% | 49.99% |
| Buffered (buf0, phase1 to phase8) | 49.87% | 49.92% | 49.98% | 50.04% | 50.10% | 50.16% | 50.22% | 50.29% | 50.34% |

Tap 5 stays high 1.0 ps longer than half a period, far from the 25 ps that the failing run suggested. In the same run phase5 fell 35.2 ps before buf0s, because the fixture loads buf0s with 20 fF like the phases.

The logic does not depend on s5 near this boundary. s5 enters the decode only as s5 & ~s8, and tap 8 is high at the sense edge for every line from 0.5 T to T, so a line at 0.74 T decodes as short whichever way s5 reads.

## Fix

No change to the sampler or the line. The divider bench places its 1.6 GHz point at 0.7 T, where phase5 falls 23.1 ps ahead of buf0s at ss and 0 C, and it passes there: works = 1 with s3 s5 s8 = 0 0 1 (`signoff sim signoff/horvek.toml divider --corner ss --at temp=0`, schematic, 131 CPU s). The bench keeps judging s5 at that point.

The skew between the phases and buf0s is real in the macro too, because buf0s carries clock pins and no 20 fF receiver. In the divider bench it moves every sense edge by 7.5 to 18 ps (tap8_lag_07t of 0.718, 0.729 and 0.712 at tt, ss and ff, in the divider table of the Sense blocks document, section Testbenches), and it moves the lock window the same way. It was mended in the macro by a trim load on buf0s (see the note on the sense clock skew).
