# Horvek eight-phase DLL

Horvek is a delay-locked loop for the link receivers of a network-on-chip. It takes the 2.0 GHz fabric clock, anywhere from 1.6 to 2.4 GHz, and gives eight buffered phases spaced one eighth of the period apart (62.5 ps at 2.0 GHz) for mesochronous sampling. It is a pre-layout design on the ASAP7 predictive FinFET kit at 0.7 V: the analog macro is hand-written SPICE, the control logic is SystemVerilog, and a C routine brings it up through a 32-bit register port.

The line is eight current-starved stages between tap 0 and tap 8, with a matching stage before and after, each stage two identical inverters, and sixteen bands of switched capacitors set its coarse range. The fine control is a split bias: a fixed leg from a beta-multiplier keeps the line running at any control voltage, and a degenerated differential pair steered by vctrl against a filtered 0.5 vdd reference adds a share of current. Each phase comes out of a set-reset latch that the rising edges of its tap and of the tap half a period later set and reset, so its duty cycle does not depend on the line's rise and fall mismatch. A three-state phase-frequency detector with an arming flop compares latched tap 8 with latched tap 0, and a cascoded charge pump drives a 340 fF grounded filter capacitor. A 500 MHz logic block (the reference divided by four in the macro) searches the band, closes the loop, watches lock and follows temperature by stepping the band.

## Block diagram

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

## Operating conditions

| Parameter | Min | Typ | Max | Unit | Note |
|---|---|---|---|---|---|
| Supply vdd | 0.665 | 0.7 | 0.735 | V | analog macro, divider and buffers |
| Junction temperature | 0 | 25 | 105 | C | |
| Reference frequency | 1.6 | 2.0 | 2.4 | GHz | square wave, rail to rail, about 15 ps edges through 200 ohm in the benches |
| Load on each phase | | 20 | | fF | |
| Logic clock clk_logic | 400 | 500 | 600 | MHz | the reference divided by 4, made in the macro |
| Reset hold after the supply is up | 2 | | | us | the control pair's filtered reference settles with a time constant of about 0.3 us; see Operation for an earlier release |

## Ports

The analog macro is horvek_dll (circuits/horvek_dll.sp). Its digital inputs come from the logic's flops and are static between logic cycles.

| Port | Direction | Meaning |
|---|---|---|
| ref | in | reference clock |
| phase1 .. phase8 | out | buffered phases; phase k trails buf0 by k/8 of the period, and phase8 by one period, where buf0 is the reference after the input buffer, dummy stage 0, edge detector, latch and phase buffer, which the detector compares; the delay from the ref pin to buf0 is not specified; valid only while locked is set |
| clk_logic | out | reference divided by 4, clock of the logic |
| band0 .. band3 | in | band code, 0 fastest, 15 slowest |
| preset | in | 1: vctrl tied to the ladder tap that level selects, pump off |
| level0, level1 | in | ladder tap: 0 is 0.4 vdd, 1 is 0.5 vdd, 2 is 0.64 vdd (closing tap), 3 is 0.58 vdd (search tap) |
| arm | in | 1: the detector ignores the reference until the first feedback edge |
| s2, s3, s5, s8 | out | taps 2, 3, 5 and 8 sampled on the reference, retimed on clk_logic |
| early, late | out | lock window pair, retimed |
| range_lo, range_hi | out | vctrl below 0.4 vdd or above 0.6 vdd, retimed |
| vdd, vss | supply | |

The logic is horvek_ctrl (rtl/horvek_ctrl.sv). It drives band[3:0], preset, level[1:0] and arm into the macro and takes its eight retimed bits, all on clk_logic.

| Port | Direction | Meaning |
|---|---|---|
| clk_logic | in | from the macro |
| rst_n | in | asynchronous reset, released through a two-flop synchroniser |
| s2 .. range_hi | in | the macro's retimed bits |
| band[3:0], preset, level[1:0], arm | out | to the macro |
| psel, penable, pwrite, paddr[7:0], pwdata[31:0] | in | APB subset, synchronous to clk_logic |
| prdata[31:0], pready | out | pready is tied high |
| locked, search_fail | out | STATUS bits 0 and 2 as pins |

## Registers

Six 32-bit registers sit on the APB port. doc/registers.md gives every field, its reset value and the control sequence with its counts.

