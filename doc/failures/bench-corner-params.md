# Benches: deck parameters hid the corner

## What failed

The delay-line, tuning and bias decks began with `.param vdd=0.7 cwire=0.15f res_scale=1 cap_scale=1`, so that they would also run by hand. signoff writes the corner's own `.param` lines first and the deck after them, and ngspice keeps the last definition of a name. Every corner of these three benches therefore ran at 0.7 V with nominal resistors and capacitors, and only the process models and the temperature changed. The earlier ss figures of the delay line (band 0 at 364.4 ps, overlap 12.9%) were taken that way.

## Cause

A repeated `.param` is not an error in ngspice, and the run log shows no warning. A tt run cannot show the slip, because its values are the same.

## Fix

The decks no longer set vdd, cwire, res_scale or cap_scale. The line fixture and the bias deck keep the scales in `.csparam` values, and the delay-line, tuning and bias benches print `res_scale_run` and `cap_scale_run`, so each run states the passive spread that it saw (1.2 and 1.1 at ss). The loop and divider decks never set these names.
