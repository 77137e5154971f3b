# Bias bench: an 800 nm mirror reads a third of its current on the stacked diode

## What failed

After the beta-multiplier's diode became a stack of eight 20 nm gates, the bias bench read started = 0 at tt, ss and ff, and the row bias_starts failed. The stage current read as before (134.1 uA at tt after the 100 us ramp), but the bench's mirror, still a single 800 nm device of 32 fins on nbias, read 3.7 uA at tt against the 5 uA floor and the 10.8 uA it read on the old diode (`signoff sim signoff/horvek.toml bias --corner tt`, schematic).

## Cause

A mirror copies the diode's current in the ratio of its fins only when its gates are the same as the diode's. Eight 20 nm gates in series conduct about 2.6 times as much a fin as one 800 nm gate at the same gate voltage, and the stacked diode carries its 41.6 uA at about 60 mV less nbias, so the 800 nm copy fell to about a third. The reference had started, and only the copy was wrong.

## Fix

Every mirror of nbias is a stack of eight 20 nm gates, as the diode is: the bias generator's fixed leg and half tails, the pump's reference sink and the bias bench's own mirror. With the bench's mirror as a stack of eight 32-fin gates, the bench reads i_mirror 10.77 uA at tt, 10.69 uA at ss and 12.87 uA at ff (10.80, 10.90 and 12.63 uA before), and started = 1 at every corner and at ss and 0 C (same command, with that mirror in the deck, schematic).
