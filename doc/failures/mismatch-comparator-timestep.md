# Mismatch bench: time step too small in the comparators' search

**What failed.** The first comparator runs of the mismatch bench (trap, then gear with KLU, 10 ps
largest step) stopped on some seeds with "Timestep too small; timestep = 1.25e-23", naming ref_lo.
Seed 2 stopped at 5.035 ns and seed 7 at 17.045 ns at tt, each 35 to 45 ps after a falling edge of
clk_logic, while the latches fired.

**Cause.** The run searches the trip points by stopping once a clock cycle, moving each vctrl
source with alter and resuming. The same deck without the alter lines ran through, and so did the
failing decks with a 2 ps largest step. After an alter the solver went into the next clock edge
with a 10 ps step, too coarse for the latch's regeneration on the 48k ladder tap. Putting 1k and
10 fF between each source and its comparator did not help on its own.

**Fix.** The comparator runs use trap with a 4 ps largest step, and the sources keep their 1k and
10 fF. All 20 seeds at tt then ran in 2.6 to 5.0 s each (hand run of the bench's comparator run on
the working tree of commit 06658f9, schematic, tt). A run that stops still fails the bench with no figures.

With the comparator's input pair at 32 fins, the 4 ps step stopped once more, at ff and 0 C on seed 2, with "timestep too small" on vctrl_lo 1.2 ns after an alter (`HORVEK_MISMATCH_WORKERS=4 signoff sim signoff/horvek.toml mismatch --corner ff --at temp=0`, schematic). The same deck ran through at 3 ps and at 2 ps, so the comparator runs now take 2 ps.
