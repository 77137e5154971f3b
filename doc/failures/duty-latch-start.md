# Duty stage: latches start at their metastable point

## What failed

The first check run of the line fixture with the duty stage (tt, band 8, vctrl 0.55 vdd, 2.0 GHz, hand run, schematic) read an extra rising edge at the start on buf0, phase2, phase3 and phases 5 to 8, between 99 and 114 ps, before the reference had reached the line. phase1 and phase4 had none. Counted from the start of the record, buf0's second rise then belonged to tap 0's second edge and phase8's second rise to tap 8's first, so any bench that pairs the nth edges (the delay-line bench reads the second edge of buf0 and of phase8) could be off by a whole period, and an armed detector could take a latch's wake-up as the first feedback edge.

## Cause

With the line idle every edge detector's output is high, so no latch input is active and the operating point is free to sit anywhere a latch can balance. ngspice's operating point, reached by gmin stepping, put every latch at its metastable point (q and its complement both at 0.322 V at tt, on the first latch of two cross-coupled NAND gates), and the phase buffers amplified the drift out of it into full edges. Which way each latch fell was a matter of rounding. A `.nodeset` on the latch outputs did not help, because gmin stepping drops it.

## Fix

Every deck that contains the line starts its latches cleared with `.ic` on the latch outputs (the line fixture, and the loop deck through horvek/loopbench.py for the loop, agreement and static-check runs). A cleared latch is one of its two stable states, so the `.ic` only picks the state, and each output's first rise is then its own tap's first rise through the latch. The loop bench checks it: the first phase8 edge of the record must follow tap 8's first edge within a quarter period, or the bench stops, and it prints the lag as first_feedback_lag_ps.

The loop bench with the reset-dominant latch then gave no figure at ss, though it ran at tt: the loop deck's operating point did not converge (gmin and source stepping failed, trouble at the beta-multiplier's nbias, `signoff sim signoff/horvek.toml loop --corner ss --at cwire=1.5e-16`, schematic of commit 027e7b0), while the same deck without the `.ic` converged. Why q alone upset the solver there was not found. Setting both nodes of each latch, q to 0 and qn to vdd, converged at ss, and the loop bench then locked at tt, ss and ff (commit 2be313f). The line fixture sets both nodes too.

In silicon the state at power-up is random, but the first set or reset pulse decides it, and the logic arms the detector only after the search, many cycles later.
