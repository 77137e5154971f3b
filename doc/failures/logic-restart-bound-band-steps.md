# Plan: the bound on restarts left out the band steps before lock

## What failed

The plan bounded four restarts without lock by 4 (589 + SETTLE) cycles plus 836 for one search retry, 3320 cycles at the reset value of SETTLE, and asked the bring-up routine to poll for that. Counting the logic's own steps while writing the poll limit showed that a sequence can legally run longer. No run has exceeded the plan's figure. The dead pump, the longest case in the rtl bench, ends in search_fail after 1316 cycles.

## Cause

Band steps before lock are not restarts. Up to four of them are taken in one attempt, and each closes the loop again and waits up to SETTLE + 512 cycles more. One attempt can therefore take 68 + 5 (521 + SETTLE) cycles, and a sequence without lock makes up to five attempts (four restarts and one retried search).

## Fix

The register map states the bound with the steps, 14 133 + 25 SETTLE cycles (14 933 at the reset value), and the bring-up routine's horvek_poll_limit() covers it with an eighth more. The tighter 4 (589 + SETTLE) stays the figure for a sense bit stuck out of lock, where no band step is taken, and the rtl bench's stuck-bit cases hold the logic to it.
