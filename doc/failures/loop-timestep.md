# Closed loop: time step too small at a reference edge

**What failed.** The first closed-loop run at tt (trap, 2 ps maximum step) stopped at 15.7 ns with
"Timestep too small; timestep = 2.5e-24", naming the arm source's branch. Runs with a damped trap
(xmu=0.4) and with gear at 2 ps stopped at the same instant, naming the preset source.

**Cause.** 15.7 ns is a rising edge of the reference source, and a multiple of the 2 ps step. The
solver was left with a step of a few yoctoseconds at that breakpoint and could not converge on it.

**Fix.** The loop deck uses gear with a 2.5 ps maximum step, 200 steps a reference cycle, which ran
through. KLU is on because it saves about 10% at this size.
