# Closed loop: a stalled line read as settled

## What failed

The `harmonic` bench (`python3 -m horvek.loopbench --band 15 --freq-ghz 2.4`, tt, schematic, sources driving the macro) stopped with "the run settled at cycle 18, the record at None". Phase 8 passed no edge from 8.22 ns to 10.14 ns. The deck read the error -56.29 ps at five checks in a row, counted them as quiet and declared the loop settled, while the record showed the gap and never settled.

## Cause

Each settle check reads the last phase8 edge with `rise=LAST`, however old it is. In this run the detector pumped vctrl down to 0.41 vdd, where band 15 is too slow to pass the 208 ps pulses of a 2.4 GHz reference, and phase8 stayed high for about 2 ns. Every check in that time found the same edge and the same error.

## Fix

A check whose last phase8 edge is more than two periods old is no longer quiet. A running line always has an edge within the last 1.5 periods, so the normal loop run is unchanged.

With that change the same run went on past the gap and settled at cycle 47, but the bench then stopped with "the run settled at cycle 47, the record at 43". The record counts phase8 edges and the run counts checks, and the gap had removed four edges from the record. The two are now compared in time: the record's settling edge must lie within 1.5 periods of the edge that the run's last check read. Read that way, the same harmonic record gives locked = 0 (vctrl at 0.93 vdd, late and range_hi set, error 57.9 ps), as it should. The default loop run at tt with the stall check (`signoff sim signoff/horvek.toml loop --corner tt` on the working tree of today, schematic) gives the same figures as before (band 8, static error 0.104 ps, power 1.0443 mW, jitter 5.738 ps), and its record agrees with the run in time as well as by count (cycle 24).
