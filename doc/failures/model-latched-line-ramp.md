# Model bench: the latched phases drop edges at the slow end of a line ramp

## What failed

With the duty stage in the line, the model bench at tt stopped with "line_b13_25C: 5 delays measured, 6 needed" and gave no figure for any of its rows (`signoff sim signoff/horvek.toml model --corner tt --at temp=25`, schematic of commit 8057e69).

## Cause

The bench characterises each band with a line ramp at 2.0 GHz that starts near 0.3 vdd, below the control window, and read the line from buf0 to phase8. Band 13 starts that ramp at 950 to 956 ps, 1.9 periods. The latches are reset-dominant, so phase8, set by tap 8 and reset by tap 4 of the next cycle, is then high for only T - D/2, about 24 ps, and its buffer swallows the pulse. Above 2 T the latches no longer follow their taps at all. Before the duty stage buf0 and phase8 were plain buffers on the taps and passed every edge.

## Fix

The bench reads the line from tap 0 to tap 8. buf0 and phase8 come from those taps through matched edge detectors, latches and buffers, so the delay at lock is the same, and the taps pass every edge at any line length. The same command then reads every row, with a loop bandwidth of 61.2 to 73.6 MHz and a lock time of 443 cycles at tt. The held-vctrl runs of the bias fit read the taps as well. The loop, agreement and noise benches still read buf0 and phase8, because they run near lock.
