# Agreement bench: 32 cycles too few at ss with the 340 fF filter

## What failed

With the filter capacitor raised from 200 fF to 340 fF, the agreement bench at ss (`signoff sim signoff/horvek.toml agreement --corner ss`, schematic against the model) stopped with "the response has not settled by its last cycles".

## Cause

The comparison takes each error less the mean of its last 8 cycles, and it needs those 8 cycles to move by under 2% of the 25 ps step. The larger capacitor brought the loop bandwidth at ss down to about 40 MHz (model), a time constant of about 8 cycles at 2.0 GHz, so 32 cycles left the error still moving.

## Fix

The bench compares 48 cycles. The same runs then read 6.76% at tt, 13.43% at ss and 9.83% at ff, against 20% (agreement bench, schematic against the model).
