# Closed loop: power over 1.2 mW at tt with doubled wire load

## What failed

With cwire doubled to 0.3 fF on every local net, the loop bench at tt locked in band 7 with a static error of 0.175 ps and ripple jitter of 3.32 ps, but drew 1.2012 mW against the power row's 1.2 mW (`signoff sim signoff/horvek.toml loop --corner tt --at cwire=0.3e-15`, schematic, commit ccd13d0, run r44 of "Doubled wire load"). The loop_lock bench reads the same static window and gave 1.2012 mW on commit e301ec3 and 1.2014 mW on commit 85c73b0 (`signoff sim signoff/horvek.toml loop_lock --corner tt --at cwire=0.3e-15`, schematic). At the normal load the loop bench reads 1.1363 mW on commit 85c73b0 (`signoff sim signoff/horvek.toml loop --corner tt --at cwire=1.5e-16`, schematic), so the doubled load adds 65 uW and took the row from 64 uW of margin to 1.4 uW over.

## Where the power goes

We split the power by block with a hand copy of the loop_lock deck in which every block draws from its own 0 V source off vdd, so the deck and its settling are those of the bench (band 7, 26 cycles to settle, the same 16-cycle static window). The sources add up to the bench's figure within 0.1 uW. The duty stage's supply is split into its edge detectors, its latches and its reset drivers, and the phase buffers' into their first and second inverters. Hand runs at tt, schematic, commit 85c73b0, in uW:

| Block | cwire 0.15 fF | cwire 0.3 fF | Added |
|---|---|---|---|
| Stages, ten with their band loads | 312.0 | 321.4 | 9.4 |
| Bias generator | 286.9 | 293.8 | 6.9 |
| Phase buffers, second inverters into 20 fF (nine) | 200.4 | 200.4 | 0.0 |
| Beta-multiplier | 63.8 | 63.8 | 0.0 |
| Pump, ladder and preset | 58.9 | 60.1 | 1.2 |
| Reset drivers on the nine reset wires | 21.8 | 34.9 | 13.1 |
| Spare reset drivers (nine) | 16.2 | 29.4 | 13.2 |
| Duty stage latches | 27.3 | 31.7 | 4.4 |
| Edge detectors | 26.2 | 28.4 | 2.2 |
| Phase buffers, first inverters | 26.1 | 27.3 | 1.2 |
| Sense copies of taps 2, 3, 5 and 8 | 27.4 | 28.5 | 1.1 |
| Copy of tap 0 (buf0s) | 8.4 | 8.8 | 0.4 |
| Tap loads (five) | 10.2 | 10.7 | 0.5 |
| Detector | 13.1 | 15.7 | 2.6 |
| Dummy detector inputs (seven) | 7.6 | 9.6 | 2.0 |
| Samplers and the late inverter | 10.8 | 14.3 | 3.5 |
| Windows | 6.3 | 8.1 | 1.8 |
| Divider | 5.1 | 6.0 | 0.9 |
| Input buffer | 4.2 | 4.5 | 0.3 |
| Comparators | 3.7 | 4.0 | 0.3 |
| Macro | 1136.3 | 1201.4 | 65.1 |

## Cause

The reset drivers take 26 uW of the 65 uW. Each of the 18 drivers switches a wire of ten local loads once a cycle, 1.5 fF at the normal load and 3 fF doubled, and half of them are spares whose wires only copied the real ones. The stages and the bias add 16 uW. Part of that is the stages' own nodes, and part comes from the heavier taps, which make the loop lock at 0.541 vdd in place of 0.527 vdd and so draw more bias current. The latches, edge detectors, samplers, windows, detector and its dummy inputs add 16 uW, and the rest is spread thinly. The power row had 64 uW of margin after the duty stage, so the doubled load, which stands in for layout, used it up.

## Attempts

Attempts 1 and 2 were run in the same split deck at tt at both loads (hand runs, schematic, circuits of commit 85c73b0 with the change), and attempt 3 is the bench runs under Fix. Each change was also run on the line fixture of the mismatch bench, band 7 at its nominal set point (vctrl 0.5257 vdd), read in the fourth cycle. The spacing column gives the largest change of any of the eight intervals from buf0 to phase8 against the same fixture run without the change. Static errors are read as the loop bench reads them, 0.282 ps at the normal load and 0.170 ps doubled before any change.

