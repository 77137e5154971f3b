# Agreement: the model's first cycle after the step

## What failed

With the duty stage and bit 3's capacitor at 10 fF, the agreement bench read 21.10% at ff against the 20% row, and 18.68% at tt (CI run of commit 387f48c, model and schematic). The largest difference was always in the first cycles after the release. At ff the model's error went from -25.0 to -17.9 ps in one cycle, the transistor loop's from -25.3 to -23.2 ps, and from the second cycle on both decayed at about the same ratio.

## Cause

The model read each edge's delay at the bias of the whole step, as if vbn and vbp had settled before the edge left tap 0. In the transistor loop the pump's charge lands at the detector's reset, t_rst after the reference edge, while the edge launched at that reference edge is already in the line, and the bias lines follow vctrl with a time constant of about 95 ps at ff and 120 to 130 ps at tt. The first stages of that edge see little of the step. The duty stage put buf0 later behind tap 0, and the higher delay gain of band 10 at ff made the first step larger, so the gap grew past the row.

## Fix

The model averages the bias over the edge's eight stages, each read at its own crossing time after the reset (Loop model, section "Line"). On the transistor records of the same CI run, the model with this change reads 14.11% at tt, 6.53% at ss and 16.44% at ff (the harness rerun on each corner's parameter file and compared with that run's agreement_errors.csv). The first cycle after the release still pumps less in the transistors (3.3 mV against 4.6 mV in the next cycle at ff), because the pump's inner nodes recover from the preset, which the model does not carry.
