# Loop bench: the first ripple period reads low

**What failed.** To save a ripple period, the jitter was read over the first 20 ns after the
ripple starts instead of the first 40 ns. In the loop bench's run at tt (schematic, band 10) that
window gave 7.06 ps pk-pk against 8.04 ps over two periods, 12% low.

**Cause.** The ripple starts at a zero crossing of the sine, and the loop takes a few nanoseconds
to answer it. Its response to the onset lifts the first trough of the time-interval error by
about 1 ps, so the first period misses the steady trough. From 2.5 ns after the onset on, every
20 ns window reads 8.04 ps.

**Fix.** The bench starts the jitter window 10 ns after the ripple and reads one period, 30 ns of
ripple in all. A 2 ns lead already reads within 0.3% at tt (8.01 ps), and 5 ns reads 8.04 ps. The
loop is 2.4 times slower at ss (model bandwidth 35.3 MHz against 84.4 MHz), which makes the 2 ns
lead about 4.8 ns there, so the lead is set at twice that to cover the slowest loop and the doubled
wire load.