| Attempt | Change | Power, 0.15 fF | Power, 0.3 fF | Largest spacing change | Static error, 0.15 and 0.3 fF |
|---|---|---|---|---|---|
| 1 | spare drivers' wires at four local wires in place of ten | 1.1282 mW | 1.1855 mW | 0.084 ps | 0.276, 0.187 ps |
| 2 | sense copies of taps 2, 3 and 5 with a 2-fin second inverter and 16-fin gate loads on its input | 1.1287 mW | 1.1938 mW | 0.012 ps | 0.281, 0.169 ps |
| 3 | both | 1.1206 mW | 1.1779 mW | 0.084 ps | 0.276, 0.186 ps |

A spare's wire reaches its pulse only through the driver's gate-drain charge. With lighter spares every pulse falls a little later, and the more spares a detector drives the later it falls, so buf0 (two spares) moves later and phase4 (two reset wires) earlier against the other phases, by 0.047, 0.084, 0.136 and 0.23 ps with six, four, two and no local wires on each spare. Four wires is the lightest load that keeps the change under 0.1 ps at tt. It saves 8.1 uW at the normal load and 15.9 uW doubled, which is not enough alone. On the fixture at ss (band 6) the same two intervals move by 0.105 and 0.101 ps and at ff (band 10) by 0.072 and 0.066 ps, while the largest interval error falls from 0.380 to 0.374 ps at ss and from 0.687 to 0.683 ps at ff (hand runs, schematic).

sense2, sense3 and sense5 each drive one sampler input, yet their copies were whole phase buffers with an 18-fin second inverter. A 2-fin second inverter alone saved 11 uW at the normal load, but the first inverter's output then swung faster and coupled more into the tap through its gate-drain charge, which moved phases 2, 3 and 5 by up to 0.24 ps. Gate loads of 16 fins on that output (a pmos with source and drain on vdd and an nmos with both on vss) give back the phase buffer's input load and keep every interval within 0.012 ps, for a saving of 7.6 uW at either load. In the macro at tt the small copies take 20.2 to 20.5 ps from a rising tap to their output, against 17.7 to 17.8 ps before and 18.0 ps for sense8 (hand runs of the loop deck's first 5 ns, band 7 at the closing tap, schematic, commits 85c73b0 and 54555bf). That moves the boundaries of s2, s3 and s5 by at most 11 ps at 2 T, about 1%. A 4-fin second inverter added half as much delay and saved 0.9 uW less, which left the doubled figure at 1.1788 mW.

## Fix

Both changes are kept (commit 54555bf), which meets the row with 22 uW to spare. On that commit the benches at tt read, schematic:

| Bench | Command | Commit 85c73b0 | Commit 54555bf |
|---|---|---|---|
| loop_lock, doubled wire load | `signoff sim signoff/horvek.toml loop_lock --corner tt --at cwire=0.3e-15` | 1.2014 mW, static error 0.169 ps | 1.1779 mW, static error 0.186 ps |
| loop | `signoff sim signoff/horvek.toml loop --corner tt --at cwire=1.5e-16` | 1.1363 mW, static error 0.282 ps, jitter 3.022 ps | 1.1206 mW, static error 0.276 ps, jitter 3.012 ps |
| mismatch, nominal line | `HORVEK_MISMATCH_WORKERS=2 signoff sim signoff/horvek.toml mismatch --corner tt --at temp=25` | spacing 0.529 ps, duty 50.08 to 50.23%, static error -0.142 ps, fixture 1.0247 mW | spacing 0.556 ps, duty 50.08 to 50.23%, static error -0.218 ps, fixture 1.0092 mW |
| mismatch, 20 seeds | the same run | spacing 3.376 ps (sigma 1.221 ps), duty 49.45 to 51.01%, static error 3.192 ps (mean plus 4 sigma 5.48 ps) | spacing 3.378 ps (sigma 1.229 ps), duty 49.44 to 50.99%, static error 3.111 ps (mean plus 4 sigma 5.38 ps) |
| delayline | `signoff sim signoff/horvek.toml delayline --corner tt --at temp=25` | line 275.94 to 1054.09 ps, overlap 72.20% | line 275.88 to 1054.06 ps, overlap 72.21% |

The divider bench's copies of sense3 and sense5 follow the line's, and it works at tt at 25 C and 0 C on commit 54555bf (`signoff sim signoff/horvek.toml divider --corner tt`, schematic).
