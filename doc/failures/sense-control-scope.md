# Divider bench: control vectors lost between runs

## What failed

The first divider bench printed the same line delay and sense bits for all of its runs, and a comparator script hung in a `while` loop. The log showed "vector run is not available" and "RHS ... invalid" after the first analysis.

## Cause

In ngspice's control language, `let` puts a new vector in the current plot. A vector first made after a `tran` belongs to that transient's plot, and after `linearize` or the next `tran` the current plot is another one, where the name does not exist. A condition that reads such a vector is invalid and never becomes false, so a `while` on it does not end.

## Fix

Every scalar that the bench carries from one run to the next is made with `let` before the first analysis, in the const plot, which every later plot can see. Values measured inside a run are copied into those vectors before `linearize`. Loop conditions are computed into a vector with `let` first and then tested.
