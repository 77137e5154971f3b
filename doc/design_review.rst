Design review
=============

The plan was reviewed by reading it against the specification before any circuit existed.
Findings R1 to R12 come from that review and changed the plan. S1 to S3 come from a second
reading of the plan, after the first transistor loop existed. Each line names the bench or run
that covers the case now, or the pending row or key that will. A pending key is an entry of
signoff/pending; ``horvek:spec:ROW`` is a specification row that is not met yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - Sense flops on the raw reference sat about 78 ps ahead of buffered tap 0, and the decode
       contradicted itself. At lock, taps 3 and 5 read short, so lock never set.
     - serious
     - Sense flops clocked by buf0s, a copy of the tap 0 buffer, with the decode taken from tap
       k trailing tap 0 by kD/8 (valid for D under 2.67 T).
     - ``divider`` bench prints s3, s5 and s8 on transistors with the line near 0.7 T, T and
       1.5 T. The rtl decode cases wait under the pending key ``logic``.
   * - R2
     - Closing the loop with the line shorter than T pairs each tap 0 edge with its own delayed
       copy, and vctrl runs to the rail.
     - serious
     - Arming input on the PFD: tap 0 is ignored until the first tap 8 edge after arming. The
       loop always closes from the fast edge, armed.
     - ``loop`` bench closes from the fast edge, armed, and prints the opening phase error.
       ``pfd`` bench case with arming off shows the wrong pairing. The behavioural reference
       (benches/behavioural) shows vctrl railing without arming. Model case: pending key
       ``model``.
   * - R3
     - A search decided at mid-rail can keep a band that cannot reach T, leaving vctrl stuck at
       the slow edge with 40 ps of error.
     - serious
     - Search with vctrl preset near the fast edge, keeping the slowest band that still reads
       short, so T lies inside the kept band.
     - ``loop`` bench picks its band this way on transistors. rtl cases with 10% and 20%
       overlap: pending key ``logic``. Model lock-time rows: ``horvek:spec:lock_time*``.
   * - R4
     - Eight bands could not cover the current spread of the crossings, so 2.4 GHz was lost at
       the fast crossing.
     - serious
     - Sixteen bands, at least 20% overlap planned.
     - ``delayline`` bench at tt, ss and ff in CI (rows line_reaches_2g4, line_reaches_1g6,
       band_overlap). The crossing runs wait under the pending key ``crossings``.
   * - R5
     - With a 0.3 to 0.7 vdd window the down stack has no headroom at ss, and pump mismatch
       breaks the static error.
     - serious
     - Window narrowed to 0.4 to 0.6 vdd. Cascoded pump sized for the 266 mV a stack at
       0.665 V.
     - ``pump`` bench prints up/down mismatch over 0.4 to 0.6 vdd (2.0% tt, 2.8% ss, 2.1% ff);
       row static_phase_error in the ``loop`` bench.
   * - R6
     - The coarse window alone reads locked with a dead pump, a reversed pump, a forced band
       that cannot reach T or a railed vctrl.
     - serious
     - Lock needs the fine window pair, the coarse bits in range and no range flag for 8
       samples.
     - ``loop`` bench sets locked only when the transistor window, coarse and range bits read
       in lock. The dead-pump, reversed-pump and unreachable-band cases: pending key
       ``logic``.
   * - R7
     - After lock, heating from 0 to 105 C moves the fixed leg by 26 to 38%, more than the
       control leg trims, and nothing is flagged.
     - serious
     - Range comparators on vctrl at 0.4 and 0.6 vdd; the logic steps the band while locked.
     - Comparators are in the macro and their bits are read in the ``loop`` bench. The 0 to
       105 C ramp cases: pending keys ``logic`` and ``model``.
   * - R8
     - A square-law control leg gives little gain on a band's slow side, so the bandwidth falls
       under 20 MHz.
     - serious
     - Source-degenerated control leg with nearly constant transconductance.
     - ``delayline`` bench prints Kdl at the window's edges and middle (tt 1.11, 0.93 and
       0.71 ps/mV). Bandwidth rows: ``horvek:spec:loop_bandwidth*``.
   * - R9
     - Eight-fin starving devices give a stage sigma of 3 to 5 ps, and spacing misses 5 ps.
     - serious
     - Starving devices sized for sigma(dI/I) under 2.5%.
     - ``horvek:spec:phase_spacing`` (mismatch bench not built yet). The first-cut stage uses
       4-fin starving devices and is not sized for matching yet.
   * - R10
     - Rising and falling edges use disjoint starving devices, so duty error at tap 8 reaches
       3% at 3 sigma.
     - serious
     - Duty cycle budget sets the starving devices.
     - ``horvek:spec:duty_low`` and ``horvek:spec:duty_high`` (mismatch bench not built yet).
   * - R11
     - A phase step at the reference passes straight through a DLL, so a model with no loop
       passes the agreement row.
     - minor
     - The agreement run steps the loop inside, from a vctrl offset worth 25 ps.
     - ``horvek:spec:model_agreement``; the pump mirror fault waits under the pending key
       ``fault-pump-mirror``.
   * - R12
     - A band-and-vctrl search per mismatch seed costs about 28 CPU minutes a corner.
     - minor
     - Seeds run by 4 workers, each set by two vctrl runs and a check; every bench budgeted in
       CPU minutes.
     - README records the CI time on 8 cores and each bench's CPU time.
   * - S1
     - A band whose fast-edge delay is just under T reads short and is kept. The loop then
       locks against the 0.6 vdd edge, inside the comparator's resolution, and range_hi can
       block lock forever with no failure flag. With 2 ps of detector mismatch a band just over
       T can read short too, and then the armed PFD pairs tap 8 with the wrong edge.
     - serious
     - The ladder has a fourth preset tap at 0.58 vdd (level 3). The search decides there and
       the loop still closes from 0.6 vdd, so the kept band reaches T with about 0.02 vdd of
       control to spare. A range flag must also be able to step the band before lock once the
       settle count has run out.
     - The ``loop`` bench searches at 0.58 vdd on transistors. The range-flag step before lock
       is a rule for the logic, pending key ``logic``.
   * - S2
     - A forced slow band can settle at three periods: with band 12 forced at 2.4 GHz the line
       slows to 3 T, taps 3 and 5 read 0 1 and the window pair reads in lock, so locked is set
       with phases 156 ps apart.
     - serious
     - The macro samples tap 2 as well (s2). s2 reads 1 for a line of 2 T to 4 T; the search and
       the lock check treat it as long or harmonic.
     - s2 is in the macro and the ``loop`` bench requires it to read 0 at lock. The ``harmonic``
       bench forces band 15 at 2.4 GHz on transistors: at ss the line did not settle at 3 T but
       slowed past it, swallowed pulses and railed vctrl at 0.93 vdd, and s2, s3 and range_hi
       all flagged it (locked = 0). The forced-band harmonic case of the logic is pending key
       ``harmonic-case``.
   * - S3
     - The lock window can be narrower than the error the specification allows, and the model
       forms early and late without the flop's offset, so a part can meet every row and never
       report lock.
     - serious
     - Keep w at least 20 ps after the measured sense-path offset at every corner, put that
       offset in the model, and require the transistor early, late and range bits in the loop's
       lock figure.
     - The ``loop`` bench's locked figure requires the transistor bits. The ``divider`` bench
       gives w of 18.1, 24.0 and 14.7 ps (tt, ss, ff), and hand runs put the sense flop's offset
       at 7, 9 and 5 ps, so tap 8 reads in lock from -12.8 to +24 ps of buf0s at tt: w less the
       offset is under 20 ps on the early side. Widening w and measuring the offset in a bench,
       and the model's use of it: pending keys ``sense-offset`` and ``model``.
