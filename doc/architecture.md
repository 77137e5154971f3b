# Horvek architecture

Horvek is an eight-phase delay-locked loop on ASAP7 at 0.7 V. It takes the 2.0 GHz fabric clock (1.6 to 2.4 GHz) and gives the link receivers eight buffered phases, 62.5 ps apart at 2.0 GHz, for mesochronous sampling. A 500 MHz logic block calibrates it, watches lock, tracks temperature, and holds the registers. This plan was changed after its design reviews, whose findings the design review table keeps, and the last section lists what changed since the first loop.

```
 ref ─► inbuf ─► stage0 ─tap0─► stage1 ─tap1─► … ─► stage8 ─tap8─► stage9 ─tap9─► (buffer input)
                 (dummy)   │                            │
           edge detector k (tap k, inverted tap k+1) ─► latch k, set by tap k, reset by tap k+4
                         latch 0 ─► buf0 ─► PFD ref (armed)    latch 8 ─► phase8, PFD fb
                         latches 1..7 ─► phase1..7
                         buf0s (tap 0) ─► sense clock    sense2, 3, 5, 8 (taps 2, 3, 5, 8) ─► sense flops
   BMR ─ nbias ─► bias gen ◄─ vctrl ─► vbn, vbp ─► every stage
       └─ nbias ─► pump (cascoded) ─► vctrl ─ filter C
                   preset ladder 0.4 / 0.5 / 0.58 / 0.64 vdd ─► preset switch
                   comparator ladder 0.4 / 0.6 vdd ─► range comparators
   sense flops on buf0s: sense2, 3, 5, 8 and the lock window pair on sense8; div4 on the falling edge
   retiming flops on clk_logic ─► s2 s3 s5 s8 early late range_lo range_hi ─► logic
   logic (clk_logic): sequencer, search, lock and range tracking, registers
        ─► band[3:0], preset, level[1:0], arm
```

## The loop

The reference enters through an input buffer and a dummy stage, so stage 1 sees the same edge as every other stage. Each output comes out of a set-reset latch (horvek_duty) through an inverter-chain buffer into 20 fF. Latch k is set by the rising edge of tap k and reset by the rising edge of the tap half a period later, so both edges of every phase come from rising tap edges and the rise and fall mismatch of the starved inverters never reaches the duty cycle. The PFD compares latched tap 8 (phase8) with latched tap 0 (buf0), so the loop makes the line one period long between two identical latch and buffer paths. Phases 1 to 8 are latched taps 1 to 8, and a dummy stage 9 loads tap 8 like every other tap. Copies of taps 0, 2, 3, 5 and 8 at their own duty cycle (buf0s, sense2, sense3, sense5 and sense8) clock and feed the sense flops. Every tap from 0 to 8 drives one edge detector and one buffer input, real or dummy, and every output carries a 20 fF receiver and one detector input, real or dummy, so no tap or phase is loaded differently.

Each stage is two identical current-starved inverters, NMOS and PMOS starved, with switched MOS loads on both outputs. Each starving device is a stack of two equal lvt devices in series, which runs nearer strong inversion than a single device at the stage current, so its threshold mismatch moves the current less. A third device in the stack left it in triode at ss. The stage's input switches are 18-fin slvt, so they take little of the stacks' headroom. Four band bits switch binary-weighted capacitors, so band 0 is fastest and band 15 slowest. Every bit's load is an explicit capacitor behind its own switch, including bit 0, whose capacitor is about as large as its switch's node and wire together. The bits are sized so the steps are even at the normal wire load, except that bit 3 carries 2.35 fF more for the slow end, so the step from band 7 to band 8 is the largest.

