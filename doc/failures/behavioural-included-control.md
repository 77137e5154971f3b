# Behavioural loop transient ran twice

## What failed

With the control section moved into beh_phase_error.inc, `ngspice -b` ran the 60 ns transient once for the control section and then a second time on its own. The armed deck took 42 s of CPU instead of 21 s and printed vctrl_final twice.

## Cause

In batch mode ngspice runs the deck's own analysis after a control section that comes from an .include, as it does for a deck with no control section at all. The included control section is executed, but it does not stop the second run.

## Fix

The control section ends with `quit`. Each deck now runs its transient once and prints every figure once.