| Offset | Register | Fields |
|---|---|---|
| 0x00 | CTRL | 0 soft_reset (self-clearing), 1 auto_relock, 2 force_band, 3 track_enable, 7:4 forced band |
| 0x04 | STATUS | 0 locked, 1 search_done, 2 search_fail, 3 lost_lock, 4 harmonic_seen, 5 range_step_seen (3 to 5 write 1 to clear), 6 relock_fail |
| 0x08 | BAND | 3:0 band in use |
| 0x0C | SETTLE | settle count in logic cycles (32 at reset), taken at each release of the preset; range flags wait at least 16 cycles |
| 0x10 | SAMPLES | 7:0 s2, range_hi, range_lo, late, early, s8, s5, s3, one register taken each clk_logic cycle (0 at reset); lock is STATUS.locked |
| 0x14 | ID | 0x4856_4B01 |

### Range steps while locked

With track_enable set (CTRL bit 3, on at reset) the loop follows temperature while locked. When vctrl reaches range_hi or range_lo, the logic steps the band by one, clears locked, presets vctrl to the closing tap in the new band and closes the loop again. The line is short of the period at the closing tap, so every phase jumps early and then settles back. Phase k moves by k/8 of phase 8's move. With track_enable at 0 the band is held and a range flag counts as a sample out of lock.

| Step at 2.0 GHz | tt | ss | ff |
|---|---|---|---|
| range_hi, line slower: drift of the line at the step, largest move of phase 8, cycles back to lock | +13.6%, -65.5 ps, 195 | +6.0%, -39.4 ps, 195 | +9.2%, -53.8 ps, 195 |
| range_lo, line faster: the same | -21.1%, -133.8 ps, 195 | -16.1%, -87.1 ps, 195 | -28.1%, -175.5 ps, 195 |

These are model figures. From lock, the line's delay drifts by 10 ppm a reference cycle until the band steps, and the time back to lock is the later of locked and the error staying within 1% of the period (`signoff sim signoff/horvek.toml model --corner tt --at temp=25`, and likewise at ss with temp=105 and at ff with temp=0, on commit dab7ff3). "Loop model", section "Range step while locked", gives the method. The rule that a range flag needs the window pair's agreement leaves these steps as they were: on the tt fit of commit 90caa39 the harness's drift runs at 2.0 GHz (`--range-step 10` and `--range-step -10`) step at the same cycle, at +13.6% and -21.1%, on the logic of commits daa142a and 810e3f1. The receivers must stop using the phases while locked is clear.

## Operation

After reset the logic holds vctrl at 0.5 vdd for 8 logic cycles. It then searches the band by successive approximation with vctrl preset at the 0.58 vdd search tap, keeping the slowest band whose line still reads short, and closes the loop from the 0.64 vdd tap with the detector armed. Once the settle count has passed, locked is set after 8 samples in a row read in lock (window pair in lock, s2 s3 s5 = 0 0 1, no range flag). While locked, a range flag steps the band by one and closes the loop again. A flag counts only when the window pair agrees with it (range_lo with neither late nor s3, range_hi without early), and never within 16 logic cycles of a close, whatever SETTLE is. A reference faster than band 0 or slower than band 15 sets search_fail. With auto_relock (on at reset) a loss of lock restarts the sequence, so the loop comes up and follows temperature with no software. The fourth restart without a lock held for 1024 logic cycles stops the logic with relock_fail (STATUS bit 6, no pin), so a sense bit stuck out of lock ends in a failure status instead of restarting for ever. A loop pulled onto a line far too long after it closes (s2 on one sample, or s3 on 8 in a row, once the settle count has passed) sets harmonic_seen and is restarted at once, as a loss of lock is. Without lock, the logic reaches search_fail or relock_fail within 14 133 + 25 SETTLE logic cycles of a soft reset or of leaving reset (29.9 us at 2.0 GHz at the reset value of SETTLE). Before lock the phases still rise with their taps while the line is shorter than twice the period, but their high time follows the line instead of half the period, and from about 1.9 periods on phases 5 to 8 stop toggling, so the receivers must use the phases only while locked is set.

The C routine in sw/ (doc/bringup.md) does the same from software. `horvek_bringup(band, HORVEK_POLL_FROM_SETTLE, &polls)` reads SETTLE and sets its poll limit from it, writes CTRL once (soft reset, auto_relock and track_enable, and force_band with the band if one is given), polls STATUS every 8 logic cycles until locked, search_fail or relock_fail, checks that lock holds for 64 cycles and returns the band. It returns -1 when the search failed, -2 when lock was lost, -3 when the poll limit ran out, -4 for a bad argument and -5 for relock_fail. It must not be called within two logic cycles of rst_n rising, because the reset synchroniser still holds the registers then. In the model it returns band 12, 7 and 6 at 1.6, 2.0 and 2.4 GHz after 11 polls, -1 after 91 polls for a reference at 1.0 or 4.0 GHz, outside every band, and -5 after 244 polls with the early bit stuck at 1 (tests/test_bringup.py, model on the tt fit of commit 90caa39).

