# Harmonic bench: the detector's inputs stop on a line near twice the period

## What failed

The harmonic bench, which forces band 15 at 2.4 GHz and closes the loop from the closing tap (`signoff sim signoff/horvek.toml harmonic --corner tt --at cwire=1.5e-16`, schematic of commit 5b94672), stopped with "no phase8 or buf0 edge read at settle cycle 5". Its phase error moved from -210 ps to -141 ps over the first five cycles as the line grew, and then phase8 passed no more edges. No row reads this bench, and before the duty stage it showed the loop settling on a line of 2 T, which s2 marks.

## Cause

Band 15 at the closing tap is about 1.6 T long at 2.4 GHz, so the armed detector pairs each phase8 edge with the wrong reference edge and the pump lengthens the line towards 2 T (see "Loop model", where the model does the same). buf0 and phase8 now come out of the duty stage's latches. Phase8 is high for T - D/2, which its buffer swallows from about 1.9 T on, and once buf0's D/2 passes T its latch is set again before its reset comes, so buf0 stops toggling too. The bench waited for the error to settle, read once a cycle from phase8 and buf0, and stopped when they had no edge left.

## Fix

The macro is unchanged, because the logic never closes the loop on a long line and does not rely on phase8 or buf0 there. It relies on the retimed bits, which come from the sense copies (buf0s, sense2, sense3, sense5 and sense8), plain buffers that keep toggling. The bench now shows that on transistors. It runs the same case (band 15, 2.4 GHz, closing tap, armed, drivers as in the loop bench) for 80 reference cycles after the release with no settling, then reads the eight bits half a logic cycle after every clk_logic rise, each beside the line's delay behind it (the last edge through tap 8 before the buf0s edge on which the sense flops took the bits), and judges them as the lock detector does. It fails when a bit sits between the rails, when fewer than eight samples can be read, when no edge passes the whole line, or when no sample has the line at 1.9 T or more.

On transistors the line does not stay near 2 T (`signoff sim signoff/horvek.toml harmonic --corner tt --at cwire=1.5e-16`, schematic of commit 103a7ce). The pump takes vctrl from 0.64 to 0.32 vdd, and the edge launched 2 ns after the release passes the line in 2.36 T. Band 15 is then too slow to pass the reference's 208 ps pulses, and the edges launched over the next 2 ns die inside the line (tap 8 has no edge for 2.1 ns, phase8 for 2.45 ns). With no feedback edge the detector holds up on, vctrl rises, and the edges that come through again find a line of 1.44 T, which the detector pairs as a line too long by 0.44 T. It pumps vctrl to 0.94 vdd, where band 15 is 1.21 T long and can go no shorter. Tap 0 and buf0s never stop (longest gap 0.43 ns), so clk_logic and the bits run throughout.

| Sample (clk_logic rise) | Line behind it | s2 | s3 | s5 | s8 | early | late | range_lo | range_hi | In lock |
|---|---|---|---|---|---|---|---|---|---|---|
| 1.82 ns | 1.64 T | 0 | 1 | 1 | 1 | 1 | 1 | 0 | 1 | 0 |
| 3.51 ns | 1.64 T | 0 | 1 | 0 | 1 | 1 | 0 | 0 | 1 | 0 |
| 5.21 ns | 2.10 T | 1 | 1 | 1 | 0 | 0 | 1 | 1 | 0 | 0 |
| 6.83 ns | 2.36 T | 1 | 1 | 1 | 1 | 1 | 0 | 0 | 0 | 0 |
| 8.47 ns | 1.34 T | 0 | 0 | 1 | 0 | 0 | 1 | 0 | 1 | 0 |
| 10.14 to 33.47 ns (15 samples) | 1.25 to 1.21 T | 0 | 0 | 1 | 0 | 0 | 1 | 0 | 1 | 0 |

Both samples behind a line near 2 T read s2 = 1 and s3 = 1, the harmonic decode, which sets harmonic_seen. The in-lock decode reads 0 on all 20 samples, so the lock detector can never set locked, and a loop that had locked would lose it. From 10 ns on the line sits at the fast rail of band 15 with late and range_hi set, and nothing moves after 15 ns (vctrl 0.936 to 0.944 vdd), so the samples after the logic's 32-cycle settle count read the same, and range_hi on two of them steps the band down and closes the loop again. The bench prints these as figures (near_2t_samples 2, near_2t_s2_reads 2, near_2t_in_lock_reads 0, in_lock_reads 0, caught 1, the bits at the last sample), and the pending list no longer carries the harmonic bench.

On commit 54555bf, whose spare reset wires are lighter and whose sense copies of taps 2, 3 and 5 are smaller (failure note "Closed loop: power over 1.2 mW at tt with doubled wire load"), the same bench takes another path (`signoff sim signoff/horvek.toml harmonic --corner tt --at cwire=1.5e-16`, schematic). The pump takes vctrl to 0.32 vdd by 6 ns and the line to 2.32 T, and from about 7 ns the reference's pulses die between taps 3 and 4. With no edge on tap 4 buf0's latch is never reset, so neither detector input moves, and vctrl stays at 0.325 vdd to the end of the run. The same deck with the line of commit 85c73b0 repeats the path above (hand run, schematic). The 18 samples from 5.2 ns on lie behind a line of 2.02 and then 2.32 T, all read s2 = 1 and s3 = 1, and none reads in lock (near_2t_samples 18, near_2t_s2_reads 18, in_lock_reads 0, caught 1), so the harmonic decode sets harmonic_seen as before. Which path the loop takes into the stall turns on small differences in edge timing, and the logic's reading of it does not.
