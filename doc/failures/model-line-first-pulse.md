# Model fit: a slow band's first pulse lost in the idle line

## What failed

The first line characterisation paired the k-th rising edge of phase8 with the k-th rising edge of buf0, since the line starts idle. At tt, band 15 with vctrl held at 0.5 vdd then read 1380.6 ps, and the same band read 816 ps at 0.6 vdd, a jump of more than a period for 0.1 vdd.

## Cause

In a slow band the first pulse into the idle line is swallowed on the way: its rising edge is slower than the falling edge behind it, which catches up. From then on every phase8 edge was paired with the buf0 edge one period too early. The true delay at 0.5 vdd is 880.6 ps. The edge after a lost one also sees a line that has not yet run and reads about 100 ps long.

## Fix

The bench now follows every edge from tap 0 through taps 1 to 8 to phase8, each step the first edge within 0.6 T, so a lost pulse shows as a gap instead of shifting the pairs. An edge is used only if the edge before it went through the whole line.
