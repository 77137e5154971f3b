# Model fit: band 15 at 0 C swallowed its pulses at the slow end

## What failed

The tt fit of the present circuits (`python3 -m horvek.characterise fit --out model/params_tt.txt` in the environment of `signoff sim signoff/horvek.toml model --corner tt --at temp=25`, schematic of commit dde9ecd) stopped with "line_b15_0C: 4 delays measured, 5 needed".

## Cause

The ramp holds vctrl at its floor of 0.28 vdd and then drives it up. At tt and 0 C, band 15's low pulse closes up stage by stage there (falls about 145 ps a stage, rises about 133 ps), and from tap 6 on it no longer reaches the threshold, so taps 7 and 8 stay high. Held runs at a 500 ps reference show the line still running at 0.40 vdd, with tap 8's low level at only 0.13 V, and stuck at 0.34 vdd. At a 625 ps reference it runs at 0.34 vdd. The pulses came back only once the bias had risen to about 0.44 vdd, so the ramp kept four edges, the slowest 665 ps. That is under the 1.4 periods at which the fit accepts lost pulses, so it asked for five. Band 15 at 0 C with bit 3 at 7.65 fF ran down to 0.34 vdd (987 ps there in the committed fit before), and bit 3 at 10 fF made it slower.

## Fix

The fit now counts the edges that a ramp swallows between two that went through, and treats a ramp with any as it treats a line over 1.4 periods: three delays do, and its table continues the slope of its lowest 0.02 vdd down to 0.34 vdd (counted in table_extended_points). No other run of the tt fit swallowed an edge, so their tables are as before.

Band 15 at tt and 0 C loses its pulses below about 0.4 vdd at 2.0 GHz, at the comparator's range_lo threshold. No bench reads the line there (the delay-line bench runs ff at 0 C, where the line is fast), and the loop at 2.0 GHz never uses band 15. It is listed in signoff/pending for the circuits.
