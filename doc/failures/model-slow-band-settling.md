# Model bench: a slow band at ss read longer as vctrl rose

## What failed

With bit 3's capacitor at 10 fF and the duty stage, the model bench stopped at ss with "band 13 at 105 C: delay does not fall as vctrl rises" (CI run of commit 387f48c). Below the window band 13 runs at about 3.6 periods of the 2.0 GHz reference. Its edges launched before the drive moved read 1907, 1847, 1782 and 1765 ps, still falling, and the first edge after the drive started read 1780 ps.

## Cause

A line over two periods long holds more than two edges, and its first transits run on band loads that are still settling from the idle state. Four periods of run-in, which settle a line of up to two periods, left this one 15 ps off its running delay when the ramp began.

## Fix

For a line over two periods long the drive now waits two of its predicted line delays (at least four periods) before it moves, so the edges it is read from run on settled loads. The model bench then runs through at ss and meets every row (lock 443 cycles, bandwidth 42.5 MHz at 2.0 GHz and 37.5 to 44.7 MHz over 1.6 to 2.4 GHz; `signoff sim -j 1 signoff/horvek.toml model --corner ss --at temp=105`, model, working tree of commit fac4a7d). Bands of up to two periods keep their ramp as before.
