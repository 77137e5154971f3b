# Mismatch bench: fast seeds at ff out of the line's reach

## What failed

At ff the search keeps band 15, the slowest, on the nominal line (vctrl 0.525 vdd at 500 ps). Seed 12's line, made faster by its beta-multiplier, read 406.8 ps in band 15 at the search tap and 461.1 ps at 0.416 vdd. Its check runs at 0.299 and 0.314 vdd read 506.0 and 501.2 ps, so the line could not be set and the ff run stopped without figures. Seed 2 needed 0.456 vdd in band 15.

## Cause

The line has too little range at its slow end at ff, the same shortfall that the lock_time_1g6 row shows at 1.6 GHz. A seed whose stage current is 10% to 30% above nominal needs a band slower than band 15. On a die the search would set search_fail for it, because band 15 reads short at the slow edge (0.4 vdd).

## Fix

The bench now runs the search's own last test: a seed that ends in band 15 must read long in band 15 at 0.4 vdd, or the bench stops with "the reference is too slow for the line". The line itself needs more range at the slow end at ff, and the beta-multiplier's spread adds to what it must cover. This stays open with the line and bias rework.

With the present stage and beta-multiplier the ff run gives figures. The seeds use bands 8 to 15, and the line reaches 826.2 ps at its slow end on the delayline bench at ff (see "Delay line: matching of the starved stage"). The fastest seed already needs band 15, the slowest, so little margin is left at this end.