The bias generator sums two currents in a wide PMOS diode and copies the sum into the two stack diodes that are vbn and vbp. The fixed leg is a mirror of the beta-multiplier. nbias reaches the fixed leg and the tails through an RC low-pass with its pole near 2 MHz (40 kohm, and 1.9 pF to vss at the mirrors' sources besides their own gates), because nbias only sets currents and the beta-multiplier's thermal noise is common to every stage. The filter is outside the loop's path, so the loop gain does not change, and its time constant of about 80 ns settles within 0.5 us of the supply. A 0.2 MHz pole took the same noise out but held the stages under 10% of their current for 0.1 us after a 1 us supply ramp at ss. Gate leakage through the resistor moves the mirrors' gate by under 20 uV. The control leg is a differential pair of slvt devices with a resistor between their sources and a half tail, mirrored from the beta-multiplier, under each source. The tail is about twice the fixed leg. One gate is vctrl and the other a reference at 0.5 vdd, taken from a divider inside the bias generator and filtered at about 0.5 MHz. The vctrl side's drain feeds the sum, and the other side's drain goes to vdd. Higher vctrl means more current and less delay. The vctrl device has an eighth of the reference device's fins, so the pair balances above 0.5 vdd, and its gain leans toward the fast edge of the window, where the delay falls as the inverse square of the current and the stacks lose headroom. This keeps the delay gain within about 30% across the window.

The sum is folded because the stack diodes need about 0.5 V of gate drive at ss. With the pair's drain on vbp itself, the pair would sit in triode at the closing tap, where every lock starts.

A matching fix of the summing fold, the vbp mirror and the control pair as stacks of six and four 20 nm gates at six and four times the fins was built and measured, and not kept. It cut the slow end's sigma over the seeds at ff, 105 C and 0.665 V from 47.2 to 22.0 ps, but the stacked copies no longer ran above their fin ratio, so the line became 5 to 12% slower at its slow end and its delay gain at ff rose from 1.41 to 1.97 ps/mV. The model then put the loop bandwidth at ff at up to 153.8 MHz over 1.6 to 2.4 GHz, and the slow bands could no longer be characterised at 2.0 GHz (failure note "Delay line: slow end short of 1.6 GHz over the seeds on the stacked bias").

This split is the technique that sets Horvek apart. The control voltage trims a share of the current that is set by a ratio of fins and by the pair's linear range, which is the tail current times the degeneration resistor. The beta-multiplier sets its own current through a resistor of the same kind, so the resistor spread cancels in that product in weak inversion, and the threshold voltage cancels between the two gates. The range still grows with absolute temperature, so the delay gain is lower at ss (105 C) than at ff (0 C), about 2 to 1 over the corners and crossings in the delay-line bench (schematic, doc/crossings.md). The loop bandwidth goes as that gain times the pump current over the filter capacitor. The line never stops, because the fixed leg keeps current flowing at any vctrl. vbn is decoupled to vss and vbp to vdd, so supply ripple leaves each starving device's gate-source voltage alone, and the filtered reference keeps ripple from steering the pair. What ripple still reaches the line, through its swing and the stacks' drain voltage, the loop takes out in proportion to its bandwidth.

The charge pump is cascoded on both sides and biased from the beta-multiplier. It drives a grounded filter capacitor, which stands for a metal finger capacitor since the kit has none. The control window is 0.4 vdd to 0.6 vdd, narrow enough that each pump stack keeps about 266 mV at 0.665 V. A switched resistor ladder gives 0.4 and 0.5 vdd, a search tap at 0.58 vdd (level 3) and a closing tap at 0.64 vdd (level 2). The closing tap sits 0.04 vdd above the range_hi threshold, beyond the comparator's offset, so the loop must pull vctrl down through 0.6 vdd before it can read locked, and a dead pump leaves range_hi set. The preset switch ties vctrl to the tap that level[1:0] selects while the pump is off, and two clocked comparators compare vctrl with 0.4 and 0.6 vdd from a second, always-on ladder.

The PFD is armed by the logic and then ignores buf0 until the first phase8 edge has arrived. Without this, a loop closed with the line shorter than T pairs each reference edge with its own delayed copy and pumps to the rail.

The sense flops sample sense2, sense3, sense5 and sense8, the copies of taps 2, 3, 5 and 8, on the rising edge of buf0s. s2 = 1 (D between 2 T and 4 T) marks a harmonic lock that the other bits can miss. Because tap k trails tap 0 by kD/8, the bits decode as follows for a line delay D under 2.67 T: s3 = 1 means long or harmonic (D over 1.33 T), s3 s5 = 0 0 means short (D under 0.8 T), and s3 s5 = 0 1 means in range, where s8 = 1 is short (D under T) and s8 = 0 is long. The lock window pair samples tap 8 against tap 0 shifted by plus and minus w (three matched inverter pairs). The sense flop still reads a rising edge that arrives up to s after its clock (4.2 to 7.2 ps over corners in the sense bench, schematic), which takes s off the early side of the window and adds it to the late side, so w is sized for w - s and w + s of at least 20 ps at every corner (w of 29.5 to 57.2 ps over corners in the sense bench, schematic). The TSPC divide-by-4 runs on the falling edge of buf0s, so the TSPC retiming flops on clk_logic take every bit about half a period after it changes.

## Blocks and budgets

One block a file under circuits/, with benches/, rtl/, model/, sw/, horvek/ (Python), flow/, signoff/, tests/ and doc/ beside it. Leaf blocks are the signoff cells. horvek_line and horvek_dll are the levels above, and the decks include them.

The macro horvek_dll has the ports ref, phase1 to phase8, clk_logic, band0 to band3, preset, level0, level1, arm, s2, s3, s5, s8, early, late, range_lo, range_hi, vdd and vss. Its digital inputs are static between logic cycles and come from the logic's flops. Its power row counts every block in it.

| Block | File | Ports | Design targets at tt, 2.0 GHz |
|---|---|---|---|
| Input buffer | horvek_inbuf | ref, ref_line, vdd, vss | two inverters into stage 0 |
| Beta-multiplier | horvek_bmr | nbias, vdd, vss | about 42 uA, core and mirror as stacks of eight 20 nm gates, start-up leg, starts on 1 us and 100 us supply ramps at every corner and crossing |
| Bias generator | horvek_bias | vctrl, nbias, vbn, vbp, vdd, vss | fixed leg from the beta-multiplier, nbias filtered at about 2 MHz inside the block; control leg a degenerated slvt pair (1 to 8 fins) on two half tails from the beta-multiplier, together about twice the fixed leg, against a 0.5 vdd reference filtered at 0.5 MHz; the sum folded through a PMOS diode into the two stack diodes; vbp decap to vdd, vbn to vss |
| Delay stage | horvek_stage | in, out, band0..band3, vbn, vbp, vdd, vss | in its band, 500 ps over eight stages inside the window; starving devices as two-device stacks, 18-fin slvt switches; line range measured on a running line |
| Duty stage | horvek_duty | tap, next_n, reset, reset_a, reset_b, q, vdd, vss | edge detector (NAND2 of tap k and inverted tap k+1) whose tap input loads the tap as a buffer input does, reset-dominant latch beside it, two reset drivers for the latch four taps back; nominal duty cycle within 0.3 points of 50% at every corner from 1.6 to 2.4 GHz; nine instances |
| Phase buffer | horvek_phasebuf | in, out, mid, vdd, vss | two inverters into 20 fF plus one detector input, 24 ps from a latch output at tt; mid, the first inverter's output, is the inverted tap for an edge detector on the sense copies; eleven instances (buf0, phase1 to phase8 on latches, buf0s and sense8 on taps), and sense2, 3 and 5 come from a smaller copy in the line's netlist (horvek_line_sense) with the same input pair |
| PFD | horvek_pfd | ref, fb, arm, up, dn, vdd, vss | three-state, NAND reset, arming flop; reset pulse the shortest that leaves no dead zone at every corner and crossing (both pump switches fully on, net up time within 10% of a 2 ps error) |
| Charge pump | horvek_pump | up, dn, nbias, preset, level0, level1, vctrl, vdd, vss | 50 uA, up and down within 5% over 0.4 to 0.6 vdd on nominal devices; reference stacks 1:1 with the output stacks or larger, so that overlap x dI/I over the seeds stays inside the static error budget; starts on the bias bench's supply ramps; 340 fF filter, ladder and preset switch |
| Comparator | horvek_comp | inp, inn, clk, out, vdd, vss | clocked, resolves 5 mV, two instances on vctrl |
| Lock window | horvek_window | in, out, vdd, vss | matched inverter-pair delay w, w - s at least 20 ps at every corner; two instances |
| Divider | horvek_div4 | clk, clk_logic, vdd, vss | TSPC, divides by 4 from 1.6 to 2.4 GHz |
| Sampler | horvek_sampler | d, clk, clk_logic, q, vdd, vss | TSPC sense flop and retiming flop, one bit; six instances (sense2, 3, 5 and 8 and the window pair) |

| Budget | Figure | Specification |
|---|---|---|
| Loop gain per cycle | g = Icp Kdl / C, within 0.066 to 0.34 at every lock point, band and corner and both window edges at 2.0 GHz; over 1.6 to 2.4 GHz the model bench judges the bandwidth itself, because one g gives a bandwidth in proportion to the reference | bandwidth 20 to 150 MHz (g 0.061 to 0.375 at 2.0 GHz) |
| Delay gain at lock | Kdl about 1.3 ps/mV at 2.0 GHz at tt (0.84 at ss, 1.44 at ff in the delay-line bench of the CI run of commit 4445157, schematic), within plus or minus 30% over the window; with the 340 fF filter the bandwidth stays within 20 to 150 MHz | |
| Bands | 16; each spans at least 1.2 to 1 over the window; adjacent overlap at least 20% at every corner and crossing and with doubled wire load; every bit an explicit capacitor behind its own switch, bit 0's about equal to its switch node and wire; at least 3.8 to 1 in all at tt | overlap at least 10% |
| Line range | on a running line, the shortest delay at least 5% under 416.7 ps and the longest at least 5% over 625 ps at tt, ss, ff, the crossings and with doubled wire load; band 8 stays under 2.67 T at 2.4 GHz | 417 to 625 ps |
| Static phase error | on nominal devices: pump mismatch 2 ps, detector path mismatch 2 ps, feedthrough and leakage 1 ps; over the seeds: the worst of 20 seeds under 4 ps and mean plus 4 sigma under 8 ps at tt, ss and ff | 8 ps |
| Matching | stacks and switches both counted; the stage width and current scaled together until the mismatch bench meets the rows (spacing sigma 1.40 ps at tt, CI run of commit 4445157, schematic) | spacing within 5 ps |
| Duty cycle | set by the duty stage from rising tap edges; nominal within 0.3 points of 50% at tt, ss, ff and ss at 0 C and at 1.6 and 2.4 GHz; over 20 seeds at each seed's lock point, 47% and 53% at least 4 sigma from the mean (8.3 sigma or more, mismatch bench on the schematic of commit 027e7b0) | 50 plus or minus 3% |
| Ripple jitter | open loop 0.71 to 0.77 ps/mV of the line at tt, ss, ff (delay-line bench, CI run of commit 4445157, schematic), closed loop under 10 ps at every corner and with doubled wire load | 12 ps |
| Power | the line, its duty stage, buffers and bias about 1.01 mW at tt (line fixture of the mismatch bench, schematic), the rest of the macro about 0.11 mW: 1.121 mW in the loop bench at tt, and 1.178 mW with every local wire load doubled (schematic of commit 54555bf) | 1.2 mW |

Loop bandwidth is f_bw = -ln(1 - g) Fref / 2 pi, about 52 MHz for g = 0.15. Because Kdl scales with T, the bandwidth is nearly the same at 1.6 and 2.4 GHz.

## Logic

rtl/ holds horvek_ctrl (top), horvek_search, horvek_lockdet and horvek_regs, all on clk_logic with an asynchronous reset released synchronously. The analog macro takes band[3:0], preset, level[1:0] and arm, and returns s2, s3, s5, s8, early, late, range_lo and range_hi.

After reset the sequencer holds vctrl at mid-rail (level 0.5 vdd) for 8 logic cycles with the pump off. The search then runs a four-step SAR with vctrl preset at the search tap (level 3, 0.58 vdd). At each trial it waits 4 logic cycles and takes a majority of 8 samples, and keeps the slowest band that still reads short. T then lies inside that band, between its fastest delay and the next band's fastest delay, for any positive overlap. If the result is band 0 and band 0 reads long, the reference is too fast. If it is band 15, vctrl is preset to the slow edge (0.4 vdd) and band 15 must read long, else the reference is too slow. With auto_relock, the first such failure, or a range step past band 0 or 15 before lock, is not final: the logic holds vctrl at mid-rail with the pump off for 768 logic cycles (1.3 us at 2.4 GHz, 1.9 us at 1.6 GHz) and runs the whole sequence once more, because a search started while the control pair's filtered reference still settles reads every band too fast. A reset released 10 ns after the supply then starts the retried search 1.4 to 2.1 us after the supply, 3.5 or more time constants of that reference (0.3 to 0.4 us). During the wait STATUS reads neither search_done nor search_fail. A failure of the retried sequence, or any failure without auto_relock, sets search_fail and stops. A lock, a soft reset and rst_n clear the retry, so a later failure gets its own.

The loop closes from the fast edge (the 0.64 vdd closing tap), where the line is short: arm is set, then preset is released with the pump on. After the settle count (SETTLE as copied at that release, 32 logic cycles at reset), locked is set once the window pair reads in-lock, s2 s3 s5 read 0 0 1 and neither range flag is set, for 8 samples in a row. Any of these failing for 4 logic cycles in a row clears locked and sets lost_lock.

While locked, range_lo (vctrl at the slow edge, the line too fast) steps the band up by one, and range_hi steps it down by one. Each step closes the loop again from the fast edge. A step past band 0 or 15 is a loss of lock. With auto_relock, a loss of lock starts the whole sequence again, and the fourth restart without a lock held for 1024 logic cycles stops in FAIL with relock_fail. A forced band skips the search but keeps every check.

| Offset | Register | Fields |
|---|---|---|
| 0x00 | CTRL | 0 soft_reset (self-clearing), 1 auto_relock, 2 force_band, 3 track_enable, 7:4 forced band |
| 0x04 | STATUS | 0 locked, 1 search_done, 2 search_fail, 3 lost_lock (write 1 to clear), 4 harmonic_seen, 5 range_step_seen, 6 relock_fail |
| 0x08 | BAND | 3:0 band in use |
| 0x0C | SETTLE | settle count in logic cycles, copied at each release of the preset |
| 0x10 | SAMPLES | 7:0 s2, range_hi, range_lo, late, early, s8, s5, s3 as last retimed |
| 0x14 | ID | fixed identifier |

The register port is a 32-bit APB subset synchronous to clk_logic.

## Model and software

model/ is a C++ phase-domain loop stepped once a reference cycle. Per cycle it takes the line delay from the fitted table D(band, vctrl), forms the edge times of taps 0, 2, 3, 5 and 8 and of the window pair, pairs the PFD's edges as the armed detector does, adds the pump charge (I_up and I_dn as fitted against vctrl, over the error plus the reset pulse), and updates vctrl by that charge over C. The sampled bits come from those edge times, and the Verilated logic steps every fourth cycle with the retiming latency. A temperature ramp moves the delay table between the corner's own 0 C and hot fits. An optional start of the control pair's 0.5 vdd reference below its settled value, settling with its own time constant, shifts the vctrl that the line sees, for the case of a reset released before the reference has settled. The harness links the model, the logic and the C bring-up routine (sw/), which resets the loop, forces and releases a band, polls lock and returns the band or the failure. horvek/ is the Python package: block characterisation that fits the model, the measurements of spacing, duty cycle and lock time, the noise budget and the plots.

## Verification

signoff/horvek.toml is one configuration of kind models that includes the locked limits. CPU budgets are for one thread.

| Bench | Kind | Figures | CPU a corner |
|---|---|---|---|
| delayline | deck, running line | line_min_ps, line_max_ps, overlap_min_pct over 0.4 to 0.6 vdd | 5 min |
| line_slow_end | deck, running line, the delayline bench's runs for band 0's fast end and every slow end | line_max_ps, for the row at ff, 105 C and 0.665 V | 1 min |
| mismatch | command, 20 seeds, delvtrand sigma 15 mV/sqrt(nfin) on every device of the macro, 4 workers | spacing_error_ps, duty_min_pct, duty_max_pct with their mean and sigma; line set to 500 ps by two vctrl runs and a check; static_error_ps worst, mean and sigma, composed from the seed's buffers, detector and pump; comparator offsets against the closing and lock margins | 20 min |
| mismatch_range | command, the mismatch bench's range mode, 20 seeds, 4 workers; run only for its rows at ff, 105 C, 0.665 V and at ss with fast passives at 0 C and 105 C | line_max_worst_ps and line_min_worst_ps with their means and sigmas | 2 to 3 min a case, three cases |
| bias | deck | started, and the pump's output current, on 1 us and 100 us supply ramps | 1 min |
| divider | deck | works: divider, sense and retiming at 1.6, 2.0, 2.4 GHz; comp_works with the comparator errors | 1 min |
| loop | command: picks the band as the search would, then the whole transistor deck with the logic's flops as sources, through the logic's output drivers; with `--logic`, outside CI, the RTL in the loop (ngspice d_cosim, Icarus), forced to that band | locked, static_error_ps, power_mw, jitter_pp_ps | 15 min (2.4 to 3.0 times that with `--logic`) |
| model | command, every block in cell | lock_cycles, lock_cycles_1600, lock_cycles_2400, bandwidth_mhz, bandwidth_min_mhz, bandwidth_max_mhz | 6 min |
| agreement | command, the model fitted in the bands that the search tries at 2.0 GHz, then a transistor run | step_error_pct | 12 min |
| noise | command | rj_rms_ps (an estimate) | 4 min |
| rtl | command, no corners | cases, failures, unknown_outputs | 2 min |
| flow | command, no corners | drc_violations, unrouted_nets, setup and hold slack at slow and fast | 8 min |

With `--logic` the loop bench runs the RTL itself. A small wrapper around horvek_ctrl releases reset, writes CTRL with force_band and the band that the transistor trials picked, and writes a short settle count, over the register port. The logic then holds mid-rail, checks the forced band at both window edges, presets the closing tap, arms the detector and releases the preset, clocked by the macro's own clk_logic and reading the macro's retimed bits. Its outputs reach the macro through bridges with their delays set explicitly and a driver inverter pair on a supply of its own, so the power row still counts only the macro. The run with the flops as sources drives the macro through the same pair on the same supply. With the logic, locked then needs the logic's locked pin as well as a settled error. That sequence adds about 88 ns of the whole macro before the release, which costs about 2.5 times the CPU of the run with the flops as sources, so the CI bench runs the latter and the `--logic` run is a make target whose results are recorded. The loop deck starts at the chosen band from the fast edge, armed, as the logic closes it, and prints the opening phase error. It settles, measures static error and power over 16 cycles, then adds 10 mV pk-pk 50 MHz ripple and, after a 4 ns lead-in, measures the last phase's time-interval error over one ripple period. The phase error is phase8 against buf0 plus T, at half swing. The agreement run steps the loop inside, not at the reference: it starts the transistors from the model's lock voltage offset by 25 ps of delay, and compares the error's decay cycle by cycle with the model started the same way. CI runs signoff on 8 cores within 30 minutes.

The harmonic bench closes band 15 at 2.4 GHz from the closing tap, where the armed detector lengthens the line past 2 T, and reads what the logic would read. It runs a fixed 80 reference cycles after the release, because buf0 and phase8 stop there, and prints the eight retimed bits at every logic cycle beside the line's delay behind them, the in-lock decode and whether the lock detector would reject them. At tt the line reaches 2.10 and 2.36 T behind two samples, which read s2 = 1 and s3 = 1, then loses its edges, and ends at band 15's fast rail (1.21 T) with late and range_hi set. No sample reads in lock (failure note "Harmonic bench: the detector's inputs stop on a line near twice the period").

Outside CI, make targets run each block's shortest bench at ss and 0 C, at ff and 105 C at 0.665 V, and with the passives against the transistors (res_scale and cap_scale swapped), and rerun every bench with cwire doubled to report how each margin moves.

The flow bench runs the kit's stock OpenROAD flow scripts on horvek_ctrl for asap7 by one short script: clk_logic at 600 MHz, its rate with a 2.4 GHz reference, the retimed inputs and the register port constrained as flops on clk_logic launch them, and the range flags on its falling edge, where the comparators' latches change, the outputs as the macro and the bus take them, slow and fast corners with a 5% derate. It prints routing violations, unrouted nets and the worst setup and hold slack at each corner of the routed block. The noise bench finds its own lock point, takes the device noise of a stage, the bias and the pump from .noise at the bias points of the locked cycle, the stages' impulse sensitivity from small charge kicks in one transient, and shapes both by the closed loop's transfer at the model's bandwidth. It prints rj_rms_ps from 1 MHz to 1 GHz, always named an estimate.

The line_slow_end bench reads the line's slow end (band 15 at 0.4 vdd) for the project row at ff, 105 C and 0.665 V, which reads nothing else. The delay-line bench clocks each run at a period estimated from the bands below it, and the slow end's delay moves with that period by up to a few percent, so the slow-end bench runs the same chain: band 0's fast end, whose delay sets the first slow period, then the slow end of every band, each run line for line as in the delay-line bench. It reads exactly the delay-line bench's line_max_ps with 17 of its 38 runs, 642.289 ps at that crossing in 48.2 against 98.4 CPU s, and 998.427 ps at tt in 58.8 against 120.0 s (`signoff sim -j 1 signoff/horvek.toml BENCH` at the corner, schematic, commits 9e54a1c and 21c4f92 for the delay-line bench and the deck of commit 143711b for the slow end). The two benches must read the same figure to 0.001 ps.

Four faults come with the parts they test: a pump mirror slip that moves the model's bandwidth, a band-switch or detector slip caught by the delay-line or loop rows, a search decision slip caught by the rtl bench, and a flow constraint slip caught by the slack rows. A fault reruns its row at every corner of the row, so the pump and band-switch faults are aimed at project rows that copy the bandwidth and band overlap rows at tt alone (loop_bandwidth_tt, band_overlap_tt).

## Changes since the first loop

- The lock window is wider (above): the first window of 10 to 30 ps left under 20 ps on the early side once the sense flop's offset was measured.
- The loop closes from a 0.62 vdd tap instead of 0.6 vdd. At 0.6 vdd a dead pump held vctrl on the range_hi threshold, where the comparator's offset alone decided whether the loop read locked.
- SAMPLES carries s2 in bit 7, so software can see a harmonic read.
- Every device carries its source and drain junction areas. To keep the line range with the added capacitance, the starving devices and bias diodes have 6 fins (4 before), the stage current is 1.5 times the first one, the control leg is 12 fins over 3.6k, and the stage's input switches are slvt so the starving devices stay saturated at ss.
- Buffered phases that drive no detector carry a dummy copy of the detector's input stage, so every buffered output sees the same load.

## Changes for the corners

- The closing tap is at 0.64 vdd. At 0.62 vdd it sat 13 mV above the range_hi threshold at 0.665 V, against a comparator offset sigma of about 10 mV (an estimate by hand from 4-fin inputs, not a run), so a dead pump could still read locked on some parts.
- The filter capacitor is 340 fF. The delay gain at lock is about 1.7 times higher at ff than at ss, and with 200 fF the model put the loop bandwidth at ff at 189 MHz (model bench at ff, model).

- The control leg is a degenerated differential pair on half tails from the beta-multiplier, against a filtered 0.5 vdd reference, and the two legs sum in a folded PMOS diode. The single degenerated leg it replaces lost its headroom to the threshold at ss, and its share of the current moved with the resistor spread against the transistors, so at ss with fast passives each band spanned only a few percent and adjacent bands missed each other.
- The band 0 load is an explicit capacitor. Before, it was the switch's own node and its wire, so doubling the wire load broke the binary weighting at the least significant step.
- The starving devices are two-device stacks (36-fin nmos, 48-fin pmos) and the stage's switches have 18 fins, sized with the mismatch bench for the spacing and duty rows.
- The delay-line bench measures a running line, as the loop sees it: the reference runs at a period near the delay being measured and the second edge is read, counted from the start. The first edge of an idle line read about 10% longer at ff in band 15, because every band load had settled at its rail, so the row for 1.6 GHz passed while the loop could not reach it.
- buf0s carries a trim load, so the sense clock lands with buf0 and the lock window is centred on the detector's lock point. Before, buf0s drove only clock pins and led buf0 by 8 to 19 ps.
- The reference of the control pair settles with a time constant of about 0.3 us, so rst_n must be held for at least 2 us after the supply is up, before the search starts.
- nbias enters the bias generator through an RC low-pass. Without it the noise bench's estimate of random jitter read 1.34 to 1.69 ps over the corners, and with it 1.19 to 1.48 ps (schematic, an estimate, doc/failures on the nbias filter).
- With auto_relock, a failed search is retried once after 768 logic cycles. The model, with the control pair's reference starting at 0 V, showed that a reset released early at 1.6 GHz ended in search_fail, which nothing retried: the search ran while the reference was still about 0.2 V low and read band 15 short.
- Outside CI, the `crossings` make target runs each block's shortest bench at ss and 0 C, at ff and 105 C at 0.665 V, and with the passives against the transistors, and the `wire2` make target reruns every bench with a row at cwire 0.3 fF. Their tables, failures included, are recorded in doc/crossings.md and doc/wire_load.md. A crossing or doubled-wire case that fails once is kept as a row of the project's own configuration.

## Changes for mismatch and the kit's gate

- Every device has the kit's 20 nm gate. The kit's design rules allow no other length, and the model cards are fitted at 21 nm. Where a longer gate was meant, a series stack of 20 nm gates sharing diffusion stands in: the beta-multiplier's core pair and mirror, the bias generator's fixed leg and half tails and the pump's reference sink (800 nm before), the pump's cascodes and self-cascode gate stacks (40 nm), the beta-multiplier's start-up pull-ups (80 nm) and the sampler's keeper (40 nm). Every mirror of the beta-multiplier's diode gets the same stack depth as the diode, so the fin ratios still set the current ratios. The stack depth of the 800 nm devices is chosen with the bias bench for current and start-up, and kept short where it can be, because a 40-gate stack for each would add about 300 devices to the 560 of the macro and slow every transistor bench. The MOS decoupling capacitors (100 nm before) become single 20 nm devices of five times the fins, the same gate area. The junction areas of a stack's shared nodes follow the junction rule as for any other node.
- The PFD's reset pulse is the shortest that keeps the detector free of a dead zone at every corner and crossing. The pump's up and down currents at lock differ by their mirrors' mismatch, and the loop cancels that charge with a phase offset of the reset pulse times dI/I, so the pulse (39.9 ps at tt and 52.7 ps at ss before) multiplies every pump mismatch. The floor is the time both pump switches need to turn fully on.
- The pump's reference stacks are 1:1 with the output stacks or larger, with stacks of 20 nm gates for area where headroom allows. With the 8-fin references a 20-seed draw on the pump alone gave dI/I of 9.3% sigma at tt. The 1:1 references were estimated at about 68 uW at tt against a power margin of about 141 uW.
- The pump is in the bias bench's supply ramps (1 us and 100 us, every corner and ss at 0 C) with its output current as a figure and a row, because its bias is a self-biased cascode loop. If a corner stalls, the pump gets a start-up device, checked by the same bench.
- The mismatch run draws delvtrand on every device of the macro, not on the line alone: the detector, the pump, the comparators, the bias generator, the beta-multiplier, the sense flops and the buffers. Each device's shift is drawn from its seed and its flat instance name, so a device added elsewhere leaves every other draw alone, and a stack of N gates draws N shifts.
- The mismatch bench composes each seed's static phase error from short block runs at that seed, because 20 closed loops a corner would cost over 150 CPU-minutes. Once the seed's line is set near T, the seed's own phase buffers on tap 0 and tap 8, its detector and its pump run together with vctrl held at the seed's set point, for two input skews. The skew at which the pump's net charge per cycle is zero is the seed's static error, with the reset overlap times dI/I, the detector's and the buffers' path mismatch and the pump's charge injection in it. The bench prints the worst, mean and sigma over 20 seeds, and a project row static_error_mismatch holds the worst to 8 ps at tt, ss and ff. One closed loop on the worst seed of each corner (the loop bench with that seed's shifts on every device) checks the composition, outside CI, with its result recorded. The composition costs at most 10 CPU-minutes a corner.
- The same bench measures each seed's comparator offsets, range_lo and range_hi against their ladder taps, and prints them against the closing tap's margin over range_hi (0.04 vdd) and the lock margin, the distance from the seed's lock vctrl to the nearer range threshold. A project row on the comparators comes from the divider bench, whose comp_works counts the comparator errors too.
- The pump bench measures the preset's settling against the ladder's DC tap, not against vctrl's own end value, so a preset too slow or off its tap fails.

