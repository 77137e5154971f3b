# Logic: a loop pulled long short of twice the period ran out its wait without harmonic_seen

## What failed

The rtl bench cases of a loop pulled long after it closes all failed on the logic of commit d6c24ee (model around the Verilated logic of that commit with the cases of commit 9532347, on the tt fit of commit 90caa39):

| Case | What the logic did |
|---|---|
| harmonic_short_of_2t_2.4ghz | the line stood at 1.82 T with s3 = 1 and early = 1, and the first close ran its whole wait (2176 reference cycles) before a plain time-out; harmonic_seen 0 |
| harmonic_slow_rail_1.6ghz | the line was pinned at vctrl 0 V, 1.47 T, and range_lo stepped the band after 136 cycles; the steps ran past band 15 into a failed search and a retry, and the loop relocked on band 12 with harmonic_seen 0 |
| harmonic_slow_rail_every_close | the same at every close: 12 closes and relock_fail after 3104 cycles, over the case's limit of 2064, harmonic_seen 0 |
| harmonic_slow_rail_hold | with auto_relock = 0, three closes of band steps, then HOLD with harmonic_seen 0 and lost_lock 0 |

## Cause

harmonic_seen came from s2 = 1, or from s3 = 1 with early = late = 0. The second condition assumed that the detector pulls such a line to exactly 2 T, which the model's detector does. On the macro the duty stage's latches stop passing edges near 1.9 T (failure note "Harmonic bench: the detector's inputs stop on a line near twice the period"), so the line stays short of 2 T with tap 8 50 ps or more early, and at 1.6 GHz no band reaches 2 T at all, so the line rails. Either way the window pair reads early and s2 reads 0, because tap 2 falls after the sense clock only for a line over 2 T + 4 s.

## Fix

harmonic_seen is set by s2 = 1, or by s3 = 1 on 8 samples in a row, whatever early and late read, judged only in RUN after the settle count (design review K9 to K11). It counts as a loss of lock at once: with auto_relock the sequence restarts and the restart counts toward relock_fail, and with auto_relock = 0 the logic stops in HOLD with lost_lock set. The four cases now pass: the first close ends 160 reference cycles after its release (SETTLE + 8 samples), the loop relocks on band 6 at 2.4 GHz and band 12 at 1.6 GHz, the close pulled at every close reaches relock_fail after exactly four closes at 1696 cycles, and the run with auto_relock = 0 stops in HOLD after one close with harmonic_seen and lost_lock set.

The case reference_4ghz_search_at_2t, whose first search trial sits at 2.04 T, passes on both logics, because neither judges the search. On a copy of the new logic that also sets harmonic_seen from s2 or s3 during the search it fails with harmonic_seen 1, which is the hazard of design review K11.
