# Closed loop: supply-ripple jitter over 12 ps at ss

## What failed

After the stage current was raised for the junction areas (see "Delay line: junction areas slow band 0 past 2.4 GHz at ss"), the loop bench at ss locked but read 13.17 ps pk-pk of jitter with 10 mV of 50 MHz ripple on the supply, against at most 12 ps. The same stage with lvt switches read 10.7 ps at tt.

## Cause

A starved inverter whose starving device stays saturated runs at a current that the bias sets, so its delay rises slowly with the supply (C.V/I). A hand run of the running line at ss (band 3, vctrl held at 0.36 V, the lock point, supply stepped by plus and minus 5 mV) showed the opposite: the line got faster by 1.04 ps per mV, and the whole path from the reference to phase8 by 1.25 ps per mV. The 3-fin lvt switches carried 1.5 times the current they were sized for and took most of the headroom, so the 6-fin starving devices ran out of saturation and each inverter behaved like a plain one, whose delay falls steeply with the supply.

## Fix

The four switches of each stage are slvt. Their lower threshold leaves the starving devices saturated, and the same hand run gives -0.68 ps per mV for the line and -0.86 ps per mV for the whole path (the line is faster too, 426 ps at the same band and vctrl). The line's range and overlap rows are met with room to spare at ss (band 0 at 327.3 ps, overlap 28.1%), and the longest line at ff is 680.4 ps against at least 625.

With the slvt switches the loop bench reads 8.08 ps at tt, 11.09 ps at ss and 5.32 ps at ff (`signoff sim signoff/horvek.toml loop --corner C`, schematic). The ss figure is still within 8% of its row.