A reset released before the 2 us hold is outside the operating conditions. For such a release the logic still locks and holds lock on a band that reaches T, with vctrl inside the comparator window, though the band may differ from a settled start's until range tracking moves it. The model checks this for a release at the instant the supply is up and with the bias reference at half its value, at 1.6, 2.0 and 2.4 GHz: the routine returns bands 14, 9 and 7, where a settled start keeps 12, 7 and 6, with vctrl at 0.374 to 0.409 V inside the 0.276 to 0.418 V window (tests/test_bringup.py, model on the tt fit of commit 90caa39).

A forced band far too slow for the reference can make the line drop edges mid-line before the band's check reads it. Band 15 forced at 2.4 GHz does so at ss and 0 C (2.20 T), at ff with slow passives (2.29 T) and with doubled wire load at ss (1.82 T). Tap 3 still swings there, so the check reads long and the sequence ends in search_fail as it should. The search itself and the locked loop never load a line that drops edges, the longest being 1.67 T (band 8 at the search tap at ff with slow passives). These are held runs of the fit's line fixture (`python3 -m horvek.heldline`, schematic of commit 38e8bfc, failure note "Model fit: band 15 at 0 C swallowed its pulses at the slow end").

Note that the register port runs on clk_logic, which the macro divides from the reference, so the registers can't be read while the reference is stopped.

## Performance

Every transistor figure is from the schematic: the kit's FinFET models with junction areas on every device, plain resistors and capacitors scaled by the corner, and 0.15 fF on every local net. Nothing is drawn, so no figure comes from an extracted layout. Model figures come from the C++ model fitted at that corner to the block benches of the same run, and the logic figures from the Verilated logic around the model. The corners are tt (0.7 V, 25 C), ss (0.665 V, 105 C) and ff (0.735 V, 0 C).

Every figure in the table comes from the CI run of `make test` on a clean clone of commit ba8b9c0, whose benches are `signoff sim signoff/horvek.toml BENCH --corner C` run by `signoff run`. The transistor loop in CI drives the macro from the logic's flops as sources, through the logic's driver pair. With the RTL itself in the loop (`make loop-logic` on commit ba8b9c0, schematic) it locks at tt, ss and ff with the logic's own locked, and reads the static error, power and ripple jitter of the CI loop bench of the same commit within 0.34 ps, 0.6 uW and 0.21 ps ("Loop bench with the logic in the loop", section Results).

