# Flow: an impossible clock period keeps the resizer busy

## What failed

The first version of the planted constraint slip set the clk_logic period to the 500 ps reference period. The flow did not finish in a usable time. repair_timing after the clock tree was still at iteration 1,234 after about two and a half minutes, stuck at a worst setup slack of -1079 ps on prdata[1], and the run was stopped there.

## Cause

With 600 ps of input delay and 600 ps of output delay on the bus ports, the paths from paddr to prdata can't fit in a 500 ps cycle whatever the resizer does. repair_timing goes on trying moves on that endpoint that can't help, and it had not stopped when the run was ended.

## Fix

The slip was changed to one that the flow runs through at its normal cost: a hold margin with the wrong sign in flow/config.mk, which leaves hold paths with negative slack. A slip in the period must stay small enough for the resizer to finish, or the fault run costs more than the bench itself.
