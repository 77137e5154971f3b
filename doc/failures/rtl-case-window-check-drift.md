# rtl cases: the window check ignored the drift of the line

## What failed

The first run of step_10pct_at_slow_end_1.6ghz failed with "band does not reach T in the window", although the loop held lock through the step on band 12 at vctrl 0.320 V with an error of 0.19 ps.

## Cause

The case drifts the line to 0.725 of its delay before the step, through the model's delay scale, and the cases' check that a band reaches T between the comparator trips read the fitted table without that scale.

## Fix

The check multiplies both ends of the band by the delay scale, as the model does for the line. Every other case runs with the scale at 1, so none of them moved.
