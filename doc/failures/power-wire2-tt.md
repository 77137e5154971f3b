# Closed loop: power over 1.2 mW at tt with doubled wire load

## What failed

With cwire doubled to 0.3 fF on every local net, the loop bench at tt locked in band 7 with a static error of 0.175 ps and ripple jitter of 3.32 ps, but drew 1.2012 mW against the power row's 1.2 mW (`signoff sim signoff/horvek.toml loop --corner tt --at cwire=0.3e-15`, schematic, commit ccd13d0, run r44 of "Doubled wire load"). At the normal load the same bench reads 1.136 mW (CI run of commit 848f58b, schematic), so the doubled load adds 65 uW and takes the row from 64 uW of margin to 1.2 uW over. The loop_lock bench reads the same static window and gives the same 1.2012 mW (`signoff sim signoff/horvek.toml loop_lock --corner tt --at cwire=0.3e-15`, schematic, commit e301ec3).

## Cause

Every net that switches once a cycle charges its wire capacitor from the supply, which at 0.7 V and 2.0 GHz costs about 0.15 uW for each extra 0.15 fF. The 65 uW are therefore the wire load of roughly 440 net transitions a cycle in the line, the phase buffers, the duty stage, the detector copies and the divider. This is an estimate from C V^2 f, not a breakdown by block. The power row was met with 64 uW to spare after the duty stage, so the doubled load, which stands in for layout, uses up that margin.

## Fix

Not fixed. No circuit change was made for it, so the case is kept in CI as the project row power_wire2 (loop_lock at tt with cwire 0.3 fF) and listed as missed in signoff/pending. The row's limit is left at 1.2 mW. A fix has to take about 2 uW or more from the switching power at tt, for example from the spare drivers' wire loads (13 uW) or from the duty stage, and must then be checked against the spacing and duty rows.