As built, the pump's copy stack and nmos reference are 1:1 with the output stacks, its sources are stacks of three 20 nm gates of 114 fins and its cascodes stacks of two of 76 fins, and the feeds and self-cascode stacks that set the cascode gates are eight to twelve gates deep at four times their first fins. Those cascode gates set the charge that the output stacks' inner nodes give up at every pulse, which the DC mirror match does not see, and with the small feeds they doubled the pump's share of the static error's spread. The detector's reset path lost two inverters (overlap 34.2 ps at tt, 45.0 ps at ss, 27.7 ps at ff), and a pump start-up branch pulls vcp down while the bias loop is dead, because the loop stayed off after a 1 us ramp at ff and at ss and 0 C. The comparator's input pair is 32 fins and its latch 8. The loop bench reads 1.090 mW at tt with the new pump, 110 uW of margin to the power row (`signoff sim signoff/horvek.toml loop --corner tt --at cwire=1.5e-16`, schematic, commit 324582a). The mismatch bench then reads the worst seed's static error, its mean and sigma as given in doc/mismatch.md, and where the mean plus 4 sigma is still over 8 ps it is listed on the pending list.


## Changes for the duty cycle and the line's range

- Every output phase, and buf0 for the detector, comes out of a set-reset latch in a new block, horvek_duty. Phase k is set by the rising edge of tap k and reset by the rising edge of the tap half a period later, so both of its edges come from rising tap edges and the rise and fall mismatch that adds up over the 18 starved inverters before tap 8 no longer reaches the duty cycle. What is left is the mismatch of four stages' rising delays and of the latch itself.
- Taps 9 to 12 do not exist, so phases 5 to 8 are reset by taps 1 to 4 of the next reference cycle, which arrive half a period after taps 5 to 8 once the line is locked. The resets are: buf0 by tap 4, phase1 to phase3 by taps 5 to 7, phase4 by tap 8, phase5 to phase7 by taps 1 to 3 and phase8 by tap 4. Tap 0 sets buf0 only.
- Each tap k (0 to 8) drives one edge detector, a NAND2 of tap k and the inverted tap k+1, taken from the first inverter of tap k+1's buffer. Its output pulses low from tap k's rise to tap k+1's rise, about D/8 wide for a line of delay D (62.5 ps locked at 2.0 GHz). The latch of tap k sits beside its edge detector and takes the pulse as its set input there. Beside every edge detector there are also two reset drivers, inverters on the pulse, whose outputs run four stages back along the line to the reset inputs of the latches there, so the far wires carry the sharp output of a driver and not the pulse. Tap 4's two drivers reset buf0 and phase8, every other tap's one driver resets its latch and the other is a spare with the same wire, and tap 0's are both spares. Every pulse then drives one set input and two driver inputs, and every reset wire is four stages long, about 8 um at 0.2 fF/um, which the line carries as ten local wire loads (an estimate, so the doubled-wire runs double it too). A buffer input is added on tap 9 for tap 8's edge detector. Stage 9 then drives one buffer input where the other stages drive a buffer and an edge detector, which moves only the end of tap 8's pulse.
- The latch is reset-dominant, q = not(pulse.qn + reset) with an inverter for qn, and drives the existing phase buffer into 20 fF. Its set edge passes the edge detector and the latch's pull-up pair, and its reset edge the edge detector, a driver, its wire and the latch's reset nmos, one gate more, because a rising output from a rising tap needs an even number of inversions and a falling one an odd number. That skew, about one gate delay (1 to 2% of T at 2.0 GHz), is sized out in the latch and the driver at tt, and the residual is measured at every corner and at 1.6 and 2.4 GHz.
- Before lock the latches follow the line. For a line of delay D under 2 T every output still rises with its own tap, buf0 and phases 1 to 4 are high for D/2 and phases 5 to 8 for T - D/2. Above 1.6 T the reset pulse of phases 5 to 8 begins before their own set pulse ends, and the reset-dominant latch falls at the reset all the same. Near 2 T that high time becomes a runt that the buffer swallows (phase8 is high for about 24 ps at 1.9 T at 2.0 GHz), and above 2 T a reset that overlaps a set holds the output low until it ends, so phases 5 to 8 lose or move their rising edges, and buf0 to phase4 stay high across their next set. No function depends on this, because the detector is not armed during the search and the search reads the sense copies, so the phases are specified only while locked is set. The harmonic read (s2, s3) does not depend on the latches. Benches that read the line far from lock read it between the taps.
- The sense flops, the lock window pair and the divider stay on 50%-duty copies of the taps, so the decode of s2, s3, s5 and s8 over the search's 0.7 T to 2 T and the divider are unchanged: buf0s on tap 0 as before, and new phase-buffer copies sense2, sense3, sense5 and sense8 on taps 2, 3, 5 and 8. Taps 1, 4, 6, 7 and 9 carry a dummy buffer input. Every tap then drives one edge detector input and one buffer input. Each tap already drove two buffer inputs (the phase buffer and a tap load, or buf0 and buf0s on tap 0), and the edge detector's tap input takes the place of one of them at the same load, so the line's range and gain do not move. The phase buffer gains a port, mid, so the sense copies' first inverters can give the inverted taps.
- The detector still compares buf0 with phase8, both latch outputs now, so the loop aligns exactly the edges that the receivers get, and the static error contains the edge detectors and latches of taps 0 and 8. The sampler and window dummies leave buf0 and phases 1 to 7, and phases 1 to 7 carry a copy of the detector's input instead (horvek_pfd_load), so every output carries a 20 fF receiver and one detector input. sense8 carries the s8 flop, the early window and the late flop's data. buf0s carries the clock pins as before, and its 19 fF trim goes. A trim load on the lighter of sense8 and buf0s, sized by an open-loop probe at tt, ss and ff, keeps the lock window centred on the detector's lock point.
- horvek_line gains the ports sense2, sense3, sense5 and sense8. The macro's ports do not change.
- Budgets. Power: the nine edge detectors and latches, the four sense copies and the extra dummy add about 50 uW at tt and the removed trim saves about 20 uW, so the loop bench should read about 1.12 mW at tt (limit 1.2 mW). Static error: the latches' and edge detectors' mismatch adds well under 1 ps sigma, because their inputs see sharp edges. Duty: the spread over the seeds, printed with mean and sigma, must put 47% and 53% at 4 sigma or more from the mean at tt, ss, ff and ss at 0 C. CPU: about 110 devices more in every bench that holds the line, about 15% more CPU in the delay-line, mismatch, loop and agreement benches.
- The mismatch bench and its static-error composition draw delvtrand on every new device by flat name, as on every other device of the macro. The duty cycle now follows the lock point: a line e longer than T raises phases 1 to 4 by e/2T and lowers phases 5 to 8 as much, which is 0.8% at the 8 ps static-error limit at 2.0 GHz. The bench therefore reads each seed's duty cycles at its own lock point, a period plus its composed static error, and the duty rows read those.
- Every deck that holds the line starts the latches cleared, because the operating point of an idle line leaves them at their metastable point (see the failure note "Duty stage: latches start at their metastable point"). The loop bench checks that the first phase8 edge is tap 8's.
- The line's slow end is measured again over the 20 seeds at ff, 105 C, 0.665 V and at ss with fast passives (resistors 0.8, capacitors 0.9 times), on the stacked bias (`make mismatch-range`). The first run drew 15 mV/sqrt(nfin) on each 800 nm device as on a 20 nm one. If a seed still misses 625 ps, band 3's load grows until the worst seed meets it with margin, and the delay-line bench checks that the fast end stays under 416.7 ps at ss. Each crossing at which a seed missed becomes a project row in CI on the range mode's worst seed.

