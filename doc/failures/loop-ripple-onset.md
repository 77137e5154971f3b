# Loop bench: the first ripple period reads low

**What failed.** To save a ripple period, the jitter was read over the first 20 ns after the
ripple starts instead of the first 40 ns. In the loop bench's run at tt (schematic, band 10) that
window gave 7.06 ps pk-pk against 8.04 ps over two periods, 12% low.

**Cause.** The ripple starts at a zero crossing of the sine, and the loop takes a few nanoseconds
to answer it. Its response to the onset lifts the first trough of the time-interval error by
about 1 ps, so the first period misses the steady trough. From 2.5 ns after the onset on, every
20 ns window reads 8.04 ps.

**Fix.** The bench starts the jitter window 20 ns after the ripple and reads one period, 40 ns of
ripple in all. A 2 ns lead already reads within 0.3% at tt (8.01 ps), and 5 ns reads 8.04 ps. The
lead was 10 ns at first, but at the lowest loop bandwidth (ss, 35 to 40 MHz, a time constant of 4 to
4.5 ns) that leaves about 10% of the start-up transient, so it is now 20 ns, under 1%. In the loop
bench's run at ss on the two-device stacks (band 4, schematic) every window starting 5 to 12 ns after
the onset read 9.19 ps and every one starting 15 to 20 ns read 8.95 ps, so the 10 ns lead read 0.24 ps
high there.