| Figure | Specification | tt | ss | ff | Source, bench |
|---|---|---|---|---|---|
| **Transistor loop** |  |  |  |  |  |
| Loop reaches and holds lock from the closing tap | locks | yes | yes | yes | schematic, loop |
| Band, opening error, cycles to settle |  | 7, -86.6 ps, 26 | 6, -44.9 ps, 31 | 10, -75.5 ps, 18 | schematic, loop |
| Static phase error, phase 8 against the buffered reference | at most 8 ps | 0.28 ps | 0.14 ps | 0.46 ps | schematic, loop |
| Jitter with 10 mV pk-pk 50 MHz supply ripple | at most 12 ps pk-pk | 3.01 ps | 6.57 ps | 2.77 ps | schematic, loop |
| Power, analog blocks, divider and buffers | at most 1.2 mW at tt | 1.121 mW | 1.019 mW | 1.447 mW | schematic, loop |
| Lock with every wire load doubled (project row) | locks |  | yes |  | schematic, loop_lock at cwire 0.3 fF |
| Power with every wire load doubled (project row power_wire2) | at most 1.2 mW at tt | 1.1779 mW |  |  | schematic, loop_lock at cwire 0.3 fF |
| **Static phase error over the mismatch seeds** |  |  |  |  |  |
| Worst of 20 seeds (project row static_error_mismatch) | at most 8 ps | 3.12 ps | 3.82 ps | 2.32 ps | schematic, mismatch |
| Mean and sigma over the seeds |  | -0.40, 1.24 ps | -0.60, 1.73 ps | 0.10, 1.04 ps | schematic, mismatch |
| Mean's size plus 4 sigma | at most 8 ps (design aim) | 5.37 ps | 7.51 ps | 4.25 ps | schematic, mismatch |
| Detector reset overlap (project row) | at most 50 ps | 34.2 ps | 45.0 ps | 27.7 ps | schematic, pfd |
| Pump charge for a 2 ps error, up and down (project rows) | 90 to 110% | 103.7, 101.0% | 104.6, 103.0% | 104.9, 101.1% | schematic, pfd |
| **Line and sense blocks** |  |  |  |  |  |
| Shortest line (band 0, 0.6 vdd, running line) | at most 416.7 ps | 275.9 ps | 319.8 ps | 232.6 ps | schematic, delayline |
| Longest line (band 15, 0.4 vdd, running line) | at least 625 ps | 1054.1 ps | 1099.5 ps | 891.5 ps | schematic, delayline |
| Smallest overlap of adjacent bands | at least 10% | 72.2% | 53.5% | 76.9% | schematic, delayline |
| Adjacent-phase spacing error over 20 seeds | within 5 ps (3 ps stretch) | 3.37 ps | 3.55 ps | 3.91 ps | schematic, mismatch |
| Duty cycle of every phase over 20 seeds | 47 to 53% | 49.43 to 50.97% | 49.30 to 50.95% | 49.38 to 51.13% | schematic, mismatch |
| Duty cycle mean and sigma over the seeds | 47 to 53% at 4 sigma (design aim) | 50.16, 0.32% | 49.95, 0.33% | 50.19, 0.34% | schematic, mismatch |
| Duty cycle at ss and 0 C over 20 seeds (row duty_low_cold) | at least 47% |  | 49.41 to 51.10% |  | schematic, mismatch |
| Spacing sigma over the seeds |  | 1.23 ps | 1.26 ps | 1.26 ps | schematic, mismatch |
| Longest line over 20 seeds, ff, 105 C, 0.665 V (project row) | at least 625 ps |  |  | 574.1 ps (mean 681.0, sigma 47.1) | schematic, mismatch_range |
| Longest line over 20 seeds, ss with fast passives, 105 C (project row) | at least 625 ps |  | 631.0 ps (mean 695.0, sigma 28.2) |  | schematic, mismatch_range |
| Bias and pump start on 1 us and 100 us supply ramps | start | yes, yes | yes, yes | yes, yes | schematic, bias |
| Preset settles to its ladder tap (project row) | within 6 ns | 4.10 ns | 5.16 ns | 2.70 ns | schematic, pump |
| Divider, sense bits and retiming at 1.6, 2.0, 2.4 GHz | works | yes | yes | yes | schematic, divider |
| Range comparators decide 5 mV either side of their taps (project row) | yes | yes | yes | yes | schematic, divider |
| Closing tap over range_hi's trip, worst seed |  | 22.4 mV | run at tt in CI | run at tt in CI | schematic, mismatch |
| Lock window after the sense offset, early and late (project rows) | at least 20 ps each | 30.3, 44.7 ps | 41.3, 61.6 ps | 23.4, 34.7 ps | schematic, sense |
| **Model** |  |  |  |  |  |
| Lock from reset at 2.0, 1.6, 2.4 GHz, 90 degree error, search included | at most 800 cycles | 443, 443, 443 | 443, 443, 443 | 443, 491, 443 | model, model |
| Lock of the loop alone at 2.0, 1.6, 2.4 GHz (error within 1% of T from then on) |  | 296, 292, 296 | 301, 295, 298 | 291, 338, 294 | model, model |
| Lock with the range comparators 4 sigma off, worst of 9 references (project row) | at most 800 cycles | 615 | 615 | 615 | model, model |
| Range step while locked: largest phase 8 move, cycles back to lock |  | 133.8 ps, 195 | 87.1 ps, 195 | 175.6 ps, 195 | model, model |
| Loop bandwidth at 2.0 GHz | 20 to 150 MHz | 79.2 MHz | 42.5 MHz | 126.0 MHz | model, model |
| Loop bandwidth over 1.6 to 2.4 GHz | 20 to 150 MHz | 65.4 to 79.2 MHz | 37.5 to 44.7 MHz | 106.6 to 128.0 MHz | model, model |
| Model against transistors, 25 ps step inside the loop | at most 20% | 14.38% | 6.88% | 16.74% | model and schematic, agreement |
| Random jitter, 1 MHz to 1 GHz (stretch, an estimate) | at most 1.0 ps rms | 1.54 ps | 1.21 ps | 1.51 ps | schematic, noise |
| **Logic** |  |  |  |  |  |
| Self-checking cases around the model, failures | at least 6, none failing | 53 cases, 0 failures |  |  | model and Verilated logic, rtl |
| Listed misses (cases kept with their reason) |  | 6 |  |  | model and Verilated logic, rtl |
| Outputs unknown after reset in Icarus | none | 0 |  |  | RTL, rtl |
| Reset values that differ from the register map (project row) | none | 0 |  |  | RTL, rtl |
| Routing violations, unrouted nets | none | 0, 0 |  |  | routed logic, flow |
| Setup and hold slack, slow corner | at least 0 | 36 ps, 42 ps |  |  | routed logic, flow |
| Setup and hold slack, fast corner | at least 0 | 249 ps, 22 ps |  |  | routed logic, flow |