As built, horvek_duty is an edge detector, a reset-dominant latch and two reset drivers, nine instances, each beside its tap. The edge detector's tap input is a 7-fin pmos and a 6-fin nmos, one pmos fin over a phase buffer's input, because the NAND's output falls later than an inverter's on the tap's rise, so it draws less charge from the tap. With 6 fins every band read 0.2 to 0.7% faster than before, and with 7 every band's two ends read within 0.3% of the line before the duty stage at tt (hand runs of band 0 and band 15 on the line fixture). The latch's set path is a 4-fin pmos in series with a 5-fin pmos that the reset turns off, its reset nmos has 6 fins, and each driver is a 3-fin pmos over a 2-fin nmos. Those four sizes set the one-gate skew. A 6-fin reset nmos and a 3-fin driver put the nominal duty cycle closest to 50% at tt with the least change over the corners, which weaker set devices or a stronger driver did not, because then ss fell 0.26 to 0.35 points under tt (hand runs of the line fixture at tt, ss and ff). The delay-line bench then reads, against the design before the duty stage (`signoff sim signoff/horvek.toml delayline --corner C --at temp=T`, schematic of commit 027e7b0 against that of commit 21c4f92):

| Corner | line_min_ps | line_max_ps | overlap_min_pct | kdl_2g0_ps_per_mv (band) |
|---|---|---|---|---|
| tt | 275.94 against 276.69 (-0.27%) | 998.62 against 998.43 (+0.02%) | 75.96 against 76.25 | 1.311 (band 9) against 1.437 (band 8) |
| ss | 319.93 against 320.31 (-0.12%) | 1042.6 against 1042.6 | 61.02 against 60.82 | 0.895 against 0.895 (band 6) |
| ff | 232.61 against 233.18 (-0.24%) | 846.00 against 845.71 (+0.03%) | 80.04 against 80.03 | 1.623 against 1.624 (band 12) |

