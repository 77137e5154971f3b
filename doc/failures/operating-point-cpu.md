# Operating point: gmin stepping took a third of every short run

## What failed

The short runs of the line fixture spent about a third of their CPU before their transient began. A check run of the mismatch bench at tt (seed 1, commit 83af5d7, schematic) took 10.2 CPU s, and 2.4 s of it went into the operating point: ngspice's direct solve gave up after its 100 iterations and dynamic gmin stepping took the rest, 772 Newton iterations in all. The static run's circuit (the line with the detector and pump) took 6.6 s of its 17.7 s the same way. The delay-line bench makes 38 runs a corner and solved 38 operating points from scratch.

## Cause

The duty stage's latches start from .ic values, and the inner nodes of several off stacks have no path to a rail, so the direct solve does not converge from zero volts. Every run started from scratch, although most runs of a bench differ from the one before only in vctrl, a band bit or the reference period.

## Fix

Each bench now solves its circuit's operating point once a corner (`op` and `wrnodev`) and hands it to every run as .nodeset lines (measure.nodesets). The mismatch bench does this for the line, static and comparator circuits, the model fit once a temperature for its line decks, and horvek.deckrun for the delay-line and slow-end decks. From such a start the operating point takes 16 to 20 iterations: 0.07 s against 2.6 s for a check run of seed 2 at tt started from seed 1's point in another band.

The start moves the solution by Newton's tolerance only. The largest difference was 0.6 mV on the capacitor nodes behind an open band switch, which hold their charge through leakage alone, and the figures of the benches moved by 0.0003 ps or less (see "CI: the whole run over its CPU budget").

Two other ways were tried and not kept. Source stepping (`.option gminsteps=0`) took a third of the time but solved to another state, with buf0 and phase2 high although the .ic lines hold the latches behind them low. A gminfactor of 100 or 1000 took as many iterations as the default.

ngspice writes wrnodev's file under a lower-case name (start_25c.ic for `wrnodev start_25C.ic`), so the benches name that file in lower case.
