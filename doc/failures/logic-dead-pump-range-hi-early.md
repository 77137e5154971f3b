# Logic: a dead pump stopped stepping its band once range_hi needed the line's agreement

## What failed

With range_hi counted toward a band step only while early = 0 (design review K18), the cases pump_dead and pump_reversed failed (model around the Verilated logic of commit 19ea0ff with the pump cases of commit daa142a, on the tt fit of commit 90caa39). Both still never read locked, but they ended in relock_fail after four closes, at reference cycle 9775, instead of search_fail after range steps and the retry, and range_step_seen stayed 0.

## Cause

The cases put T halfway between two bands' fast edges, so the line left at the closing tap is well short of T. A dead pump leaves vctrl at the tap, and a reversed one drives it further up, so range_hi reads with tap 8 early on every sample. That is the closing tap's own reading, which the new rule no longer takes as a request for a faster band, so every close runs out its wait and counts as a restart without lock. The old path read the same flag as a band problem, stepped down four times in each attempt and failed the search, which names the wrong cause: the band was fine and the pump was not.

## Fix

The logic is kept, and the two cases now expect the path that names the fault: relock_fail after exactly four closes, within four restarts of 589 + SETTLE cycles (10 016 reference cycles from the start of reset), with lost_lock set, no range step, search_fail clear and vctrl parked at mid-rail. Both fail on the logic of commit daa142a, which still steps and ends in search_fail. The register map's table of failures lists a dead or reversed pump under relock_fail, and a range step past band 0 or 15, or a fifth step in one attempt, under search_fail.