Every band of the tt run lies within 0.27% of its value before. At tt band 9's fast end moved from 500.46 to 499.90 ps, just under the 500 ps that the bench's band_2g0 asks for, so the bench reads the gain of band 9 there, and band 8's ends moved by -0.15% and -0.08%. The loop's own search at the 0.58 vdd tap still keeps band 8 at tt.

The nominal duty cycle of buf0 and phase1 to phase8, with the line fixture set within 0.6 ps of a period and read in the fourth cycle (hand runs, schematic of commit 027e7b0), is 50.06 to 50.18% at tt, 49.86 to 50.00% at ss, 50.06 to 50.22% at ff and 50.03 to 50.27% at ss and 0 C at 2.0 GHz, and 50.01 to 50.18% at 1.6 GHz and 50.04 to 50.24% at 2.4 GHz at tt. The mismatch bench's nominal line, read at its lock point, agrees within 0.1 point at each corner. The residual is under 0.3 points everywhere and is about 0.6 ps at tt at every frequency, because the set and reset paths do not scale with the period. The buffer after the latch accounts for most of the change over the corners, since its rising output is 3 ps slower than its falling one at tt and 6 ps at ss.

The trim on buf0s is 0.5 fF, scaled by cap_scale, and it holds the window's skew against the detector's lock point within 0.3 ps at tt, ss and ff (open-loop probe, "Sense blocks", section "Sense clock trim"). Without it sense8 trailed by 0.35 to 0.46 ps. The loop bench locks at tt, ss and ff with static errors of 0.18, 0.14 and 0.51 ps, ripple jitter of 3.74, 6.58 and 3.15 ps and power of 1.174 mW at tt, 27 uW under the row (`signoff sim signoff/horvek.toml loop --corner C --at cwire=1.5e-16`, schematic of commit 2be313f). The same bench read 1.092 mW, 0.14 ps and 3.44 ps at tt on the design before (commit 21c4f92), so the duty stage, the sense copies, the detector copies and the reset wires cost 82 uW net, against the 30 uW planned (50 uW added less 20 uW of trim). The spare drivers' wire loads take 13 uW of it. With bit 3's capacitor at 10 fF as well, the loop at tt locks in band 7 and reads 1.136 mW, 64 uW under the row, with a static error of 0.28 ps and ripple jitter of 3.02 ps (CI run of commit 387f48c, schematic). Those loads keep every pulse's two drivers alike. Without them buf0, whose drivers are both spares, came 0.26 ps later against phase8 (hand run of the line fixture at tt). The mismatch bench reads the duty cycle within 49.26 to 51.23% at every corner and ss at 0 C, with a sigma of 0.32 to 0.34 points, and the static error's mean plus 4 sigma at 7.77 ps at ss and 0 C as before ("Mismatch bench", section "Duty stage"). The spacing sigma rose to 1.20 to 1.35 ps, because every rising edge now passes the edge detector and latch too, and 4 sigma of it reaches 5.4 ps at ss and 0 C against the 5 ps row, which the 20 seeds still meet with 4.05 ps. The line fixture went from 337 to 491 transistors and the macro from 946 to 1044, which takes the delay-line bench from 7.6 to 12.3 CPU-minutes at tt and the loop bench at tt from 378 to 431 and 478 CPU s in two runs, while the mismatch bench stayed at 884 to 1037 CPU s a corner. The model bench at tt, which now reads its line ramps between the taps (see the failure note "Model bench: the latched phases drop edges at the slow end of a line ramp"), gives a loop bandwidth of 61.2 to 73.6 MHz and a lock in 443 cycles, the agreement bench 17.8% against 16.4% on the design before, with the transistors' decay ratios within 0.006 of theirs, and the noise bench's estimate 1.48 ps (`signoff sim signoff/horvek.toml BENCH --corner tt --at temp=25`, schematic of commit ffa823a against commit 21c4f92 for the agreement). The agreement bench took 9.8 CPU-minutes against 6.7.

