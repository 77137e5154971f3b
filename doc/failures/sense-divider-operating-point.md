# Divider: no operating point with the supply up

## What failed

A bench that started the divider from its DC operating point with vdd at 0.7 V stopped before the first time step. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and the transient fallback stopped with "Timestep too small" at the first time point. A single flop found its operating point only after several failed steppings.

## Cause

With the clock held still, each TSPC flop leaves one or two nodes with no DC path (the input node while clk is high and the output node while clk is low). Their voltage is set only by the leakage of off devices, which has a very high gain into the next stage, and the counter closes these stages into a loop. The solver's stepping did not find a solution through that loop. The line with its beta-multiplier had the same trouble without a shunt.

## Fix

The divider bench sets `rshunt=1e10` as the other benches do, so every node has 10 GOhm to ground (0.07 nA at 0.7 V, under the leakage of one off fin). The sense blocks also get their own supply, which ramps from zero over 500 ps at the start of every run, so the divider always starts from an unpowered state as it would on the chip. Any deck that holds the divider with the supply already up needs the same shunt.
