# Logic: a search during the bias reference's settling ends in search_fail at 1.6 GHz

## What failed

The rtl bench case reference_settle_1.6ghz releases reset 16 reference cycles after power-up, with the bias pair's 0.5 vdd reference still charging from 0 V (tau 0.3 us). It never locks and ends in search_fail on band 15 (model around the Verilated logic, committed tt fit). The same case passes at 2.0 and 2.4 GHz.

## Cause

The bias pair steers on vctrl against that reference, so a low reference makes the line fast. At 1.6 GHz the SAR ends on band 15 about 155 ns after power-up, when the reference is still about 0.21 V low, and band 15 still reads short at the slow-edge check (0.4 vdd). The logic takes that as a reference too slow for every band and stops in FAIL, which auto_relock never retries. The 512-cycle limit of the close and the search that follows it are never reached. At 2.0 and 2.4 GHz the search keeps a band two steps too slow, the loop locks on it, and range_hi steps the band down one band at a time as the reference settles, so the loop ends locked in the settled band from cycle 2763 and 2287.

## Fix

With auto_relock, the logic now tries a failed search once more after holding vctrl at mid-rail for 768 logic cycles (1.9 us at 1.6 GHz), and only a second failure sets search_fail. The change was written into the plan and read against the specification before it was built. The same case then passes: the retried search keeps band 13, the band a settled start keeps, and the loop reads locked from cycle 3787 against the case's bound of 4000 (the 2 us hold plus the 800-cycle lock limit), model around the Verilated logic, committed tt fit. The cases with a reference outside every band and with a forced harmonic band now run for the retry's 3072 reference cycles longer before they look for search_fail, and still find it.
