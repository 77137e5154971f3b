# Delay line: bands miss each other at ss with fast passives

## What failed

With ss transistors and fast passives (res_scale 0.8, cap_scale 0.9), the delayline bench reads a smallest overlap of 6.9%, against at least 10% in the specification and 20% in the plan. Band 0 spans 278.8 to 309.7 ps and band 1 starts at 307.6 ps. The delay gain is 0.48, 0.49 and 0.37 ps/mV across the window, about half of its value at ss (`signoff sim signoff/horvek.toml delayline --corner ss --at res_scale=0.8 --at cap_scale=0.9`, running line, schematic).

## Cause

The beta-multiplier's current goes up as its resistor goes down, and the fixed leg and the tail follow it, so the stage current is about a quarter higher than at ss. At 0.665 V the two-device stacks then run out of saturation before the output reaches mid-swing, and the extra control current no longer shortens the delay much. Each band spans only 1.11 over the window. The faster band capacitors make the line shorter as well, so this is the case where the stacks have the least headroom for the current they are asked to carry.

## Status

Open. The range of the pair tracks the resistor as planned, but the stage current does too, and the stacks cannot take the extra current at ss. A stage current that does not rise with fast resistors, or stacks with more headroom, is needed. This crossing is not yet a row of the project's configuration.
