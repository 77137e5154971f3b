# Delay-line bench: run length taken from the band before

**What failed.** The first delay-line bench ended each run at 1.3 to 1.6 times the delay of the
band measured before it. With the planted band-switch fault, band 4 took the band 3 load and became
far slower than band 3; its run ended before phase8 rose, the measure failed and the bench gave no
value, so the fault read as a crash and not as a missed overlap row.

**Cause.** The run length assumed that adjacent bands have similar delays, which holds only for a
healthy line.

**Fix.** Each run now lasts up to 3 ns and stops as soon as phase8 has crossed 0.8 vdd (`stop when`).
The healthy bench gives the same figures in less CPU time (3.0 instead of 4.3 minutes at tt), and
the faulted line reports an overlap of -293% at tt.
