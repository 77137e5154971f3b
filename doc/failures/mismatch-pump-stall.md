# Mismatch bench: the pump's bias stalls on seed 16

**What failed.** With every device of the macro mismatched, the first runs of the bench (commit
01c99c9, `signoff sim signoff/horvek.toml mismatch --corner C`, schematic) stopped on seed 16 at
ff, at ss and 0 C, and at tt and 0 C. At ss and 0 C the message was "zero charge lies +62.2 ps
away, beyond 40 ps: the pump's charge rises by 0.52 uA", against 37.9 uA a picosecond for the
pump without shifts. At ff the charge even fell as phase8 lagged (-0.212 fC at +0.49 ps, -0.218 fC
at +5.85 ps). At tt and 25 C the same seed ran, but its charge rose by only 7.1 uA a picosecond
against 51.2 uA without shifts (run w1 of the bench's results).

**Cause.** The pump's bias is a self-biased cascode loop. Seed 16's operating point at tt has
xpump.vbp at 16 mV, xpump.vbn at 0.210 V and the cascode gates at 0.477 V (vcp) and 0.577 V (vcn),
against 0.403, 0.282, 0.334 and 0.337 V without shifts. Both cascodes are nearly off, so both
output currents are a small fraction of 50 uA, and at 0 C the loop sits further into that state.
With shifts on the pump alone (`--only 'xpump.*'`, seeds 2, 12, 15, 16 and 17, hand run of the
bench of commit 01c99c9 with the tt corner's header and cells, schematic) seed 16's gain is the
same 8.8 uA, so the pump's own devices put it there.

A closed loop with seed 16's shifts at tt (run c2 of the bench's results) starts from the same
operating point (xdut.xpump.vbp at 16 mV). Its error moved from -50.1 ps to +3.1 ps in 60 cycles,
by about 0.3 ps a cycle at the end, and it never read settled or locked.

**Fix.** In the bench, a seed whose pump has stalled gets no static error. The bench prints
static_stalled and no static_error_ps, so the row static_error_mismatch reads no figure and fails,
while the spacing, duty and comparator figures stand. The circuit needs a start-up device or a
bias with one stable state for the pump (design review G10), which the pump's redesign carries.