## Changes for the logic's lock detector and restarts

- The lock detector takes its own copy of SETTLE at each release of the preset (entry to RUN), and judges against that copy until the next release. Before, it compared its count with the live register, so a larger SETTLE written while locked stopped every lock decision, with locked held at 1, until the new count was reached (about 8 us for 4096). A write to SETTLE now takes effect at the next release of the preset, that is at the next band step, relock or soft reset. A write in the same cycle as the release is taken at the following one. The copy resets to 32, the register's reset value. SETTLE is 16 bits, and 0 judges from the first cycle.
- Every band step clears locked, as before, so a loop that steps its band while locked reads unlocked until it qualifies again after the new settle count. With track_enable = 1 a range flag steps the band before the loss rule can act on it.
- The logic counts restarts that come without a held lock in between: a wait for lock that runs out, a CLOSE whose last samples read long, and a loss of lock with auto_relock. The count clears once locked has held for 1024 cycles, at a soft reset and at rst_n, so a part whose lock comes and goes (an intermittent sense bit) still reaches the limit. The fourth restart without a held lock stops the sequence in FAIL, with vctrl parked at mid-rail and the pump off, and sets a new status bit, relock_fail (STATUS bit 6). relock_fail is read-only (writes are ignored) and cleared only by soft reset or rst_n, as search_fail is. It has no pin, so software reads STATUS to tell FAIL from a slow relock.
- Band steps before lock are not restarts. At most four of them are taken between two locks, and a fifth request before lock is a search failure, which is retried once as any failed search. The retry of a failed search (768 cycles at mid-rail) keeps its own count of one, renewed only by a lock, a soft reset or rst_n.
- With auto_relock = 0 nothing changes. The first loss of lock or wait that runs out stops the sequence in HOLD with lost_lock set, and the count is not used.
- Bound. One restart without lock takes at most INIT (8), the search with its edge check (60), CLOSE and ARM (9), the settle count and the wait for lock (512), that is 589 + SETTLE cycles of clk_logic. Four take 2356 + 4 SETTLE cycles, 2484 at the reset value of SETTLE (5.0 us at 2.0 GHz, 6.2 us at 1.6 GHz), and one search retry on the way adds 836. For SETTLE = 4096 the bound is near 19 000 cycles.
- The bring-up routine returns its own code when relock_fail is set, beside the codes for search_fail and for a polling limit that runs out. It reads SETTLE back and sets its polling limit from it, 4 (589 + SETTLE) + 836 clk_logic cycles and a margin, instead of a fixed 10 000.
- The reset hold of 2 us after the supply is up stays a requirement on the system (datasheet). A release that breaks it is covered by the retry of a failed search and by the range steps, and what the logic promises for it, for the release times the model's cases run, is that it locks and holds lock on a band that reaches T, with vctrl inside the window.