## Doubled wire load

Since nothing is drawn, every bench with a row has been run again with the wire load doubled to 0.3 fF on every local net (doc/wire_load.md, `make wire2`, schematic). The line's slow end moves most: at ss the longest line falls from 984.7 to 664.1 ps, 6.3% over the 625 ps that 1.6 GHz needs, and at tt from 955.4 to 703.2 ps. The smallest band overlap at ss falls from 58.1% to 23.8%. The lock window grows by 7 to 14 ps a side, and spacing and duty move by under 0.2 ps and 0.4 points. The transistor loop at ss locks with the doubled load (project row lock_transistors_wire2). Those figures were taken on the stage before bit 3's capacitor grew by 0.65 fF, which lengthens the slow end by about 2%. On the present design (normal load from the CI run of commit 848f58b, doubled load from `python3 -m horvek.sweeps wire2` on commit ccd13d0, schematic and model), the loop at tt and ff locks with the doubled load, with static errors of 0.175 and 0.458 ps and ripple jitter of 3.32 and 2.74 ps. Its power at tt rose from 1.136 to 1.2012 mW, 1.2 uW over the 1.2 mW row, so that case is kept as the project row power_wire2. With the spare reset drivers' wires cut to four local wires and smaller sense copies on taps 2, 3 and 5, the loop at tt reads 1.1779 mW with the doubled load and 1.1206 mW at the normal load (`signoff sim signoff/horvek.toml loop_lock --corner tt --at cwire=0.3e-15` and `signoff sim signoff/horvek.toml loop --corner tt --at cwire=1.5e-16`, schematic, commit 54555bf). The model's loop bandwidth at 2.0 GHz moves from 79.2, 42.5 and 126.0 MHz to 75.1, 40.6 and 116.7 MHz at tt, ss and ff, every lock time stays at 443 cycles (491 at 1.6 GHz and ff), and the agreement with the transistors reads 14.3%, 6.5% and 15.8% against 20%.

## Crossings

Each block's shortest bench was run at four crossings of the ranges: ss at 0 C, ff at 105 C and 0.665 V, and each process corner with the passives at the other extreme (doc/crossings.md, `make crossings`, schematic). Every row holds at every crossing: the delay-line bench ran on the present stage and the other blocks' benches on commit d03186d, both before the nbias filter, which leaves every DC operating point as it was. The tightest are the longest line at ff, 105 C and 0.665 V (636.3 ps against 625 ps, kept as the project row line_reaches_1g6_hot_low), the shortest line at ss and 0 C (346.7 ps against 416.7 ps) and the band overlap at ss with fast passives (29.3% against 10%). Three crossings that failed once are kept as rows of the project's own configuration and run in CI: the band overlap at ss with fast passives and with doubled wire load, and the divider at ss and 0 C.

Under mismatch the crossings are thinner. Over the 20 seeds the line's slow end has a sigma of 6.9% of its mean at ff, 105 C and 0.665 V, set mostly by the bias generator's summing fold. With bit 3's capacitor at 10 fF, two seeds there cannot reach 1.6 GHz (573.4 ps at the worst), and at ss with fast passives every seed can, with 5.4 ps to spare at the worst (project rows line_reaches_1g6_mismatch_hot_low, listed as missed, and line_reaches_1g6_mismatch_fast_passives; Mismatch bench, Results, runs q4 to q6, schematic, commit 38b5a88). The whole loop at ss with fast passives, where the delay gain is lowest, locks with a static error of 3.38 ps and ripple jitter of 9.45 ps against 12 ps (`python3 -m horvek.sweeps crossings --bench loop --crossing ss_fast_passives`, schematic, commit b818702). With the duty stage the duty cycle over the seeds stays within 49.26 to 51.23% at tt, ss, ff and ss at 0 C, so the project row duty_low_cold is met (mismatch bench results, section "Duty stage").

