# Flow: detailed routing takes most of the CPU budget

## What failed

The first run of flow/run.sh (CORE_UTILIZATION 40, PLACE_DENSITY 0.60, 2 threads) took 11.7 CPU minutes for the make targets alone, against about 8 CPU minutes planned for the flow bench. Detailed routing took 399 CPU s and global routing 86 CPU s. Every other step took 3 to 30 CPU s, and about 9 s of each is spent reading the two corners' libraries. After the logic gained its search retry (commit 31b924a), the bench run named under Results in "The logic through the stock flow" took 1311 CPU s in all, 922 of them in detailed routing, which needed six iterations where the first run needed four.

## Cause

Pin access costs about 60 CPU s on asap7 at both routing steps, even for this block of about 1,100 cells, and the first two detailed-routing iterations take close to 3 CPU minutes each. A sparser floorplan does not help. At CORE_UTILIZATION 25 and PLACE_DENSITY 0.50 the first iteration left fewer violations (179 against 279), but detailed routing took 469 CPU s, more than at 40%.

## Fix

None yet. The flow keeps CORE_UTILIZATION 40 and PLACE_DENSITY 0.60, and the bench's time-out (30 minutes) is set well above its run time. The bench prints cpu_s, so the overrun stays visible in every run.

On commit 06658f9 the bench (`signoff sim signoff/horvek.toml flow`) took 387 CPU s with 2 threads and 382 CPU s with one, with the same routed block and figures. Detailed routing took 190 to 204 CPU s in four iterations (220, 19, 9 and 0 violations), global routing 45 to 47 s, 33 s of it pin access, and each of the other 18 steps about 5 s, most of it reading the libraries. A denser floorplan (CORE_UTILIZATION 55, PLACE_DENSITY 0.70) with SKIP_REPORT_METRICS set also routed in four iterations (228 violations after the first) and met every row, but took 457 CPU s on a busier machine, so it was not kept. The flow keeps 2 threads.