As built, the lock detector's copy follows SETTLE while the loop is not running and holds from the release on, so a write on the release edge itself lands after the copy. Counting the steps for the bring-up's poll limit showed that the bound above leaves out the band steps before lock, which are not restarts but each add a CLOSE, an ARM and a RUN, and whose count starts again at every search and every lock. The register map states the whole bound, 14 133 + 25 SETTLE cycles from the first INIT cycle after a soft reset or rst_n to search_fail or relock_fail when lock never comes (14 933 at the reset value), and an Icarus run of the longest path reads exactly that. 2356 + 4 SETTLE stays the figure for a stuck sense bit, and one failed search on the way makes it 3192 + 4 SETTLE (failure note "Plan: the bound on restarts left out the band steps before lock"). A lock, however short, renews the search retry and the band-step count, so a lock that comes and goes is limited only by its restarts and has no fixed time bound. The bring-up routine does not use the formula above. It works out the whole bound in clk_logic cycles, adds an eighth and divides by the 8 cycles that it waits before every STATUS read, which gives 2100 polls at the reset value of SETTLE and 16 388 at 4096.

The rtl case of a harmonic reached with the loop closed first showed that the model's detector pulls such a line to exactly 2 T, where s2 reads 0, and harmonic_seen was then also set by s3 = 1 with the window pair in lock (failure note "Logic: a loop held at twice the period did not set harmonic_seen"). A reading of that logic (design review K9 to K11) found that the macro's latched phases stop the detector near 1.9 T, so a loop pulled long stays short of 2 T with tap 8 early, and at 1.6 GHz it rails at its slow end, where neither condition reads. harmonic_seen is now set by s2 = 1, or by s3 = 1 on 8 samples in a row whatever early and late read, judged in RUN after the settle count only. It counts as a loss of lock at once, so with auto_relock the sequence restarts and the restart counts toward relock_fail, and with auto_relock = 0 the logic stops in HOLD. A range flag read with s3 = 1 no longer counts toward a band step, because a loop pinned at its slow rail reads range_lo and stepped its band before the check could act (failure notes "Logic: a loop pulled long short of twice the period ran out its wait without harmonic_seen" and "Logic: a loop pinned at its slow rail stepped its band before the harmonic check"). A locked loop pulled long loses lock on its fourth sample out of lock, before s3 has read 8, and sets lost_lock alone unless s2 reads 1. The cases of a loop pulled long fail on the logic before this change, and the case of a 4 GHz reference, whose first search trial sits at 2 T, fails on a copy that judges the search. The earlier new cases, and those that now run past the retry, fail on the logic before their change or on a copy stuck in INIT, as the failure notes of each record.

