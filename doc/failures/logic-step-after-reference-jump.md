# Logic: a band step after a large reference step closed on the wrong edge

## What failed

The rtl bench case that locks at 1.6 GHz and then steps the reference to 2.0 GHz ended in search_fail instead of relocking (model around the Verilated logic, committed tt fit).

## Cause

range_hi stepped the band down by one, as it should while locked, but one band is not enough for a 25% step. Band 14 still read 570 ps at the closing tap against T = 500 ps, so the armed detector paired tap 8 with the following reference edge and pumped vctrl to 0 V. range_lo then stepped the band back up, and the fifth step without a lock set search_fail, which auto_relock never retries.

## Fix

CLOSE now lasts 8 logic cycles, and its last 4 samples must all read short before the logic arms the detector. A line that still reads long at the closing tap is a loss of lock, so auto_relock runs the whole search again. The same case now relocks on band 10 at cycle 1287, and the other 23 cases still pass.
