# Flow: detailed routing takes most of the CPU budget

## What failed

The first run of flow/run.sh (CORE_UTILIZATION 40, PLACE_DENSITY 0.60, 2 threads) took 11.7 CPU minutes for the make targets alone, against about 8 CPU minutes planned for the flow bench. Detailed routing took 399 CPU s and global routing 86 CPU s. Every other step took 3 to 30 CPU s, and about 9 s of each is spent reading the two corners' libraries. After the logic gained its search retry (commit 31b924a), the bench run named under Results in "The logic through the stock flow" took 1311 CPU s in all, 922 of them in detailed routing, which needed six iterations where the first run needed four.

## Cause

Pin access costs about 60 CPU s on asap7 at both routing steps, even for this block of about 1,100 cells, and the first two detailed-routing iterations take close to 3 CPU minutes each. A sparser floorplan does not help. At CORE_UTILIZATION 25 and PLACE_DENSITY 0.50 the first iteration left fewer violations (179 against 279), but detailed routing took 469 CPU s, more than at 40%.

## Fix

None yet. The flow keeps CORE_UTILIZATION 40 and PLACE_DENSITY 0.60, and the bench's time-out (30 minutes) is set well above its run time. The bench prints cpu_s, so the overrun stays visible in every run.
