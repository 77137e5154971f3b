# Preset ladder taps moved by the enable switches

## What failed

The first enable devices of the 10k preset ladder were a 16-fin pmos header and a 10-fin nmos footer. At tt the 0.4 vdd tap came out 9 mV high, the 0.6 vdd tap 4 mV low and the mid tap 3 mV high.

## Cause

The ladder carries 70 uA, and the header and footer dropped 29 mV and 34 mV. The drops shift the whole ladder and compress the outer taps toward mid-rail, and the unequal drops move the mid tap.

## Fix

The header is now 64 fins and the footer 48 fins, with 7 to 9 mV across each at every corner. The preset levels read 0.4022, 0.4999 and 0.5975 of vdd at tt, and the worst is 0.5951 at ss. Larger devices would gain little more, since the remaining error is well inside what the preset needs.
