# Sense benches: time step too small at a source edge

## What failed

With trap and a 2 ps maximum step, the first divider bench stopped at 15.75 ns at 2.0 GHz with "Timestep too small; timestep = 2.5e-24", naming a source branch, and a comparator run at ff stopped at 21.7 ns the same way. With a 1 ps step the divider bench ran through at tt, ss and ff. A hand run of the sampler with a data clock of 500.5 ps still stopped at 1 ps, at 12.24 ns, right at a falling edge of that source. Its script read the frozen end of the waveform as if the run had gone on, and it gave a decision point of -13.5 ps where the true one is +7 ps.

## Cause

Each stop is at or near an edge of a pulse source, where ngspice cuts the step down to about 1e-12 of the maximum step and the Newton iteration does not converge on it. Which edge trips depends on how the maximum step falls against the edge times, so a run that passes says little about the next one.

## Fix

The divider bench keeps trap with a 1 ps maximum step, which has run through at all three corners. ngspice stops with an error line when this happens, which signoff counts as a failed run, so an abort can never pass as a result. Hand scripts now check that the run reached its stop time before they read anything, and the sampler's decision point was measured again with a 0.9 ps step.
