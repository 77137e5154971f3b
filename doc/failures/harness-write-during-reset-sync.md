# Harness: a CTRL write just after rst_n was lost

## What failed

The first bring-up runs with a forced band returned the band the search keeps (band 9 at 2.0 GHz for a forced band 3, 8 or 10), and the trace showed no restart after the soft reset (model around the Verilated logic, committed tt fit).

## Cause

The harness called the routine on the reference cycle after rst_n rose. The logic's reset synchroniser holds the registers in reset for two more clk_logic edges, so the CTRL write with force_band and soft_reset landed while they were still in reset and was dropped. The search from the reset itself then ran as usual.

## Fix

The harness now calls the routine 16 reference cycles (four clk_logic cycles) after rst_n rises, as a platform would after its own reset. The forced band is then returned (band 8 at 2.0 GHz), and the pytest cases force a band other than the one the search keeps, so a dropped write fails them.
