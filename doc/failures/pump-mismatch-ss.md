# Pump up current droop at ss

## What failed

The first output stacks had an 18-fin source, an 18-fin switch and an 18-fin cascode, all at 20 nm, at about 2.6 uA a fin. At ss the up current fell from 46.3 uA at 0.4 vdd to 43.9 uA at 0.6 vdd while the down current rose, so up and down differed by 5.0% at 0.6 vdd, on the limit, and by 8.7% at 0.65 vdd.

## Cause

At 0.6 vdd and ss the up stack has 266 mV. The source took 97 mV and the pmos switch 33 mV, which left the cascode 136 mV, not enough to saturate it at that current density. The stack's output resistance was then too low to hold the current over the window.

## Fix

The stacks now run at 1.3 uA a fin: a 38-fin source, a 19-fin switch and a 76-fin cascode at 40 nm, with every reference stack scaled from them. Doubling the fins of all three at 20 nm gave 3.9% at ss, and the longer cascode with twice those fins gave the rest. The worst mismatch over the window is now 2.0% at tt, 2.8% at ss and 2.1% at ff.
