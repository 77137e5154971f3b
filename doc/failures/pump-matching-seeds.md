# Pump: up and down currents over the seeds

## What failed

The static phase error holds on nominal devices, but the pump's up and down currents moved apart over the seeds. The design review's draw of 20 seeds (15 mV/sqrt(nfin) on the pump's devices alone) gave dI/I of 9.3% sigma at tt, 6.7% at ss and 10.5% at ff, worst 22.5%. Our own draw on the same pump, one shift a device on every device of the block, gave 19.7% sigma at tt and 0.5 vdd, worst 49%. With the detector's reset overlap the worst seed alone used the whole 8 ps of the static error.

## Cause

The references were 8-fin stacks against 38-fin outputs, and the sources sit at the knee of their curve at a gm/Id of 11 to 17 /V, so each millivolt of threshold moves the current by 1 to 1.7%. The sink and the pmos reference set vbp for the up source and the copy alike and cancel in dI/I. What sets dI/I is the up source against the copy and the down source against the nmos reference, and in the first pump the copy and the nmos reference were the small 8-fin devices.

## Fix

The copy and the nmos reference are 1:1 with the outputs, stack for stack, and every source is three 20 nm gates of 114 fins. Single gates of 38 fins at 1:1 still gave 7.5% sigma at tt, and two gates of 76 fins 3.5%. Three gates give 2.8% at tt, 2.1% at ss and 2.9% at ff at 0.5 vdd, with the worst of 20 seeds at 9.8% (the nominal mismatch of 1 to 2.5% included). The copy leg costs about 38 uA more at tt than before, and the pmos reference stays small, since its mismatch cancels.

Four sigma of dI/I times the reset overlap is still 3.2 to 3.9 ps over the corners, above the 3 ps we aim for. The sources give about two thirds of the remaining spread and the cascodes the rest, so four-gate sources and three-gate cascodes would be the next step, at the price of more capacitance on the switch nodes. A trial of that step (four gates of 152 fins, three gates of 114 fins, up driver 4:2) gave 1.65% sigma at tt, 1.20% at ss and 1.70% at ff, or 1.9 to 2.3 ps at four sigma, with a drift of 0.09 mV a cycle at tt. Through the real pump, though, a 2 ps error then gave 110.8% of 2 ps of full up current at tt, against 103.8% now, so it was not taken before its loop runs were complete.
