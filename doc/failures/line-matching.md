# Delay line: matching with two-device stacks

## What failed

The plan asks for a starved inverter whose delay sigma is under 0.7 ps, with threshold mismatch of 15 mV/sqrt(nfin) on every device. The reworked stage reads 1.24 ps at tt.

## How it was measured

Stages 1 to 8 of the line were given their own threshold shifts (`delvtrand`, one seeded set of values a run, 12 seeds) with the bias and the buffers left nominal. The line ran at 500 ps with band 6 and vctrl at 0.5 vdd, and every inverter's delay was read on the third rising and falling edge. The sigma is taken over the seeds for each inverter and edge and pooled. These are estimates from a hand run on the schematic, not from the mismatch bench.

| Devices with mismatch | Inverter sigma | Stage sigma | Worst spacing error over 12 seeds |
|---|---|---|---|
| all | 1.24 ps | 2.00 ps | 4.04 ps |
| starving stacks only | 0.99 ps | 1.65 ps | 4.09 ps |
| input switches only | 0.62 ps | 0.91 ps | 2.91 ps |

The spacing error here is taken against the line's own mean spacing, not against 62.5 ps, and leaves out the phase buffers.

## Attempts

1. Three lvt devices in series (8-fin nmos, 16-fin pmos) with 3-fin slvt switches. A DC run over 150 seeds with the drain at mid-rail gave sigma(dI/I) of 1.5 to 2.3% over the corners, but band 0 spanned only 1.11 at tt and 1.06 at ss (see "Delay line: stacked starving devices out of headroom at ss").
2. Two lvt devices in series (6-fin nmos, 8-fin pmos) with 3-fin slvt switches. The same DC run gives 2.8% (nmos) and 2.4 to 2.9% (pmos), and band 0 spanned 1.13 at tt.
3. Two lvt devices in series (12-fin nmos, 16-fin pmos) with 6-fin slvt switches, the design now. The nmos stack reads 3.0% at tt in the DC run, and the delays are in the table above.

## Status

Open. The stacks carry about two thirds of the variance and the switches the rest, so both would have to grow. Longer stacks cost headroom at ss, and larger switches load the previous stage. The mismatch bench over 20 seeds will give the figure that counts for the spacing and duty rows.
