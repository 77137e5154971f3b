# Lock window: too little margin after the sense flop's offset

## What failed

The sense bench (benches/sense.sp) measures the sense flop's offset s and both window delays at the macro's loads. With two inverter pairs in each window and the junction areas in, ff gave s = 4.2 ps and w = 21.1 ps on phase8, so tap 8 read early once it led buf0s by more than 16.9 ps. The design needs at least 20 ps on each side of lock at every corner.

## Cause

The window had been sized for 10 to 30 ps from hand runs at tt, with the early side read as w alone. The flop reads a rising data edge as 1 for a few picoseconds after its clock, which takes s off the early side and adds it to the late side.

## Fix

Halving the second inverter alone moved w by under a picosecond, because the first inverter then drove a lighter load. Each window now has three inverter pairs, the first four inverters with one fin. At ff the sense bench gives w = 31.0 ps on phase8 and 29.5 ps on buf0s, and margins of 26.8 ps (early) and 33.7 ps (late).
