# Logic: a stuck early bit restarted the sequence for ever

## What failed

The rtl bench case early_stuck_settle32 holds the early bit at 1 as the logic reads it, so the search passes and lock never comes. On the logic of commit b8b9460 it closed the loop 9 times in 20 000 reference cycles and was still running (preset 0, level 2) at the end, with neither search_fail nor any other failure status. With SETTLE = 4096 the same happened (model around the Verilated logic, on the tt fit made before commit 90caa39).

## Cause

A wait for lock that ran out was a loss of lock, and auto_relock restarted the whole sequence each time. Only failed searches were counted, and this search never failed.

## Fix

The logic counts restarts without a lock held for 1024 cycles, and the fourth stops in FAIL with relock_fail (STATUS bit 6, design review G7 and K5). The case now ends in relock_fail after 9760 reference cycles with exactly four closes, against 10 000 for four restarts of 589 + SETTLE cycles, and after 74 796 with SETTLE = 4096. The bring-up routine returns HORVEK_ERR_RELOCK_FAIL for it.
