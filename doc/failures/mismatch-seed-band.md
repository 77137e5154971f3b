# Mismatch bench: a seed's line out of reach of the nominal band

## What failed

The first mismatch run at tt kept the band that the search picks on the nominal line (band 10) for every seed and set each seed's line by vctrl alone. Seed 3 read 729.6 ps at 0.54 vdd and 688.6 ps at 0.56 vdd. Its check runs at 0.653 and 0.683 vdd read 562.5 and 536.1 ps, so its line could not be set and the bench stopped without figures.

## Cause

The threshold shifts of the beta-multiplier move its current, and with it every stage's current, by far more than those of any other block. An operating-point run of the line at 0.551 vdd gave the bias diode's current from -38% to +29% of nominal over seeds 1 to 20, and from -31% to +34% with shifts on the beta-multiplier alone (2-fin diode against the 8-fin device, 10.6 and 5.3 mV sigma, over about 75 mV across the resistor). The bias generator alone moved it by -12% to +12%. One band spans only about 10% of the line over the control window, so most seeds need another band. On a die the search finds that band, so the bench must too.

## Fix

Each seed now runs its own band search at the search tap (0.58 vdd). Its first trial is the nominal band, the nominal line's trials predict the band from that trial's delay, and the seed steps down a band until its trial reads short. Over the 20 seeds at tt the bands run from 5 to 13. Every seed's line is then set near 0.51 to 0.58 vdd inside the control window. The spread of the beta-multiplier's current also reaches the pump current and the loop bandwidth, which the bias and pump sizing should take into account.

With the beta-multiplier's core at 128 and 512 fins (see "Mismatch bench: the beta-multiplier of seed 3 at a quarter of its current") the seeds need bands 6 to 11 at tt and 5 to 8 at ss.
