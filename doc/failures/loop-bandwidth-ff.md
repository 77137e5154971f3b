# Loop bandwidth over 150 MHz at ff on the new bias

## What failed

With the differential control leg and the 200 fF filter, the model bench at ff read loop_bandwidth 189.2 MHz at 2.0 GHz and 220.8 MHz at 1.6 GHz, against at most 150 MHz (`signoff sim signoff/horvek.toml model --corner ff`, model fitted to the schematic).

## Cause

The new bias raised the delay gain at lock (1.24 ps/mV at ff against 0.95 before), and the gain at ff stays about 1.7 times that at ss, because the pair's linear range grows with absolute temperature and ss runs at 105 C while ff runs at 0 C. The pump current also follows the beta-multiplier, which is highest at ff with the resistors at 0.8.

## Fix

The filter capacitor is 340 fF. The CI run of commit 4445157 then reads 61.0, 39.8 and 97.9 MHz at tt, ss and ff at 2.0 GHz, and 35.5 to 110.0 MHz over 1.6 to 2.4 GHz at every corner (model bench, model). The ripple jitter at ss, where the loop is now slowest, reads 8.60 ps against 12 ps (loop bench, schematic).
