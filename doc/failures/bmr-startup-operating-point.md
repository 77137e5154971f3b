# Beta-multiplier: a non-physical operating point of the start-up stack

With the start-up pull-up as eight 1-fin rvt gates in series, the mismatch bench at tt solved seed 7's operating point to a state in which the stack's inner nodes and the gates' thermal nodes sat at hundreds of kilovolts and the fixture drew 4.7 MA from vdd. The line still ran, so every timing figure looked right, and only power_max_mw (3.3e9 mW) gave it away (`HORVEK_MISMATCH_WORKERS=4 signoff sim signoff/horvek.toml mismatch --corner tt --at temp=25`, schematic, commit 1b248ee). An operating point of the same deck reproduced it, and .option rshunt turned it into NaN.

The pull-up gates now have 2 fins and the release device Nns1 8 fins, so st stays within 50 mV of vss as before and nbias does not move. An operating point of every seed's line at tt, ss, ff and ss at 0 C solves to a physical state (supply current 0.45 to 0.76 mA, st at most 48 mV), and the bias bench starts at tt, ss and ff.