SAMPLES reads all eight bits from one register of the logic, taken on the rising edge of clk_logic and reset to 0. The comparators latch while clk_logic is low, and the flow, constrained on that edge, showed that the read mux left the bus only half a cycle for prdata from them (failure note "Flow: the range flags reach the register read half a cycle late"). A first fix passed only the two flags through a flop, which made them a cycle older than the other six bits, so one read could mix two cycles (design review K21). A read now shows the bits of one edge, the last before the read, which are the bits behind the STATUS of that moment. The lock and range decisions take the bits directly, as before, and lock is judged by STATUS.locked, never by SAMPLES.

A reading of that logic (design review K16 to K21) found that the rule on s3 blocked the wrong flags. A range flag now counts toward a band step only while the window pair agrees with it: range_lo while s3 and late read 0, range_hi while early reads 0, and a sample on which no flag counts clears the run. A loop pulled long onto a slow rail under 1.33 T reads range_lo with late, and no longer steps to a slower band. Its close ends when the wait runs out, and the restart closes the band again. Band 6 forced at 2.0 GHz shows the cost. On the older logic range_lo stepped it to band 7 after 136 reference cycles, and the loop locked there at cycle 539, while now it waits SETTLE + 512 cycles and locks on band 6 at cycle 2707, with one restart counted toward relock_fail. range_hi with s3 = 1 now steps the band, although on the tt fit no locked band still reads s3 at its fast rail after a step inside 1.6 to 2.4 GHz (the step to 2.52 GHz shows it), and a step that large then closes long and relocks anyway. A dead or reversed pump leaves tap 8 early at the closing tap, where range_hi no longer counts, so it ends in relock_fail after four restarts instead of search_fail after range steps (failure note "Logic: a dead pump stopped stepping its band once range_hi needed the line's agreement"). Range flags are judged no sooner than 16 cycles after the release of the preset, whatever SETTLE is, because the closing tap reads range_hi until vctrl has left it (2 samples at 2.4 GHz on the tt fit). With SETTLE = 0 the older logic stepped down at the first close at 2.4 GHz. Lock and the harmonic check still follow SETTLE alone. A 10% reference step at 1.6 GHz after a drift to the fast end of the window takes two band steps without a loss of lock, and after a drift to the slow end it takes none (model notes, section "rtl bench cases"). The register map states how the harmonic check counts s2 (one sample) and that HOLD keeps the pump running with nothing judged, so the check does not act there. The bound on a sequence without lock does not move, because the longest path takes its band steps on the last samples before each wait runs out.

## The line's slow end over the seeds, a plan not built

A fold stacked six deep at its old copy ratio, with the control pair left single, was planned for the slow end over the seeds at ff, 105 C and 0.665 V and read against the specification (findings P1 to P12 in the design review table). It was not built. With the split of the slow end's variance over the bias generator's parts (fold 65%, beta-multiplier 4%, control pair 2%, stack diodes and half tails the rest), a fold divided by six leaves a sigma of about 32 ps, and the other parts alone leave 27.9 ps, so 625 ps would sit about 1.75 sigma under a mean of 681 ps. Four sigma needs a sigma of 14 ps at that mean, and even with the stack diodes and half tails matched perfectly the beta-multiplier, the pair and the fold's remainder leave about 19 ps. Raising the mean instead needs about 11% more slow end, which bit 3's load cannot give without closing the band 7 to 8 overlap at ss with fast passives (23.3% at 10.1 fF). A fold stacked 36 times in gate area would also put a pole on the path from vctrl to the stages that the model does not carry, near the loop's bandwidth at 2.4 GHz. The row therefore stays unmet at this release with its best figure (document "Rows not met").

## Changes for the power with doubled wire load

The loop at tt met the power row with 64 uW to spare at the normal wire load, but read 1.2014 mW with every local wire load doubled, the stand-in for layout. Split by block, the reset drivers take 26 of the 65 uW that the doubled load adds, half of it on the spare drivers' wires (failure note "Closed loop: power over 1.2 mW at tt with doubled wire load"). Two changes take 24 uW off the doubled figure.

- The spare reset drivers' wires carry four local wire loads in place of ten. The spares are there so that every edge detector's pulse drives two drivers alike, and a spare's wire reaches the pulse only through the driver's gate-drain charge. At four loads, buf0, whose two drivers are spares, and phase4, whose two drivers carry reset wires, move by at most 0.084 ps against the other phases on the line fixture at tt (hand runs, schematic). Four is the lightest load that keeps this under 0.1 ps.
- sense2, sense3 and sense5 each feed one sampler input, so they come from a smaller copy, horvek_line_sense, in the line's netlist. It keeps the phase buffer's 6-fin input pair and has a 2-fin second inverter. Two 16-fin gate loads on the first inverter's output give back the input load of the phase buffer's 18-fin pair, because without them that output swung faster and moved phases 2, 3 and 5 by up to 0.24 ps through the input pair's gate-drain charge. With them every interval stays within 0.012 ps. The copies take about 2.7 ps longer from their taps at tt, which moves the boundaries of s2, s3 and s5 by at most 11 ps at 2 T. buf0s and sense8 stay phase buffers, because the lock window is centred on their delays.

As built, the loop bench at tt reads 1.1206 mW, a static error of 0.276 ps and ripple jitter of 3.012 ps, and loop_lock with the doubled load reads 1.1779 mW and 0.186 ps (`signoff sim signoff/horvek.toml loop --corner tt --at cwire=1.5e-16` and `signoff sim signoff/horvek.toml loop_lock --corner tt --at cwire=0.3e-15`, schematic of commit 54555bf). The mismatch bench's nominal line at tt reads a largest spacing error of 0.556 ps against 0.529 ps before and the same duty cycles, and the delay-line bench's ends and overlap at tt move by under 0.03%. The failure note gives these runs.
