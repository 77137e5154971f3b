# Loop model: Verilated logic outside reset for the first logic cycle

## What failed

The first trace from reset showed band 0, preset 0 and arm 0 on reference cycles 0 to 3, where the logic's reset values (band 8, preset 1 at 0.5 vdd) were expected. vctrl had been started for band 0 and was left wherever the 1.25 T start put it.

## Cause

Verilator starts every flop at 0. The logic's reset synchroniser therefore already reads "in reset" at time zero, so asserting rst_n gives it no falling edge, and the sequencer's asynchronous reset never fires. Its flops only took their reset values on the first clk_logic edge.

## Fix

The harness powers the logic up in reset and gives it one clk_logic edge with rst_n low before the first reference edge. Every later reset does have a falling edge and acts at once.
