# Rtl bench: two case setups assumed narrow bands

## What failed

With the model file fitted to the matched stage at tt (`python3 -m horvek.characterise fit` in a signoff run's environment, model), the rtl bench read three failures out of 24 (`signoff sim signoff/horvek.toml rtl`):

- forced_band_unreachable: "band -1, 377.8 ps at the slow edge, at T 383.0 ps". The case found no band to force.
- temperature_ramp_spread_up and _down: locked throughout, but with 0 band steps where the case requires at least one.

## Cause

Both are in the cases' setup, not in the logic. A band of the new line spans about 1.4 to 1 over the control window and adjacent bands overlap by 60 to 80%. The dead-pump and forced-band cases took the first band whose window holds 500 ps, which is now band 2 instead of the band the search keeps (8), so T came out at 383 ps (2.6 GHz), outside the range, and no band was too fast for it. The spread ramp made the line 25% faster at 105 C, the move a beta-multiplier with a plain resistor gives, and that now fits inside one band, so the loop held lock on vctrl alone and no band step was needed.

## Fix

The dead-pump, reversed-pump and forced-band cases take the band the search keeps for 500 ps (T 485.8 ps, forced band 2 with its slow edge at 436.3 ps). The spread tables make the line 40% faster at 105 C, past a band's span, so the ramp steps the band (5 steps each way, lock held). All 24 cases pass (`signoff sim signoff/horvek.toml rtl`, model with the Verilated logic).
