# Delay line: bands miss each other at ss with fast passives

## What failed

With ss transistors and fast passives (res_scale 0.8, cap_scale 0.9), the delayline bench reads a smallest overlap of 6.9%, against at least 10% in the specification and 20% in the plan. Band 0 spans 278.8 to 309.7 ps and band 1 starts at 307.6 ps. The delay gain is 0.48, 0.49 and 0.37 ps/mV across the window, about half of its value at ss (`signoff sim signoff/horvek.toml delayline --corner ss --at res_scale=0.8 --at cap_scale=0.9`, running line, schematic).

## Cause

The beta-multiplier's current goes up as its resistor goes down, and the fixed leg and the tail follow it, so the stage current is about a quarter higher than at ss. At 0.665 V the two-device stacks then run out of saturation before the output reaches mid-swing, and the extra control current no longer shortens the delay much. Each band spans only 1.11 over the window. The faster band capacitors make the line shorter as well, so this is the case where the stacks have the least headroom for the current they are asked to carry.

## Status

Met with the stage of the third matching attempt (see "Delay line: matching of the starved stage"), though the stage was resized for matching, not for this case. The same crossing now reads a smallest overlap of 29.3%, between band 0 (251.1 to 280.2 ps) and band 1, which starts at 271.7 ps, and the line reaches 644.3 ps at its slow end against 625 ps (`signoff sim signoff/horvek.toml delayline --corner ss --at res_scale=0.8 --at cap_scale=0.9`, running line, schematic). The delay gain is 0.51, 0.54 and 0.43 ps/mV across the window.

| Stage | Smallest overlap | line_min_ps | line_max_ps |
|---|---|---|---|
| two-device stacks, 6-fin switches | 6.9% | 278.8 | not recorded |
| twice the width, current and load | 19.9% | 263.2 | 691.0 |
| three times the width and current, 3.75 times the band loads | 29.3% | 251.1 | 644.3 |

Band 0 spans about as much as before (1.12 against 1.11), so the stacks still leave saturation at this corner. What changed is the step from band 0 to band 1, which fell from 10.3% to 8.2% of band 0's fast end. We have not traced that step further. The beta-multiplier was resized at the same time. With ss transistors and nominal resistors its mirrors read 5.5% more current than the old core's, so the stacks carry no less current than before.

The stage at three times the width with only three times the band loads read 576.2 ps at the slow end in this crossing, below the 625 ps of the line_reaches_1g6 row, because the tap loads and wires do not grow with the stage. The band loads were raised to 3.75 times for that reason. The crossing is not yet a row of the project's configuration. Because it has failed once, it should become one (overlap and slow end at ss with res_scale 0.8 and cap_scale 0.9).
