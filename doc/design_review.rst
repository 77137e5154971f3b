Design review
=============

The plan was reviewed by reading it against the specification before any circuit existed.
Findings R1 to R12 come from that review and changed the plan. S1 to S3 come from a second
reading of the plan, after the first transistor loop existed. F1 to F7 come from a review of
the first transistor loop, run at the crossings and with doubled wire load. A1 to A7 come from a
reading of the changed plan (the wider lock window and the larger stage current) against the
specification alone. C1 to C9 come from a reading of the plan changed for the corners (the
differential control leg, the explicit band 0 load, stacked starving devices and the running-line
bench) against the specification alone, and C10 to C19 from a second such reading of the plan as
built for the corners. V1 to V12 come from a reading of the plan changed for the release (the
logic in the transistor loop, the flow and noise benches, the model's reference start), L1 to
L6 from a reading of the logic's retry of a failed search, and B1 to B5 from a reading of the nbias filter, all against the specification alone. G1 to G13 come from a review of the release candidate, which read the netlists, decks, logic and model and ran the pump over seeds, a fresh draw of the mismatch seeds and loops at crossings. G1 to G4, G6, G7, G8, G10, G11, G12 and G13 are fixed below, G9 is measured and stated as its fix asked, and G5 stays unmet (document "Rows not met"). M1 to M9 come from a reading of the plan changed for mismatch and the kit's gate against the specification alone, D1 to D8 from a reading of the plan changed for the duty cycle and the line's range, K1 to K8 from a reading of the plan changed for the lock detector's settle count and a bound on restarts, P1 to P12 from a reading of a plan to stack the bias generator's fold at its old copy ratio, which was then not built, K9 to K15 from a reading of the logic as built after K1 to K8 (a second harmonic condition and the restated bound), and K16 to K21 from a reading of the logic as built after K9 to K15 (the range rule under s3 and the flags' flop for SAMPLES), both read after they were built, all also against the specification alone. T1 comes from a reading of the datasheet's port table. Each line names the bench or run that covers the case now, or the
pending row or key that will. A pending key is an entry of signoff/pending; ``horvek:spec:ROW`` is a specification row that is not met yet.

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
     - ``divider`` bench prints s3, s5 and s8 on transistors with the line near 0.7 T, T and 1.5
       T. The model forms every sense bit from edge times, and the ``rtl`` bench's search,
       overlap and search-tap cases read each decode region through it.
   * - R2
     - Closing the loop with the line shorter than T pairs each tap 0 edge with its own delayed
       copy, and vctrl runs to the rail.
     - serious
     - Arming input on the PFD: tap 0 is ignored until the first tap 8 edge after arming. The
       loop always closes from the fast edge, armed.
     - ``loop`` bench closes from the fast edge, armed, and prints the opening phase error.
       ``pfd`` bench case with arming off shows the wrong pairing. The model pairs edges as the
       armed detector does, and the ``rtl`` bench's lock cases close through it.
   * - R3
     - A search decided at mid-rail can keep a band that cannot reach T, leaving vctrl stuck at
       the slow edge with 40 ps of error.
     - serious
     - Search with vctrl preset near the fast edge, keeping the slowest band that still reads
       short, so T lies inside the kept band.
     - ``loop`` bench picks its band this way on transistors. ``rtl`` bench cases with every
       overlap set to 10% and to 20%, T 1 ps inside either end of a band. Model rows lock_time,
       lock_time_1g6 and lock_time_2g4 (``model`` bench).
   * - R4
     - Eight bands could not cover the current spread of the crossings, so 2.4 GHz was lost at
       the fast crossing.
     - serious
     - Sixteen bands, at least 20% overlap planned.
     - ``delayline`` bench at tt, ss and ff in CI on a running line (rows line_reaches_2g4,
       line_reaches_1g6, band_overlap), the project rows band_overlap_fast_passives and
       band_overlap_wire2, and ``make crossings`` (doc/crossings.md).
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
     - ``loop`` bench sets locked only when the transistor window, coarse and range bits read in
       lock. ``rtl`` bench cases pump_dead, pump_reversed and forced_band_unreachable never read
       locked. See also A1 for the closing tap.
   * - R7
     - After lock, heating from 0 to 105 C moves the fixed leg by 26 to 38%, more than the
       control leg trims, and nothing is flagged.
     - serious
     - Range comparators on vctrl at 0.4 and 0.6 vdd; the logic steps the band while locked.
     - Comparators in the macro, read in the ``loop`` bench. ``rtl`` bench cases
       temperature_ramp_up and _down (fitted 0 C and 105 C tables, lock held) and
       temperature_ramp_spread_up and _down (line 25% faster when hot, lock held through a band
       step).
   * - R8
     - A square-law control leg gives little gain on a band's slow side, so the bandwidth falls
       under 20 MHz.
     - serious
     - Source-degenerated control leg with nearly constant transconductance.
     - ``delayline`` bench prints Kdl at the window's edges and middle. Rows loop_bandwidth,
       loop_bandwidth_range_low and loop_bandwidth_range_high (``model`` bench, from the model's
       step response).
   * - R9
     - Eight-fin starving devices give a stage sigma of 3 to 5 ps, and spacing misses 5 ps.
     - serious
     - Starving devices as two-device stacks (36-fin nmos, 48-fin pmos) with 18-fin switches,
       scaled with the stage current; three attempts are kept in the failure note on matching.
     - ``mismatch`` bench, row phase_spacing at tt, ss and ff (4.12, 3.81, 3.87 ps in its runs
       at tt, ss, ff, schematic). The stretch row of 3 ps is missed.
   * - R10
     - Rising and falling edges use disjoint starving devices, so duty error at tap 8 reaches
       3% at 3 sigma.
     - serious
     - Duty cycle budget sets the starving devices and the switches; the phase buffer's input
       inverter at 6 fins.
     - ``mismatch`` bench, rows duty_low and duty_high at tt, ss and ff (47.32 to 51.74% at tt,
       47.56 to 50.21% at ss, 47.87 to 52.13% at ff in its runs, schematic).
   * - R11
     - A phase step at the reference passes straight through a DLL, so a model with no loop
       passes the agreement row.
     - minor
     - The agreement run steps the loop inside, from a vctrl offset worth 25 ps.
     - ``agreement`` bench: the transistor loop closed from the search tap at a period that puts
       the model's line 25 ps short, against the model started the same way (row
       model_agreement). The pump mirror fault moves loop_bandwidth out of its row.
   * - R12
     - A band-and-vctrl search per mismatch seed costs about 28 CPU minutes a corner.
     - minor
     - Seeds run by 4 workers, each set by two vctrl runs and a check; every bench budgeted in
       CPU minutes.
     - ``mismatch`` bench: 20 seeds on four workers, each set by two short runs and a check (318 to
       456 CPU s a corner in its runs). README records the CI time on 8 cores and each bench's CPU
       time.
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
     - The ``loop`` bench searches at 0.58 vdd on transistors. ``rtl`` bench cases
       search_tap_short and search_tap_long put T 0.01 ps either side of a band's delay at the
       search tap. The logic steps the band on a range flag before lock once the settle count
       has run out.
   * - S2
     - A forced slow band can settle at three periods: with band 12 forced at 2.4 GHz the line
       slows to 3 T, taps 3 and 5 read 0 1 and the window pair reads in lock, so locked is set
       with phases 156 ps apart.
     - serious
     - The macro samples tap 2 as well (s2). s2 reads 1 for a line of 2 T to 4 T; the search and
       the lock check treat it as long or harmonic.
     - s2 is in the macro, in the logic's search and lock decode, and in the model. The ``loop``
       bench requires s2 = 0 at lock. The ``harmonic`` bench forces band 15 at 2.4 GHz on
       transistors (ss: locked = 0, s2 and s3 flag it). ``rtl`` bench cases force bands 12 and
       15 at 2.4 GHz and must never read locked.
   * - S3
     - The lock window can be narrower than the error the specification allows, and the model
       forms early and late without the flop's offset, so a part can meet every row and never
       report lock.
     - serious
     - Keep w at least 20 ps after the measured sense-path offset at every corner, put that
       offset in the model, and require the transistor early, late and range bits in the loop's
       lock figure.
     - ``sense`` bench measures the sense flop's offset and both window delays at the macro's
       loads, with rows lock_window_early and lock_window_late (at least 20 ps). The model forms
       early and late with the fitted offset and window delays.
   * - F1
     - No device gave junction areas, so a 4-fin drain carried 0.045 fF where about 0.16 fF is
       expected, and every delay was optimistic.
     - serious
     - ASEJ, ADEJ, PSEJ and PDEJ on every device from the fin and gate pitch. The stage current
       went up 1.5 times and the stage switches became slvt to keep the rows.
     - tests/test_junctions.py checks every device line and repeats the AC probe. Every bench
       was rerun and every met row stayed met.
   * - F2
     - The loop bench measured over a fixed window, so at ss with the wire load doubled the loop
       was still settling when the window opened and read unlocked.
     - serious
     - The loop bench stops once a cycle and starts the static window only after the error has
       settled, with a cap of 60 cycles.
     - ``loop`` bench prints settle_cycles. Row lock_transistors_wire2 runs it at ss with every
       wire load doubled.
   * - F3
     - The vctrl leg's share of the stage current moves with resistor spread against the
       transistors, so fast resistors with slow transistors shrink each band's span and adjacent
       bands miss each other.
     - serious
     - A bias whose fine range does not depend on R against Vt.
     - ``make crossings`` (doc/crossings.md) and the project row band_overlap_fast_passives. See
       also C1.
   * - F4
     - The band 0 load is the switch's own node and wire, so doubling the wire load breaks the
       binary weighting.
     - serious
     - An explicit least significant capacitor behind its own switch (C4).
     - ``make wire2`` (doc/wire_load.md) and the project row band_overlap_wire2.
   * - F5
     - At ss and 0 C the divider bench read s5 = 1 with the line at 0.74 T of a 1.6 GHz
       reference.
     - serious
     - Neither: the bench judged s5 at 0.74 T, close to its decode boundary, while buf0s led the
       phases by 8 to 19 ps. The bench judges s5 at 0.7 T, and a trim load on buf0s matches it to
       buf0 (failure notes on the divider decode boundary and the sense clock skew).
     - Project row divider_cold (divider at ss and 0 C) and ``make crossings``.
   * - F6
     - Supply-ripple jitter at ss has little margin against 12 ps, because the line's delay
       follows vdd.
     - serious
     - Supply-tracking bias, a regulated line supply or more loop gain where it is low.
     - Row supply_ripple_jitter in the ``loop`` bench at every corner and ``make wire2``. The
       differential control leg raised the delay gain at ss, so the loop's bandwidth there is
       higher and the ripple jitter lower (8.83 ps at ss, 9.08 ps at ss with cwire doubled, in
       runs of the loop bench on the matched stage before the 20 ns lead-in, schematic).
   * - F7
     - Phases 1, 4, 6 and 7 carried no detector load, so four buffered phases were loaded less
       than the others.
     - minor
     - A dummy copy of the detector's input stage on every buffered phase that drives no
       detector.
     - circuits/horvek_dummies.sp in the macro. Spacing and duty: pending key ``mismatch``.
   * - A1
     - With the loop closing from 0.6 vdd, a dead pump holds vctrl on the range_hi threshold, so
       only the comparator's offset decides whether the loop reads locked. With the wider
       window, T 5 ps above the band's delay at the search tap and Kdl 0.6 ps/mV put the line
       13.4 ps early and inside the window.
     - serious
     - The closing tap moved to 0.62 vdd, above the range_hi threshold. A working loop pulls
       vctrl down through 0.6 vdd, and a dead pump leaves range_hi set.
     - ``rtl`` bench case pump_dead on the tt fit (closing tap 0.617 vdd, range_hi at 0.597
       vdd). ``loop`` bench closes from the new tap at every corner.
   * - A2
     - A forced band at 2.4 GHz that holds 3 T reads locked if the lock rule checks s3 s5 alone.
     - serious
     - Lock needs s2 s3 s5 = 0 0 1 (already so in the logic), and harmonic_seen is set whenever
       s2 reads 1.
     - ``rtl`` bench cases forced_band12 and forced_band15 at 2.4 GHz.
   * - A3
     - The plan's sampler row counted five instances and the model formed no tap 2 edge, so s2
       could not be tested.
     - minor
     - Six samplers in the plan (taps 2, 3, 5, 8 and the window pair), and the model forms the
       tap 2 edge.
     - ``divider`` bench and the model's sense bits.
   * - A4
     - With Icp/C fixed, Kdl of 1.7 ps/mV gives g = 0.43 and a bandwidth of 176 MHz at 2.0 GHz,
       over 150 MHz.
     - serious
     - Bring the Kdl spread back to the plan's budget, or bias the pump from the bias
       generator's branch current.
     - Rows loop_bandwidth, loop_bandwidth_range_low and _high (``model`` bench) at every
       corner; the filter capacitor is 340 fF (97.9 MHz at ff, 95.3 to 110.1 MHz over 1.6 to
       2.4 GHz, model bench at ff, model). Kdl at the crossings is in doc/crossings.md.
   * - A5
     - The bias generator's diodes carry the whole stage current, about 0.2 to 0.3 mW by hand,
       where the plan budgets 60 uW.
     - minor
     - Count the bias at its real current in the budget.
     - Row power in the ``loop`` bench (0.503 mW at tt).
   * - A6
     - A lock that cannot be reached after the settle count would never be reported.
     - minor
     - A 512-cycle limit after the settle count, which counts as a loss of lock (already in the
       logic).
     - ``rtl`` bench cases pump_dead and forced_band_unreachable end without lock and with
       lost_lock or search_fail.
   * - A7
     - The plan gave the search two levels, 0.58 vdd in the loop section and 0.6 vdd in the
       logic section.
     - minor
     - The search uses level 3 (0.58 vdd) for every trial and the closing tap only to close.
     - ``rtl`` bench lock cases check the band kept at the search tap.
   * - C1
     - The band span is not a ratio of fins: the pair's range I R cancels the resistor only in weak inversion and is PTAT, so at ss 105 C a band was estimated to span 1.14 against a 1.15 step.
     - serious
     - Tail raised to about twice the fixed leg and the pair tilted (1 to 8 fins), so the span is wide at every corner; overlap measured at every corner and crossing.
     - ``delayline`` bench rows at tt, ss, ff (overlap 75.5, 58.1, 79.4% in the CI run of commit 4445157, schematic). The ss crossing with fast passives read 6.9% on the first stacked stage and is kept as the project row band_overlap_fast_passives (23.8% in ``make crossings``, schematic).
   * - C2
     - The control pair's tail had no headroom at the 0.4 vdd edge at ss and 0 C.
     - serious
     - One half tail under each source with the degeneration resistor between the sources.
     - ``delayline`` and ``bias`` benches at ss and at the crossings (``make crossings``, doc/crossings.md).
   * - C3
     - A 3.9 to 1 band range sized at tt cannot cover the corner spread of vdd C over the beta-multiplier current.
     - serious
     - Range sized at the extreme cases on a running line.
     - ``delayline`` rows at tt, ss, ff and ``make crossings`` (line_min 351.9 ps at ss and 0 C; line_max at ff, 105 C and 0.665 V read 623.8 ps against 625 ps, and 636.3 ps once bit 3's capacitor grew to 8.3 fF; that crossing is kept as the project row line_reaches_1g6_hot_low; schematic, doc/crossings.md).
   * - C4
     - Bit 0's explicit capacitor can be only about twice its parasitics within the power, so doubled wire load shrinks the 0 to 1 overlap.
     - serious
     - Bits sized for even steps at the normal load; the doubled load measured rather than assumed. Unit cells were not built.
     - ``make wire2`` (doc/wire_load.md) and the project row band_overlap_wire2 (delayline at ss with cwire 0.3 fF).
   * - C5
     - Sizing the stacks for 2.5% current mismatch leaves the switch term out, so a starved inverter comes to about 1 ps against 0.7 ps.
     - serious
     - Switch and stack terms both measured by the mismatch bench, switches at 6 fins.
     - ``mismatch`` bench rows phase_spacing, duty_low and duty_high, and doc/failures on line matching (three attempts).
   * - C6
     - Stacked bias diodes pull vbp to about 0.2 V, leaving the pair's drain in triode at the closing tap.
     - serious
     - The two legs sum in a folded PMOS diode whose copies feed the stack diodes.
     - ``delayline`` Kdl at the window edges; ``loop`` bench at every corner.
   * - C7
     - A running-line bench that pairs edges by nearness reports a line longer than T modulo T.
     - serious
     - Edges counted from a gated start, the second edge read, the reference run at a period near the delay.
     - ``delayline`` bench (doc/failures on the idle edge).
   * - C8
     - The loop-gain budget row was understated.
     - minor
     - Budget restated for 1.6 to 2.4 GHz and both window edges.
     - ``model`` bench rows loop_bandwidth, loop_bandwidth_range_low and _high.
   * - C9
     - The filtered 0.5 vdd reference settles far more slowly than the 16 ns preset hold.
     - minor
     - Reset held at least 2 us after the supply is up, stated as an operating condition.
     - See C17.
   * - C10
     - At ss, 0.665 V and the 0.4 vdd point the vctrl-side half tail was estimated 7 to 34 mV into triode.
     - minor
     - Not changed. The slow-edge gain is measured where it matters.
     - ``delayline`` Kdl at 0.4 vdd at ss and the crossings (doc/crossings.md).
   * - C11
     - Bias-chain and beta-multiplier mismatch move the whole line's delay by several percent, against a 5% range margin, and no bench saw it.
     - serious
     - Beta-multiplier core resized; the mismatch bench sets every seed's line with the beta-multiplier and bias mismatched, so a seed out of range fails the bench.
     - ``mismatch`` bench at tt, ss, ff, and its range mode (HORVEK_MISMATCH_RANGE=1, "Mismatch bench", section "Range under mismatch", schematic of commit 01a2034). Every seed meets line_reaches_2g4 and line_reaches_1g6 at tt, ss, ff and at ss and 0 C (tightest: line_min 400.0 ps at ss and 0 C, seed 17; line_max 674.9 ps at ff, seed 16). At ff, 105 C and 0.665 V seven seeds miss line_reaches_1g6 (557.5 ps at seed 16), and at ss with fast passives two (609.9 ps at seed 16). Both stay open under the pending key ``mismatch-range`` (doc/failures on the range at two crossings).
   * - C12
     - A delay gain of 0.6 ps/mV gives a band span under the band step at ss.
     - serious
     - Kdl raised (0.84 ps/mV at ss, 1.27 at tt at 2.0 GHz in the CI run of commit 4445157, schematic); the loop gain set by the 340 fF filter.
     - ``delayline`` overlap rows; ``model`` bandwidth rows.
   * - C13
     - At doubled wire load bit 0's step is still about 30% wire.
     - serious
     - As C4.
     - ``make wire2`` and the project row band_overlap_wire2.
   * - C14
     - Stage matching at ss and 0 C comes to about 1 ps an edge against 0.7 ps.
     - serious
     - As C5.
     - ``mismatch`` rows at tt, ss, ff. At ss and 0 C (``signoff sim signoff/horvek.toml mismatch --corner ss --at temp=0``, schematic of commit 01a2034, "Mismatch bench", section "Matched stage") spacing_error_ps is 4.69 and duty_max_pct 51.62, but duty_low misses with 46.74% at seed 11, phase8 (doc/failures on the cold duty cycle). It stays open under the pending key ``mismatch-range``, with the spacing and duty cycle at 1.6 and 2.4 GHz, which the bench does not set.
   * - C15
     - Loop gain scales with the period, so the budget must hold per frequency.
     - minor
     - Budget stated over 1.6 to 2.4 GHz.
     - ``model`` bench bandwidth_min_mhz and bandwidth_max_mhz over 1.6 to 2.4 GHz.
   * - C16
     - The 10 ns lead-in before the ripple window leaves about 10% of the start-up transient at the lowest bandwidth.
     - minor
     - Lead-in of 20 ns.
     - ``loop`` bench (doc/failures on the ripple onset).
   * - C17
     - Nothing enforces the 2 us reset hold; an early release leaves the reference low and the search picks a band too slow.
     - minor
     - The hold is an operating condition of the macro. A close that cannot lock ends after the 512-cycle limit (A6) and, with auto_relock, searches again.
     - ``bias`` bench on the 1 us ramp; ``rtl`` bench cases reference_settle_1.6ghz, _2.0ghz and _2.4ghz (reset released with the reference at 0 V). The 1.6 GHz case ended in search_fail, which nothing retried; the logic now retries a failed search once (L1 below).
   * - C18
     - The stack diodes carry the starving current, so the bias draws more than its 60 uW budget.
     - minor
     - Bias counted at its real current.
     - Row power in the ``loop`` bench.
   * - C19
     - The closing tap sat 13.3 mV above range_hi against about 10.6 mV comparator offset sigma, so a dead pump could read locked on some parts.
     - minor
     - Closing tap moved to 0.64 vdd.
     - ``rtl`` bench case pump_dead; ``loop`` bench closes from the new tap at every corner.
   * - V1
     - A band up to the sense offset long at the search tap still reads short, so the loop locks up to 8.6 mV above the search tap at ss, a few millivolts under the range_hi threshold, and a comparator offset can put the lock point past it.
     - serious
     - Not changed. range_hi then steps the band down before lock (up to 4 steps are allowed), and the loop locks in the next faster band.
     - ``rtl`` bench cases search_tap_inside_offset_band4 (locked at cycle 443) and search_tap_inside_offset_band4_comparator_low (range_hi 10 mV low: one band step, locked at cycle 615), model around the Verilated logic.
   * - V2
     - The flow constrained clk_logic at 500 MHz, but it runs at 600 MHz with a 2.4 GHz reference.
     - serious
     - clk_logic is constrained at 600 MHz (1667 ps), its rate with a 2.4 GHz reference.
     - ``flow`` bench rows setup_slow, hold_slow, setup_fast, hold_fast.
   * - V3
     - One input delay for both minimum and maximum hides hold misses between the macro's retiming flops and the logic's clock tree.
     - minor
     - The SDC gives separate maximum and minimum delays: 300 and 20 ps on the sense bits, 600 and 20 ps on the bus inputs, and 0 ps minimum on the macro controls, so hold is judged on every input path.
     - ``flow`` bench rows hold_slow and hold_fast.
   * - V4
     - range_lo and range_hi may reach the logic without a retiming flop.
     - minor
     - Not changed. Both comparators are clocked on clk_logic and latch their decision for the cycle, so each acts as its own retiming flop.
     - ``divider`` bench range_errors at 1.6, 2.0 and 2.4 GHz at every corner.
   * - V5
     - A short settle count in the loop bench can start the lock count before the loop has settled, and a false lost_lock then restarts the sequence.
     - minor
     - The ``--logic`` run writes SETTLE = 4 and clears auto_relock, so a loss of lock stops in HOLD and stays visible. The run counts as settled only once the error is quiet and the logic's locked is high, and locked needs the logic's locked at the end of the static window, no search_fail and exactly one close.
     - ``make loop-logic`` at tt, ss and ff (doc/loop_cosim.md), schematic; not in CI.
   * - V6
     - A register write on the clk_logic edge where reset is released falls inside the reset synchroniser and is lost, so the search runs instead of the forced band.
     - minor
     - The wrapper writes CTRL on the eighth clk_logic rise, four after the synchroniser releases, and the logic's band pins are read back against the band forced.
     - ``make loop-logic`` (rtl_band read back against the band forced); tests/test_bringup.py forces a band other than the one the search keeps.
   * - V7
     - The plan gives no hold time at the closing tap, which is 0.14 vdd from mid-rail with a forced band.
     - minor
     - Not changed. CLOSE holds the preset for 8 logic cycles (16 ns at 2.0 GHz), and the preset settles to the high tap in 5.1 to 5.8 ns at the crossings (``pump`` bench, doc/crossings.md, schematic).
     - ``loop`` bench prints the opening error at every corner; ``pump`` bench preset_settle_ns.
   * - V8
     - The bridges at the logic's boundary can shift the logic's latency or double a clock edge, and the macro's outputs drive no load.
     - minor
     - Every adc_bridge, the clock's included, has one threshold at vdd/2 (no unknown band) and a 1 ps delay, and d_cosim a 20 ps delay. Each bit the logic reads carries 0.6 fF and the wire load, and each macro input is driven by an inverter pair of our own.
     - ``make loop-logic`` at tt, ss and ff (doc/loop_cosim.md), schematic; not in CI.
   * - V9
     - The driver gates on their own supply do not see the ripple, so any ripple through the band switches is not measured.
     - minor
     - Not changed. In the product the logic and its output drivers sit on the logic's supply, and the ripple row is stated for the macro's supply.
     - ``loop`` bench jitter_pp_ps.
   * - V10
     - One transfer for every source misstates the random jitter: the line's noise is high-passed by the loop and the pump's low-passed, and the pump acts only during its pulses. The input buffer, the dummy stage, the phase buffers, the beta-multiplier and the detector are left out.
     - minor
     - The line's stages 1 to 8 are high-passed by the loop, stage 0 is left unshaped and the pump's noise is low-passed, weighted by its on time (the measured reset pulse). The input buffer, the phase buffers, the detector and the reference are left out, and doc/noise.md lists them. The beta-multiplier is in, through the bias lines.
     - ``noise`` bench at tt, ss and ff (an estimate).
   * - V11
     - The model's reference start shifts the line's control beyond its fitted table (66 mV at a 0.5 us release), and the reference's time constant is typed in.
     - minor
     - Not changed. Beyond the table the model holds the line at the table's top (0.66 vdd), where the pair is nearly fully steered. The time constant is that of the netlist's divider and filter at tt (0.3 us); with slow passives it is 0.40 us, and the retried search still starts 3.5 or more time constants after an early reset.
     - ``rtl`` bench cases reference_settle_1.6ghz, _2.0ghz and _2.4ghz.
   * - V12
     - The loop-gain budget of 0.066 to 0.34 is right at 2.0 GHz only, since the bandwidth for one gain scales with the reference.
     - minor
     - The budget is stated at 2.0 GHz, and the bandwidth over 1.6 to 2.4 GHz is judged directly.
     - ``model`` bench bandwidth_min_mhz and bandwidth_max_mhz.
   * - L1
     - An early reset at 2.0 or 2.4 GHz keeps a band two steps too slow, and without a lock timeout or steps before lock the loop would wait forever.
     - serious
     - Not changed. The logic steps the band before lock (up to 4 steps) and limits the wait for lock to 512 cycles.
     - ``rtl`` bench cases reference_settle_2.0ghz (locked in band 9 at cycle 2763) and reference_settle_2.4ghz (band 6, cycle 2287), model around the Verilated logic.
   * - L2
     - With a reference just inside band 15's slow edge and a range_lo comparator offset, the band 15 check passes but the loop settles with range_lo set, so it relocks for ever without search_fail.
     - minor
     - Not changed. Band 15's slow edge lies far below 1.6 GHz (955 ps at tt against 625 ps), and lost_lock stays set for software to see.
     - ``delayline`` line_max_ps; ``rtl`` bench case reference_too_slow.
   * - L3
     - If auto_relock were off at reset, the first pass after an early reset would end in search_fail before software could set it.
     - serious
     - Not changed. CTRL resets to 0x0A (auto_relock and track_enable on).
     - ``rtl`` bench case reference_settle_1.6ghz writes no register.
   * - L4
     - Whether a soft reset re-arms the retry was not stated.
     - minor
     - A lock, a soft reset and rst_n re-arm it (doc/registers.md).
     - ``rtl`` bench cases; tests/test_bringup.py.
   * - L5
     - During the 768-cycle wait STATUS looks like a search still running, and a routine that polls too briefly calls a reference out of reach wrongly.
     - minor
     - The wait is documented, and the bring-up routine polls up to 1000 times every 8 logic cycles.
     - tests/test_bringup.py, reference at 4.0 and 1.0 GHz: failure after 91 polls.
   * - L6
     - The wait was said to be more than five time constants of the reference, which is false at 2.4 GHz.
     - minor
     - Text corrected: 768 cycles, so the retried search starts 3.5 or more time constants after an early reset.
     - doc/architecture.md, section Logic.
   * - B1
     - With a 0.2 MHz pole (0.8 us) the filtered nbias is still low when rst_n is released 2 us after a 1 us supply ramp at ss and 105 C with slow passives, every band reads long and the retried search fails too.
     - serious
     - Pole at about 2 MHz (40 kohm, 1.75 pF and the mirrors' gates, 80 ns). A first build at 0.2 MHz failed the bias bench at ss (8.4 uA of stage current after the 1 us ramp against 130 uA settled).
     - ``bias`` bench at tt, ss and ff on 1 us and 100 us ramps; doc/failures on the nbias filter.
   * - B2
     - The same lag reverses the retry's reasoning at 1.6 GHz: the retried search still sees too little current and reads every band too slow.
     - serious
     - As B1: the filter settles within 0.5 us, long before the retried search at 1.4 to 2.1 us.
     - ``bias`` bench; ``rtl`` bench cases reference_settle_*.
   * - B3
     - No row sees the filter's lag at start-up.
     - minor
     - Not changed beyond B1. The bias bench's started figure is read after each ramp, when the filter has settled many times over.
     - ``bias`` bench started at every corner.
   * - B4
     - The plan did not say where the filter capacitor returns; returned to vdd it would couple the whole supply ripple into the mirrors.
     - minor
     - The capacitor returns to vss, where the mirrors' sources are.
     - ``loop`` bench jitter_pp_ps at every corner.
   * - B5
     - Leakage through a large resistor shifts the mirrors' gate, which only the line sees.
     - minor
     - 40 kohm: the drop is 18.7 uV at ss and 10 uV at ff and 105 C, 0.02% of the fixed leg's current (hand runs with .op, schematic).
     - doc/failures on the nbias filter.
   * - G1
     - ``.ci/run`` on a clean clone with an empty HOME stopped at pytest: test_predict_band[0.8-7] sat on an exact tie (0.8 x 625 ps is the 500 ps period), and numpy 2.4.6 rounded the fitted line to 499.9999999999999 ps, so band 8 came back where 7 was expected.
     - serious
     - predict_band reads a prediction within 0.5 ps of the period as long, so a tie falls on one side whatever the rounding, and the seed's trials decide such a band. The case stays, with two more cases 0.44 ps and 0.94 ps under the period. .ci/run installs exact versions of its apt and pip packages (.ci/requirements.txt, dependencies pinned too).
     - tests/test_mismatch.py::test_predict_band; ``.ci/run`` on a clean clone with an empty HOME.
   * - G2
     - The static phase error, an untrimmed row, was judged on nominal devices only. The pump's up and down currents differed by 9.3% sigma at tt over 20 seeds, and with a reset overlap of 40 to 55 ps the pump alone gave about 8 ps at the worst seed.
     - serious
     - The pump's copy stack and nmos reference are 1:1 with the output stacks, the sources are stacks of three 20 nm gates of 114 fins and the cascodes of two, the cascode-gate feeds and self-cascode stacks are eight to twelve gates at four times their fins, and the detector's reset path lost two inverters (overlap 34.2 ps at tt, 45.0 at ss, 27.7 at ff, from 54.5 at tt). The mismatch run draws delvtrand on every device of the macro, by seed and flat name, and composes each seed's static error from its line, detector, buffers and pump with vctrl held (doc/mismatch.md). The project row static_error_mismatch holds the worst seed to 8 ps at tt, ss and ff, and the bench prints mean, sigma and the mean's size plus 4 sigma. Over 20 seeds with every device of the macro drawn, the worst seed reads 3.23 ps at tt, 3.91 ps at ss, 2.35 ps at ff and 4.24 ps at ss and 0 C, and the mean's size plus 4 sigma 5.26, 7.10, 4.82 and 7.77 ps (doc/mismatch.md, runs x1 to x4, schematic, commit a6e2291). The first pump read -22.5 ps at tt, and the 1:1 pump with its first cascode-gate feeds 5.73 ps at tt and 8.45 ps at ss and 0 C (doc/failures on the pump's matching and on the pulsed spread). A closed loop with seed 9's shifts at ss locked at -6.12 ps against -5.98 ps composed on that pump.
     - ``mismatch`` bench at tt, ss and ff, rows static_error_mismatch and (ss at 0 C) static_error_mismatch_cold; `make static-check` (one closed loop on a seed's shifts, outside CI).
   * - G3
     - The duty cycle over a fresh draw of 20 seeds missed duty_high at every corner, and the project's own seeds read 46.74% at ss and 0 C: the duty error adds up over the 18 starved inverters before tap 8.
     - serious
     - Every phase and buf0 come out of a set-reset latch (horvek_duty) set by the rising edge of its own tap and reset by the rising edge of the tap half a period later, so no falling tap edge reaches an output. The sense flops, the lock window and the divider stay on plain buffer copies of taps 0, 2, 3, 5 and 8. Over 20 seeds with every device drawn, the duty cycle reads 49.26 to 51.23% at tt, ss, ff and ss at 0 C with a sigma of 0.32 to 0.34 points, so 47% and 53% lie more than 8 sigma from the mean (mismatch bench results, section "Duty stage", runs d1 to d4, schematic, commit 027e7b0). The nominal duty cycle stays within 0.3 points of 50% at 1.6, 2.0 and 2.4 GHz.
     - ``mismatch`` bench at tt, ss, ff and ss at 0 C, rows duty_low, duty_high and duty_low_cold.
   * - G4
     - 26 device lines had gates of 40, 80, 100 or 800 nm, which the kit's GATE design rules do not allow.
     - serious
     - Every gate is 20 nm. The beta-multiplier's core pair and mirror, the bias generator's fixed leg and half tails and the pump's reference sink are stacks of eight 20 nm gates (every mirror of nbias at the diode's depth), the pump's cascodes and self-cascode stacks and the sampler's keeper stacks of two, the start-up pull-ups stacks of one-fin gates, and the MOS decaps single 20 nm devices of five times the fins. Each stack node carries its junction areas and {cwire} (doc/junctions.md). Six slvt gates at the source of the beta-multiplier's 1:4 device bring its temperature and resistor dependence back to the 800 nm pair's (doc/failures on the stacked beta-multiplier).
     - tests/test_junctions.py::test_every_gate_is_20n fails on any other length (tests/cases/junctions_gate_lengths.sp); every bench rerun on the stacks, rows met as before (delayline line_min 276.7, 320.3, 233.2 ps and line_max 998.4, 1042.6, 845.7 ps at tt, ss, ff, line_reaches_1g6_hot_low 642.3 ps, in the stacks' own runs recorded in doc/failures on the stacked beta-multiplier; every row again in the CI run).
   * - G5
     - The line's slow end over the seeds missed 625 ps on 7 of 20 seeds at ff, 105 C and 0.665 V and on 2 at ss with fast passives.
     - serious
     - Measured again with the bias on stacks of 20 nm gates and every device drawn by name, the spread is as wide as before (sigma 6.9% of the slow end at ff, 105 C and 0.665 V), and the bias generator's PMOS summing fold sets about 65% of its variance. Bit 3's capacitor is 10 fF, as far as the band 7 to 8 overlap at ss with fast passives allows (25.3%). Every seed then reaches 625 ps at ss with fast passives (630.4 ps at 105 C, 636.3 ps at 0 C), while at ff, 105 C and 0.665 V seeds 7 and 12 still miss (573.4 ps at the worst), and no case has its limit at 4 sigma (Mismatch bench, Results, runs q1 to q6, schematic, commit 38b5a88; failure note "Delay line: slow end short of 1.6 GHz over the seeds on the stacked bias"). The fold and vbp mirror rebuilt as stacks of six 20 nm gates and the control pair as stacks of four brought every seed over 625 ps at both crossings (worst 667.0 ps, limit 4.39 sigma from the mean at ff, 105 C and 0.665 V; runs q10 to q12, schematic, commit c90be08), but that bias was not kept: its copies no longer ran above their fin ratio, the delay gain at ff rose 40% and the model put the bandwidth at ff at up to 153.8 MHz. The slow end at ff, 105 C and 0.665 V therefore stays short on two seeds.
     - ``mismatch_range`` bench, rows line_reaches_1g6_mismatch_hot_low, line_reaches_2g4_mismatch_hot_low, line_reaches_1g6_mismatch_fast_passives and line_reaches_2g4_mismatch_fast_passives; pending keys ``mismatch-range`` and ``horvek:spec:line_reaches_1g6_mismatch_hot_low``.
   * - G6
     - The range comparators were never judged, no comparator offset was simulated, and the closing tap's 0.04 vdd margin over range_hi rested on a hand estimate. The pump bench measured preset settling against vctrl's own end value, so it could not fail.
     - serious
     - The comparator's input pair is 32 fins and its latch 8 (offset sigma about 5 mV at ss, 9.7 mV before). The divider bench's comp_works counts the comparator errors, read by the project row comparators_decide. The mismatch bench runs both comparators of every seed on the pump's ladder and prints their trip offsets, the closing tap's margin over range_hi's trip and the lock margin under it. The pump bench reads settling against the selected ladder tap itself, and the project row preset_settles holds it under the 6 ns interval (with the first 10k ladder and 8-fin switches put back it reads 6.02 ns at tt and fails). Over 20 seeds range_hi's offset sigma is 4.1 to 4.3 mV, and the closing tap stays at least 21.3 mV above range_hi's trip on every seed, 6.9 sigma or more of that margin's spread (doc/mismatch.md, runs x1 to x4).
     - ``divider`` bench, row comparators_decide at tt, ss, ff and ss at 0 C; ``mismatch`` bench comparator figures; ``pump`` bench, row preset_settles. The lock margin at the worst reference is covered under M6.
   * - G7
     - SETTLE written while locked gates the lock detector, and restarts without a lock are never counted.
     - serious
     - The lock detector copies SETTLE at each release of the preset. Restarts without a lock held for 1024 cycles are counted, and the fourth stops in FAIL with relock_fail (STATUS bit 6), which the bring-up routine returns as its own code.
     - ``rtl`` bench cases settle_raised_while_locked_past_fast_edge_relock and _tracked, early_stuck_settle32 and _settle4096, early_intermittent_short and _long; both groups fail on the logic before the change (failure notes on the SETTLE write and the restarts). The first cases of SETTLE raised while locked (settle_raised_while_locked_relock and _tracked) step to 2.2 GHz, which band 7 of the present fit reaches inside the window, so they are listed misses of the rtl bench and the past_fast_edge cases carry their check.
   * - G8
     - The rtl bench's negative cases pass on never-locked alone, the harmonic cases are refused before the loop closes, reset values are printed but not counted, a bring-up test asserts the slower band of an early release, and the tt fit is of an earlier line.
     - moderate
     - The negative cases run past the retry and require their own path: the unreachable forced band ends in search_fail, and the dead and reversed pumps, whose closing tap leaves tap 8 early so that range_hi does not count (K16 to K18), end in relock_fail after four restarts. A harmonic is reached with the loop closed and caught by s2, or by s3 on 8 samples in RUN (K9 to K11). The reset test counts reset values against the register map's tables, in reset, after the release and after an asynchronous reset. The early-release test checks lock on a band that reaches T with vctrl in the window. The tt fit is made again and stamped with a hash of the circuits, which the rtl bench checks. The logic does not wait out the reference itself, since the 2 us reset hold stands.
     - ``rtl`` bench cases pump_dead, pump_reversed, forced_band_unreachable (each fails on a copy stuck in INIT, tests/test_rtlbench.py) and harmonic_while_locked; project row logic_reset_values; tests/test_bringup.py early-release cases; tests/test_rtlbench.py stamp cases.
   * - G9
     - A range step while locked moves every phase by the opening error, and nothing measures or states it.
     - moderate
     - The model bench locks at 2.0 GHz, drifts the line by 10 ppm a cycle either way until range_hi or range_lo steps the band, and prints each phase's largest move from its locked position and the cycles back to lock (the later of locked and the error within 1% of T). Phase 8 moves by 39 to 66 ps on a range_hi step and by 87 to 176 ps on a range_lo step, and lock comes back after 195 cycles at tt, ss and ff (Loop model, section "Range step while locked", model runs on commit dab7ff3). The datasheet states them beside track_enable. A step that keeps the delay is not built.
     - ``model`` bench figures range_step_excursion_ps and range_step_relock_cycles at tt, ss and ff; tests/test_measure.py and tests/test_model.py on the measurement.
   * - G10
     - The pump's bias is a self-biased cascode loop with no start-up device, and no bench ramped the supply with the pump in it.
     - moderate
     - Two pumps ride the bias bench's 1 us and 100 us supply ramps. The loop stayed dead after a 1 us ramp at ff and at ss and 0 C (0.02 to 0.1% of its current), so a start-up branch pulls vcp down while vbp says the loop is dead and lets go once the nmos reference conducts (doc/failures on the dead pump after a fast cold ramp).
     - ``bias`` bench, row pump_starts at tt, ss, ff and ss at 0 C (up and down currents at 99.5 to 100% of their settled values by the end of each ramp).
   * - G11
     - The lock-time figure counts the sequencer, so a bandwidth five times lower would read the same.
     - minor
     - lock_cycles is the later of the logic's locked and the cycle from which the error stays within 1% of T, judged over at least 256 cycles after it, and the bench prints both parts. The logic's count still sets it at every corner (443 cycles, 491 at 1.6 GHz at ff, the error settled by cycle 291 to 338). A fifth of the pump current moves the settled part from 294 to 342 at tt, and the loop sets the figure once the current is about a fourteenth (Loop model, section "Lock time").
     - ``model`` bench figures lock_cycles, lock_cycles_logic and lock_cycles_settled at 1.6, 2.0 and 2.4 GHz; tests/test_model.py with a weaker pump on the committed tt fit.
   * - G12
     - The tuning plot reads the idle line's first edge, the loop deck drives its control inputs from zero-impedance sources, range_lo and range_hi are constrained on the wrong clock edge, and some notes are stale.
     - minor
     - The tuning bench reads a running line with the delay-line bench's periods and repeats, and its band ends read that bench's within 0.003 ps at tt. The loop bench drives band, preset, level and arm through the logic's driver pair on the logic's own supply in every mode, which moved the tt figures by 0.002 ps and 0.3 uW. The SDC launches range_lo and range_hi on the falling edge, which shows that the SAMPLES read mux takes them to prdata half a cycle late (failure note on the range flags). The input buffer, pump and detector comments and notes were read against the circuits and mended.
     - ``tuning`` and ``loop`` benches at tt; ``flow`` bench, whose setup rows stand as ``horvek:spec:setup_slow`` and ``horvek:spec:setup_fast`` until the logic reads the flags through a flop.
   * - G13
     - At ss with fast passives and cwire doubled the loop bench exits with no figure, because its settling cross-check compares the index of the first quiet cycle.
     - moderate
     - The cross-check requires the recorded error to stay within 3 ps peak to peak from the run's last settle check through the static window, and still stops the bench on a missing record, missing edges or a moving error (failure note on the settling cross-check).
     - ``loop`` bench at ss with fast passives and cwire doubled (locked, 4.54 ps static error); tests/test_loopbench.py.
   * - M1
     - The static error budget did not close at ss: a 52.7 ps overlap and the pump row's 5% nominal mismatch give 2.6 ps before any mismatch, and mean plus 4 sigma under 8 ps then needs dI/I sigma near 1%.
     - serious
     - The overlap is shorter (45.0 ps at ss) and the nominal static error is -0.47 ps at tt, -0.12 ps at ss and 0.53 ps at ff in the composition. The budget is held on the total over the seeds, printed as static_error_4sigma_ps. Over the seeds the mean's size plus 4 sigma reads 5.26 ps at tt, 7.10 ps at ss, 4.82 ps at ff and 7.77 ps at ss and 0 C (doc/mismatch.md, runs x1 to x4), so the total closes, with the least room at ss and 0 C.
     - ``mismatch`` bench at tt, ss, ff and ss at 0 C, static_error_4sigma_ps.
   * - M2
     - A row on the worst of 20 seeds passes designs whose mean plus 4 sigma is far over 8 ps, and ignores the sign of the mean.
     - moderate
     - The bench prints the signed worst, the mean, the sample sigma and the mean's size plus 4 sigma (tests on a set with a negative mean and on both orders). The row stays on the worst seed, as the specification's figure is a largest error, and the 4-sigma figure is printed beside it.
     - tests/test_mismatch.py static figure cases; ``mismatch`` bench.
   * - M3
     - The composition could count the buffers' delay mismatch that the loop cancels, and with vctrl held it leaves out any DC load on vctrl.
     - moderate
     - The composition reads the skew at buf0 and phase8, the detector's own inputs, as the loop bench does. The pump with its preset switches is in the run, so their leakage is in the charge. The comparators' hold switches and the control pair's gate are not. A closed loop with seed 9's shifts at ss locked at -6.115 ps against -5.977 ps composed, and with seed 15's at tt on the first pump at -22.12 ps against -22.47 ps (doc/mismatch.md).
     - `make static-check` (closed loop with a seed's shifts on every device, outside CI) against the composed figure.
   * - M4
     - A shorter reset pulse can leave the pump short of its full current, and a detector bench that reads only pulse widths would not see the dead zone.
     - moderate
     - The pfd bench's case f drives real pumps at 0 and plus and minus 2 ps and reads the net charge over 2 ps of full current: 101 to 106% at every corner and at ss and 0 C and ff at 105 C and 0.665 V.
     - ``pfd`` bench, project rows pfd_charge_gain_up and pfd_charge_gain_dn (90 to 110%) and pfd_reset_overlap (at most 50 ps).
   * - M5
     - With 8-fin inputs the comparator's offset sigma left the closing tap's 26.6 mV at 0.665 V at about 2.5 sigma, so a dead pump could read locked on some parts.
     - serious
     - Input pair 32 fins, latch 8, tail 16. range_hi's offset sigma over the seeds is 4.1 to 4.3 mV (mean -1.9 to -2.8 mV), so the mean's size plus 4 sigma is at most 20 mV against 26.6 mV, and the least margin on any seed is 21.3 mV.
     - ``mismatch`` bench closing_margin figures at tt, ss, ff; doc/failures on the comparator offset.
   * - M6
     - The search can lock a band at 0.58 vdd plus the sense offset over the delay gain, which leaves a few mV to range_hi's trip once the comparator offset is counted, and the model has no comparator offset.
     - moderate
     - The model takes trip offsets for both comparators. With range_hi's trip 4 sigma low and range_lo's 4 sigma high (mismatch runs x1 to x3) over nine references that the search keeps in the 2.0 GHz band, the fastest reference's lock point lies 5.5 to 14.0 mV above range_hi's trip. At the two or three fastest references the logic then steps the band down once and locks in the neighbour at 615 cycles, and every other reference locks in its own band at 443 (Loop model, section "Comparator offsets", model runs on commit dab7ff3). Without offsets the margin at the band's fastest reference is 7.7, 2.2 and 10.4 mV at tt, ss and ff.
     - ``model`` bench, project row lock_time_comparator_offsets at tt, ss and ff.
   * - M7
     - CI was near its CPU budget before the new benches, and 40-gate stacks would have added about 300 devices.
     - serious
     - Stacks of eight, not forty. The loop bench's jitter lead is 6 ns (20 before), the agreement run as long as the model needs to settle, and the doubled-wire lock row runs the loop without its ripple part. The mismatch bench over the whole macro costs 16 to 19 CPU-minutes a corner and runs four times in CI, so the run stays over 200 CPU-minutes; see the README's CPU table.
     - CPU of the CI run, README section "CPU time"; pending key ``ci-cpu``.
   * - M8
     - The stack depth was chosen for current and start-up only, and the beta-multiplier's matching sets every stage's and the pump's current.
     - moderate
     - Depth eight at 128 fins for the diode gives 1024 fin-gates, above the 185 needed. The reference current's sigma over 20 seeds is 1.21% at tt, 1.01% at ss and 1.29% at ff (worst -2.8%), from a script run outside the tree on the beta-multiplier alone. With the bias generator drawn too the stage current's sigma is 6.0% at tt, most of it from the control pair and the fold.
     - ``mismatch`` bench vctrl_min_frac and vctrl_max_frac (the seeds' set points); the line's ends over the seeds stay open under ``mismatch-range``.
   * - M9
     - The power margin was quoted from a stale figure.
     - minor
     - Measured after the change: 1.090 mW at tt with the final pump, 110 uW of margin (loop bench at tt, schematic, commit 324582a).
     - ``loop`` bench power_mw at tt.
   * - D1
     - The plan said that taps 1 to 8 drive one buffer each, so an edge detector on every tap would add a buffer input's load and slow the line's fast end by 5 to 10%.
     - serious
     - No change. Every tap already drove two buffer inputs (the phase buffer and a dummy tap load, or buf0 and buf0s), and the edge detector's input takes the place of one at the same load. The delay-line bench reads line_min, line_max and the overlap within 0.3% of the design before at tt, ss and ff (architecture, section "Changes for the duty cycle and the line's range").
     - ``delayline`` bench at tt, ss and ff, rows line_reaches_2g4, line_reaches_1g6 and band_overlap.
   * - D2
     - The reset pulses run four stages along the line, and tap 4's pulse to both ends, so their wire would delay phase4 and the reset edges by a few picoseconds that the schematic's local wire load does not show.
     - serious
     - Each latch sits beside its set detector. Two reset drivers beside every detector carry the reset four stages back on wires of ten local wire loads each (an estimate of 8 um), tap 4's two drivers for buf0 and phase8 and spares elsewhere, so every pulse drives one set input and two drivers and every reset wire is alike. The spares' wires were later cut to four local wire loads for the power with doubled wire load. A spare's wire reaches its pulse only through the driver's gate-drain charge, and buf0 and phase4 move by at most 0.084 ps against the other phases at tt (failure note "Closed loop: power over 1.2 mW at tt with doubled wire load").
     - ``mismatch`` bench (spacing and duty), ``loop`` bench; the doubled-wire runs double the wire estimate.
   * - D3
     - Growing band 3 alone for the slow end closes the band 7 to band 8 overlap and moves band 8 toward its limit at 2.4 GHz.
     - serious
     - Bit 3's capacitor grew only to 10 fF (band 7 to 8 overlap at ss with fast passives 25.3%). The rest of the slow end's margin has to come from the bias generator's matching. Stacking its fold cut the slow end's sigma over the seeds from 47.2 to 22.0 ps at ff, 105 C and 0.665 V but raised the delay gain at ff by 40%, so it was not kept (failure note "Delay line: slow end short of 1.6 GHz over the seeds on the stacked bias").
     - ``delayline`` bench, row band_overlap; ``mismatch_range`` bench rows at ff, 105 C, 0.665 V and at ss with fast passives; pending key ``mismatch-range``.
   * - D4
     - The duty cycle of a latched phase follows the lock point, by plus or minus e/2T for a line e off T, 0.8% at the 8 ps static-error limit, and the mismatch bench set each seed's line only within 1 ps of 500 ps.
     - moderate
     - The mismatch bench reads each seed's duty cycles at its own lock point, a period plus its composed static error, and the duty rows read those.
     - ``mismatch`` bench duty figures at the set point and at the lock point (mismatch bench results, section "Duty stage").
   * - D5
     - The static-error composition would drive the buffers of taps 0 and 8 alone, which no longer reset their latches.
     - moderate
     - No change. The composition runs the seed's whole line fixture with the macro's detector and pump on buf0 and phase8, so every tap, edge detector, driver and latch is in it.
     - ``mismatch`` bench, rows static_error_mismatch and static_error_mismatch_cold.
   * - D6
     - With the line idle every latch has a metastable operating point, so an armed deck could pair a spurious phase8 edge.
     - moderate
     - Every deck that holds the line starts the latches cleared, and the loop bench checks that the first phase8 edge is tap 8's (failure note "Duty stage: latches start at their metastable point").
     - ``loop`` bench, its check of the first feedback edge.
   * - D7
     - The duty stage adds about 15% to the line benches, and the range rows add runs, on a CI already over its CPU budget.
     - moderate
     - The duty row at ss and 0 C is a specification row and stays. Cuts elsewhere (faults on typical-corner copies of their rows, the slow-end bench, the agreement fit in the searched bands) pay for part of it.
     - CPU of the CI run; pending key ``ci-cpu``.
   * - D8
     - The plan's account of the phases before lock was wrong for a line over 1.6 T, where the reset pulse of phases 5 to 8 starts inside their own set pulse.
     - minor
     - The plan states the behaviour for every line delay, and the datasheet specifies the phases only while locked is set.
     - None beyond the rows, because the receivers use the phases only after lock.
   * - K1
     - A SETTLE of 4096 copied at a band step while locked would leave locked at 1 for about 8 us while the loop closes again, unless a band step clears locked; the plan did not say which acts first on a range flag, the step or the loss rule.
     - serious
     - Every band step clears locked (range_step_seen, not lost_lock) and the loop qualifies again after the new settle count. With track_enable = 1 a range flag steps the band before the loss rule acts.
     - rtl bench case of SETTLE raised while locked with a reference step; registers, section "RUN".
   * - K2
     - The bound of four restarts is 2356 + 4 SETTLE cycles, so a fixed polling limit of 10 000 cycles holds only up to SETTLE = 1911, and a search retry adds 836.
     - serious
     - The bring-up routine reads SETTLE back and polls for 4 (589 + SETTLE) + 836 cycles and a margin. The plan names the length of each step in the bound.
     - bring-up tests; rtl bench case of a stuck window bit.
   * - K3
     - The plan did not say whether band steps before lock are restarts, nor state the limit of four steps between two locks.
     - moderate
     - Band steps before lock are not restarts; a fifth request before lock is a search failure, retried once.
     - rtl bench cases of a dead and a reversed pump run past the retry.
   * - K4
     - With auto_relock = 0 the plan did not say what follows a wait for lock that runs out.
     - moderate
     - No change to the logic. It stops in HOLD with lost_lock set, and the restart count is not used.
     - rtl bench cases with auto_relock = 0.
   * - K5
     - A part whose lock comes and goes (an intermittent sense bit) would clear the count at every brief lock and never reach the limit.
     - moderate
     - The count clears once locked has held for 1024 cycles, not at the first lock.
     - rtl bench case of a stuck window bit.
   * - K6
     - The retry of a failed search is renewed only by a lock, so a stuck window bit followed by a later search failure ends in search_fail, which names the wrong cause; the promise for an early release should be limited to the release times that the cases run.
     - minor
     - No change to the logic. The register map states which failure each path ends in, and the datasheet's promise for an early release names the release times of the model's cases.
     - bring-up test of an early release.
   * - K7
     - The plan left open a SETTLE write in the same cycle as the release, the register's width and reset value, the meaning of 0, the copy flop's reset, and the order of the loop bench wrapper's writes.
     - minor
     - A write in the same cycle is taken at the next release; SETTLE is 16 bits, resets to 32, and 0 judges from the first cycle; the copy resets to 32; the wrapper writes SETTLE before CTRL.
     - Icarus reset test; ``loop_logic`` wrapper.
   * - K8
     - relock_fail was missing from the status table, with its access, its clearing and what the pins show in FAIL.
     - minor
     - relock_fail is STATUS bit 6, read-only, cleared by soft reset or rst_n; it has no pin, and the register map and datasheet say so.
     - Icarus reset test's count of reset values; registers.
   * - P1
     - Fins set at tt and 0.5 vdd to repeat the single-gate copy ratio cannot hold it at the other corners, because the single gates run above their fin ratio by an amount that moves with corner, supply and vctrl (the stacked build was 5 to 12% slower).
     - serious
     - Not built (P3 to P5).
     - ``mismatch_range`` bench, project row line_reaches_1g6_mismatch_hot_low; document "Rows not met".
   * - P2
     - The earlier stacked build also stacked the control pair, and a uniform 5 to 12% current change cannot move the delay gain by 40%, so what raised the gain is not shown.
     - serious
     - Not built (P3 to P5).
     - ``mismatch_range`` bench, project row line_reaches_1g6_mismatch_hot_low; document "Rows not met".
   * - P3
     - The plan's sigma after stacking is wrong: with the fold's 65% divided by six the slow end's sigma is about 32 ps, not 27 ps, and the other 35% alone set a floor of 27.9 ps, so 625 ps sits about 1.75 sigma under the mean; the split also does not add up against the 22.0 ps that the earlier build measured.
     - serious
     - Not built. The findings show that the row cannot reach 4 sigma on this bias generator by stacking the fold (P3, P4) and that the change would add a pole in the loop (P5); the row stays unmet with its best figure.
     - ``mismatch_range`` bench, project row line_reaches_1g6_mismatch_hot_low; document "Rows not met".
   * - P4
     - Stacking the diodes as a second step cannot reach 4 sigma, because the beta-multiplier, the pair and the fold's remainder leave about 19 ps, and deeper diodes stop tracking the stages' own stacks.
     - serious
     - Not built. The findings show that the row cannot reach 4 sigma on this bias generator by stacking the fold (P3, P4) and that the change would add a pole in the loop (P5); the row stays unmet with its best figure.
     - ``mismatch_range`` bench, project row line_reaches_1g6_mismatch_hot_low; document "Rows not met".
   * - P5
     - 36 times the gate area on the fold puts a pole on the path from vctrl to vbn and vbp that the model's static table does not see; at 2.4 GHz with a pole near 300 MHz the loop would ring.
     - serious
     - Not built. The findings show that the row cannot reach 4 sigma on this bias generator by stacking the fold (P3, P4) and that the change would add a pole in the loop (P5); the row stays unmet with its best figure.
     - ``mismatch_range`` bench, project row line_reaches_1g6_mismatch_hot_low; document "Rows not met".
   * - P6
     - The bias bench's start-up check does not see the fold's settling after a supply ramp.
     - moderate
     - Not built (P3 to P5).
     - ``mismatch_range`` bench, project row line_reaches_1g6_mismatch_hot_low; document "Rows not met".
   * - P7
     - A six-gate copy needs more drain voltage than the vbn copy's 0.17 V of headroom at ss and 0.665 V may leave.
     - moderate
     - Not built (P3 to P5).
     - ``mismatch_range`` bench, project row line_reaches_1g6_mismatch_hot_low; document "Rows not met".
   * - P8
     - A stack of six at six times the fins divides the offset by up to six, less in saturation, and the mismatch draw must use each gate's own fins.
     - moderate
     - Not built (P3 to P5).
     - ``mismatch_range`` bench, project row line_reaches_1g6_mismatch_hot_low; document "Rows not met".
   * - P9
     - The 5% rule for resizing the filter capacitor names no band or baseline.
     - moderate
     - Not built (P3 to P5).
     - ``mismatch_range`` bench, project row line_reaches_1g6_mismatch_hot_low; document "Rows not met".
   * - P10
     - The target in sigmas is not stated.
     - minor
     - Not built (P3 to P5).
     - ``mismatch_range`` bench, project row line_reaches_1g6_mismatch_hot_low; document "Rows not met".
   * - P11
     - No order of measurement is given for a change that moves every bench.
     - minor
     - Not built (P3 to P5).
     - ``mismatch_range`` bench, project row line_reaches_1g6_mismatch_hot_low; document "Rows not met".
   * - P12
     - Six times the fins conflicts with fins set for a ratio.
     - minor
     - Not built (P3 to P5).
     - ``mismatch_range`` bench, project row line_reaches_1g6_mismatch_hot_low; document "Rows not met".
   * - K9
     - The second harmonic condition (s3 = 1 with the window pair in lock) assumes the loop settles at exactly 2 T. On transistors the latched phases stop near 1.9 T, so a loop pulled long dithers with tap 8 early by 50 ps or more, where neither s2 nor the new condition fires, and the wait runs out.
     - serious
     - harmonic_seen is set by s2 = 1, or by s3 = 1 on 8 samples in a row in RUN after the settle count, whatever early and late read, because s3 = 1 (a line over 1.33 T) never reads in a good lock.
     - rtl bench cases harmonic_short_of_2t_2.4ghz and harmonic_slow_rail_1.6ghz, which fail on the logic of commit d6c24ee and pass from commit 9532347 on (``signoff sim signoff/horvek.toml rtl``, commit 6e0cd92, 45 cases, 0 failures, 5 listed misses); the ``harmonic`` bench's retimed bits near 2 T stay under pending key ``harmonic-bench``.
   * - K10
     - At 1.6 GHz, and at 2.0 GHz at ff, the line cannot reach 2 T, so a loop pulled long pins at its slow rail with s3 = 1 and tap 8 far early, and the range steps end in search_fail with no harmonic flag.
     - moderate
     - Covered by K9's condition.
     - rtl bench cases harmonic_slow_rail_1.6ghz, harmonic_slow_rail_every_close and harmonic_slow_rail_hold (same run as K9). K9's condition alone did not cover it until a range flag read with s3 = 1 stopped counting toward a band step (failure note "Logic: a loop pinned at its slow rail stepped its band before the harmonic check").
   * - K11
     - When the new condition is checked and what follows it were not stated; checked during the search, a 4 GHz reference at band 8 (about 2 T) would flag a plain search failure as a harmonic.
     - moderate
     - The condition is checked only in RUN after the settle count. It sets harmonic_seen and restarts at once, and the restart counts toward relock_fail.
     - rtl bench cases reference_4ghz_search_at_2t (search_fail with harmonic_seen clear; it fails on a copy that judges the search), harmonic_slow_rail_every_close (relock_fail after four closes) and harmonic_slow_rail_hold (HOLD with auto_relock = 0), same run as K9.
   * - K12
     - The model forms taps 0, 3, 5 and 8 only, so a finding that s2 reads 0 at 2 T could be the model's.
     - moderate
     - The model's s2 is read from its tap 2 edge as the macro's is (model notes). The condition of K9 does not rest on s2.
     - model notes, section "Sense flops and comparators"; tests/test_model.py, the s2 edge 24 and 32 ps over 2 T; rtl bench cases of K9.
   * - K13
     - The restated bound 14 133 + 25 SETTLE holds only if the count of band steps before lock restarts with each run, which the plan did not state, and from which point it counts.
     - moderate
     - The register map states the band-step rule and the starting point of the bound.
     - registers, sections "RUN" and "Bound"; Icarus run of the longest path without lock in tests/test_rtlbench.py, exactly 14 133, 14 933 and 116 533 cycles at SETTLE = 0, 32 and 4096 (logic of commit 08a266b).
   * - K14
     - The bring-up's poll limit counts polls, not cycles; 2100 back-to-back polls of two-cycle reads cover about 4200 cycles, under a third of the bound.
     - moderate
     - The bring-up routine waits a stated number of clk_logic cycles between polls and derives its poll count from the bound in cycles; the older formula is removed.
     - tests/test_bringup.py: the early bit stuck at SETTLE = 32 and 4096 ends in relock_fail after 244 and 1870 polls, within limits of 2100 and 16 388, with every poll's 8-cycle wait in the run's length; known answers of the bound and the poll limit (commit e4c6ebd).
   * - K15
     - The stuck-bit figure leaves out the search retry, and a lock that comes and goes renews the retry and the band-step counts, which the bound does not cover.
     - minor
     - The register map states both.
     - registers, section "Bound"; the stuck-bit figure with one failed search, 3320 cycles at SETTLE = 32, in the Icarus run of K13.
   * - K16
     - A loop pulled long whose slow rail lies under 1.33 T (a forced band one step too slow) reads s3 = 0, late and range_lo, so range_lo still steps the band up, away from lock; near 1.33 T a flickering s3 lets range_lo build up between its samples.
     - moderate
     - range_lo counts toward a step only while s3 = 0 and late = 0, because a legitimate range_lo comes with the line short (early); a sample that does not count clears the count.
     - rtl bench case pulled_long_under_4t3_forced_band. A band one step slower than the search keeps fails the forced band's own check at the search tap, so the nearest case forces band 6 at 2.0 GHz, one step faster, whose slow rail is 1.24 T; pulled long, it pins there with late and range_lo, ends its close by the wait and relocks on band 6. It fails on the logic of commit daa142a, where range_lo stepped to band 7 and the loop locked there at cycle 539 (now at cycle 2707, after the wait and one restart), and passes from commit 19ea0ff on (``signoff sim signoff/horvek.toml rtl``, commit 78f06dc, 53 cases, 0 failures, 6 listed misses, each older logic run by the same harness on a copy). The pump cases now end in relock_fail (failure note "Logic: a dead pump stopped stepping its band once range_hi needed the line's agreement").
   * - K17
     - A 10% reference step while locked near a band's fast edge at 1.6 GHz may need more than one band step, so the new band could close long.
     - moderate
     - An rtl case of a 10% reference step at each end of the window after a drift to it, at 1.6 GHz, with the outcome it shows stated.
     - rtl bench cases step_10pct_at_fast_end_1.6ghz and step_10pct_at_slow_end_1.6ghz (to 1.76 GHz): after a drift to the fast end, two band steps (12 to 10) with no loss of lock and no new search, locked again 377 reference cycles after the step; after a drift to the slow end, no band step and lock held (model notes, section "rtl bench cases"; same run as K16). Neither closes long, on this logic and on that of commit daa142a.
   * - K18
     - The rule also blocked range_hi with s3 = 1, which is a legitimate request after a large reference step (the line long at its fast rail), and turned it into a full relock.
     - minor
     - The s3 rule applies to range_lo only; range_hi counts while early = 0.
     - rtl bench case step_1.6_to_2.2ghz_range_hi_with_s3, a listed miss: band 12's fast rail is 1.21 T at 2.2 GHz, so range_hi steps the band with s3 at 0, on the older logic too. step_1.6ghz_to_rail_between_s3_and_early steps to 2.52 GHz, where range_hi with s3 = 1 steps band 12 to 11; it fails on the logic of commit daa142a (a restart) and passes from commit 19ea0ff on (same run as K16; failure note "rtl cases: range_hi never reads with s3 after a step inside 1.6 to 2.4 GHz").
   * - K19
     - Range steps before lock act after the settle count, and the closing tap reads range_hi by design, so a SETTLE under the time vctrl takes to leave the closing tap steps the band down at every close.
     - moderate
     - Range flags are judged no sooner than 16 cycles after the release, whatever SETTLE is; the register map says so.
     - rtl bench cases settle0_lock_1.6ghz, settle0_lock_2.0ghz and settle0_lock_2.4ghz. At 2.4 GHz range_hi reads on the first 2 samples after the release, and the case fails on the logic of commits daa142a and 19ea0ff (a step to band 5 at the close) and passes from commit 7968800 on (same run as K16); registers, section "RUN".
   * - K20
     - How many samples of s2 make a harmonic, and whether the pump runs in HOLD with the check off, were not stated.
     - minor
     - The register map states both.
     - registers, sections "STATUS" and "RUN": s2 on a single sample; in HOLD the pump runs, nothing is judged and the harmonic check does not act.
   * - K21
     - SAMPLES showed the range flags one cycle older than the other six bits, so one read could mix two cycles, and bits 5 and 6 were no longer 'as last retimed'.
     - minor
     - SAMPLES reads all eight bits from one register taken on the rising edge of clk_logic, reset to 0; the register map says lock is judged by STATUS.locked, not by SAMPLES.
     - Icarus reset test, which now reads SAMPLES in reset with every sense input high: reset_mismatches 1 (0x9F) on the logic of commits daa142a to 7968800, 0 from commit 072625c on (same run as K16); flow bench setup rows met with 36.0 ps at the slow corner and 248.8 ps at the fast one, hold 42.3 ps and 22.1 ps (``signoff sim signoff/horvek.toml flow``, commit 810e3f1); registers, section "SAMPLES".
   * - T1
     - The port table timed the phases from the ref pin; the loop aligns them with buf0, which trails ref.
     - minor
     - The table times them from buf0; ref-to-buf0 delay is not specified.
     - Loop bench (phase8 against buf0 plus T).