## Random jitter estimate

The random jitter of phase8 from 1 MHz to 1 GHz is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. The noise bench takes the device noise of one stage at the bias points of its transition, of the bias lines and of the pump from .noise, weights the stage's by its impulse sensitivity from 20 small charge kicks in one transient, and shapes the line's share by the loop's high-pass and the pump's by its low-pass (doc/noise.md). With the nbias filter and the duty stage it reads 1.54 ps at tt, 1.20 ps at ss and 1.51 ps at ff in the CI run of commit b818702 (schematic, an estimate), against the stretch row of 1.0 ps. The bias lines give most of it: the bias generator's summing diode, its fixed leg and the fold into vbp lead, and the beta-multiplier's share is filtered. The input buffer, the phase buffers, the detector and the reference's own jitter are not in the estimate.

![Phase noise by source at tt, an estimate](../plots/phase_noise_tt.png)

## Logic implementation

The logic goes through the kit's stock OpenROAD flow scripts by flow/run.sh (doc/flow.md): clk_logic at 600 MHz, its rate with a 2.4 GHz reference, slow and fast corners timed one at a time with a 5% derate. The routed block has 1550 cells (without fill and tap cells) in 182 um2, no routing violation and no unrouted net. The worst setup slack is 36 ps at the slow corner and 249 ps at the fast one, and the worst hold slack 42 ps and 22 ps (routed layout of the logic, stock flow, `signoff sim signoff/horvek.toml flow` on commit 810e3f1). The restart count and the settle copy took the block from 1278 cells and 148 um2 (CI run of commit b818702) to 1493 cells and 174 um2 (logic of commit dde9ecd), the harmonic check's count of s3 samples to 1517 and 179 um2, and the SAMPLES register with the range rule to 1550 and 182 um2.

![Routed logic](../plots/logic_routed.png)

## Plots

![Tuning curves at tt](../plots/tuning_tt.png)
![Lock transient at tt](../plots/lock_tt.png)
![Model against transistors at tt](../plots/agreement_tt.png)

The tuning curves come from the `tuning` bench at tt on a running line (`signoff sim signoff/horvek.toml tuning --corner tt --at temp=25`, schematic of commit cd5ade3), and their band ends read the delay-line bench's in the CI run of commit 848f58b, on the same circuits, within 0.003 ps. The lock transient from the `loop` bench at tt and the agreement plot from the `agreement` bench at tt are of the CI run of commit 4445157, before the bit 3 capacitor and the nbias filter changed (schematic, the last against the model). `make plots` makes them again with horvek/plots.py from a run's output.

## Not met

| Item | Figure | Reason |
|---|---|---|
| Stretch row random_jitter | 1.21 to 1.54 ps against 1.0 ps (estimate) | the bias generator's own devices reach every stage through the bias lines |
| Stretch row phase_spacing_3ps | 3.37 to 4.10 ps against 3 ps over tt, ss, ff and ss at 0 C | the stages' threshold mismatch; spacing falls only as the square root of the stage's width and current |
| Line range under mismatch at ff, 105 C, 0.665 V (project row line_reaches_1g6_mismatch_hot_low) | 2 of 20 seeds short of 1.6 GHz, 574.1 ps at the worst against 625 ps (document "Rows not met") | the bias generator's summing fold spreads the stage current; a stacked fold met the row but slowed the line and raised the loop's gain at ff, so it was not kept |
| Spacing spread at 4 sigma | sigma 1.23 to 1.36 ps over tt, ss, ff and ss at 0 C, so 4 sigma reaches 4.9 to 5.5 ps against 5 ps, while every seed meets 5 ps | the duty stage's edge detectors and latches add to every rising edge's mismatch |
| Six rtl cases on the tt fit of the present circuits, listed as known misses | 2.0 to 2.2 GHz steps need no band step; an early release at 2.0 GHz ends on band 8, not 7; no step inside 1.6 to 2.4 GHz reads range_hi with s3 | the refit's band 7 reaches 2.2 GHz inside the window; tracking stops once vctrl is inside it; band 12's fast rail is 1.21 T after a 1.6 to 2.2 GHz step |
| CI time | 35.8 min of wall time on 8 cores and 213 CPU-minutes (CI run of commit ba8b9c0) against 30 min and 200 CPU-minutes | the mismatch bench runs four corners of 20 seeds at 13 to 16 CPU-minutes each |

signoff/pending lists every item with its reason, and `make test` prints it.
