# Loop model

The loop model is a phase-domain description of the Horvek DLL in C++ (model/), stepped once a reference cycle. It carries the line delay, the armed detector, the pump and filter, the preset ladder, the sense flops and the range comparators, and it runs the real logic: the harness links it with horvek_ctrl as Verilated from rtl/. The line and pump come from tables that the characterisation fits to the block benches at each corner, so the model is as good as its parameter file, and everything else in it is timing that the architecture fixes.

We use it for lock time and bandwidth at every corner, for the comparison with the transistor loop, for the rtl bench, which runs the logic's self-checking cases around it, and for the pytest cases of the C bring-up routine.

## Line

The line delay D (tap 0 to tap 8 on a running line, the same as buf0 to phase8, which come from those taps through matched latches and buffers) is read from the fitted table at the band in use:

D = D(band, vctrl, temperature)

Each table is linear between its vctrl points. Below the first and above the last point we hold the end value, because the control leg only trims the stage current and the delay flattens out there. This is the one place the model is not physical, and it only matters once vctrl has left the window by a wide margin (a railed loop reads a flat line). Between two characterised temperatures the delay is linear in temperature. Outside them it holds the nearest table.

Tap k (0 to 8) trails tap 0 by k D / 8. Every tap is a 50% duty square wave, since the reference is one and the line passes both edges through the same stages. The falling edge of launch n is at t_n + T_n / 2 + k D_n / 8. buf0 and the phases share one offset from their taps through the duty stage, and buf0s and the sense copies share another, with the trim holding sense8 against buf0s as phase8 stands against buf0, so we count time from buf0 for the detector and from buf0s for the sense bits, and the buffers drop out.

## Edges and phase error

Reference edge n (buf0) is at t_n, and t_(n+1) = t_n + T_n, where T_n is the reference period in force at edge n. A case may change T or move the next edge to apply a frequency or phase step. The edge launched at t_n comes out of tap 8 at t_n + D_n, with D_n set by the control voltage as it stands just after the detector's reset that follows edge n. An edge already in the line keeps its delay when the band or vctrl changes.

The line does not see vctrl at once. vbn and vbp are decoupled and follow the bias generator with a time constant bias_tau from the parameter file (the key is optional, and without it the line reads vctrl itself). The pump's charge lands at the reset that ends the pairing, t_rst after the reference edge, and the edge launched at that reference edge is then already on its way. Its stage k (1 to 8) is crossed about (k - 1/2) D / 8 after the launch, so it sees only part of the step. With b_n the bias where it stands at the reset of cycle n, the edge of cycle n is read at

v_seen(n) = vctrl(n) + (b_n - vctrl(n)) h,  h = (1/8) sum over k of exp(-max(0, (k - 1/2) D_(n-1) / 8 - t_rst) / bias_tau)

and the bias goes on settling through the period, b_(n+1) = vctrl(n) + (b_n - vctrl(n)) exp(-T / bias_tau). D_n is read at v_seen. For example, at ff with bias_tau of 95 ps, t_rst of 28 ps and a 475 ps line, h is 0.26, so the edge right after a step sees 74% of it and the next edge nearly all. Taking the whole step at once made the model's first cycle after a step about 30% too fast against the transistor loop (see the failure note "Agreement: the model's first cycle after the step").

The bias pair steers on vctrl against a 0.5 vdd reference filtered to about 0.5 MHz (a divider of two 400 kohm resistors, then 100 kohm into 1 pF, so tau_ref = 0.3 us at tt). After power-up that reference is still charging, and while it is low the line runs as if vctrl were higher by the shortfall. The model carries this as an option that is off unless a run asks for it. The reference starts at a fraction r0 of 0.5 vdd at reference edge 0 and settles with tau_ref, and the line is then read at

D_n = D(band, v_line(n) + (1 - r0) 0.5 vdd exp(-t_n / tau_ref))

The comparators and the preset ladder have ladders of their own and do not see it. A shortfall that takes the line past the end of its table reads the end value, as any vctrl beyond the grid does. Only the harness options below and the reference_settle cases turn it on, so no figure of the model or agreement bench moves with it.

The phase error of cycle n is

e_n = (t_n + D_n) - t_(n+1) = D_n - T_n

which is tap 8 against tap 0 plus T, as the transistor loop bench measures it. A negative error means the line is short.

## Detector

The detector is a three-state PFD with an arming input, modelled edge by edge:

- A tap 8 edge (fb) sets dn and a tap 0 edge (ref) sets up. Once both are set they stay on together for the reset pulse t_rst and are then cleared.
- An edge of either input that arrives while the reset pulse is on is lost, as in the flops, whose masters are held cleared through the reset.
- With arm low the detector is cleared and the pump sees nothing. After arm rises, ref edges are ignored until the first fb edge has arrived.

In normal operation the line is shorter than T when the loop closes. The first fb edge after arming then pairs with the next reference edge, and dn is on for T - D + t_rst while up is on for t_rst. Every later fb edge pairs the same way.

The model does the physical thing when D is longer than T. Say D = T + 25 ps when the loop closes. The first fb edge comes 25 ps after a reference edge that the detector has ignored, so it pairs with the following reference edge, and dn is on for T - 25 ps + t_rst. At 2.0 GHz with 50 uA into 200 fF this takes over 100 mV off vctrl in one cycle and the line grows by tens of picoseconds. The next fb edge comes less than t_rst after its reference edge, lands inside the reset pulse and is lost, so the detector falls into the ref-then-fb pairing and up pulses bring the line back to T. With an excess over t_rst nothing is lost, every pairing stays on the wrong edge, and vctrl runs to the slow end. On the linear test tables of the model's pytest cases (tests/cases/model_linear.txt, 1 ps/mV, 40 ps reset pulse), `--open 5 0.325` (T + 25 ps at 2.0 GHz) locks after one wrong cycle, `--open 5 0.29` (T + 60 ps) rails vctrl at 0 V, and band 12 opened at 2 T with `--freq-ghz 2.4` stays at 2 T. These are model runs. A line shorter than T at the close never meets this, which is why the logic always closes from the fast edge.

## Pump and filter

The pump charge of one pairing is

Q = I_up(vctrl) t_up - I_dn(vctrl) t_dn

with t_up and t_dn the on times above, both including the reset pulse. The currents are read from the fitted pump tables (linear, held at the end points). The filter takes vctrl += Q / C_filter, and vctrl is held between 0 and vdd. A pulse still open at the end of a step delivers its charge so far and carries on into the next step, so a line that never sends an fb edge still pumps. Because up and dn overlap for t_rst in every cycle, the static phase error is t_rst (I_dn - I_up) / I_up, for example 0.8 ps for 40 ps and a 2% mismatch.

With preset = 1 the pump switches are open and vctrl settles toward the ladder tap that level selects:

vctrl -> ladder[level] + (vctrl - ladder[level]) exp(-T / 0.7 ns)

each cycle. The 0.7 ns time constant is the pump bench's 4.3 ns settling to 1 mV from 0 V at tt, taken as first order.

## Sense flops and comparators

The sense flops sample on every buf0s edge, at t_n. A TSPC sense flop reads a rising data edge that comes up to s (sense_offset) after buf0s as 1, so each bit is the level of its tap at t_n + s:

| Bit | Level read |
|---|---|
| s2, s3, s5, s8 | tap 2, 3, 5, 8 at t_n + s |
| early | tap 8 at t_n + s - w_early (tap 8 delayed by the early window) |
| late | the inverse of tap 8 at t_n + s + w_late (buf0s delayed by the late window) |

For a steady line this gives the decode of the architecture: s2 = 1 for D between 2 T and 4 T, s3 = 1 for 4 T / 3 to 8 T / 3, s5 = 1 for 0.8 T to 1.6 T, and s8 = 1 for T / 2 to T (and again for 1.5 T to 2 T). Every boundary moves by the offset (s8 still reads 1, short, for a line up to s longer than T). The window pair reads in lock for a tap 8 edge between s - w_early and s + w_late of buf0s. With the figures of model/params_tt.txt behind the results below (s = 6.4 ps, w_early = 36.7 ps, w_late = 37.9 ps, from the model bench's characterisation of the schematic at tt) that is -30.3 to +44.3 ps.

Every bit comes from its own tap's edge, at k D / 8 after the launch, and the macro's flops sample the sense copies of those same taps (sense2 on tap 2 for s2). The model's s2 is therefore the tap 2 edge, as on the macro, and not a decode of the other bits. Near 2 T that matters: tap 2 falls D/4 + T/2 after its launch, so for a line of exactly 2 T it falls on the next sense clock and s2 reads 0, and s2 reads 1 only from 2 T + 4 s on (25.6 ps over 2 T on the tt fit). tests/test_model.py checks this edge on the linear tables, with s2 at 0 for a line 24 ps over 2 T and at 1 for one 32 ps over (s = 7 ps).

The range comparators compare vctrl with comp_lo and comp_hi. They decide on the falling edge of clk_logic and hold the decision for the next rising edge. The optional keys comp_lo_offset and comp_hi_offset (0 when left out) add an offset to each trip point, as a mismatch draw would, and the harness options `--range-lo-offset V` and `--range-hi-offset V` set them for one run. The trip of range_lo must stay below that of range_hi.

## Clocking and the logic

clk_logic is buf0s divided by 4 on its falling edge, so the logic steps on every fourth reference cycle, half a period after that cycle's buf0s edge. In the model:

| Reference cycle n | What happens |
|---|---|
| n mod 4 = 1 | the comparators take vctrl (clk_logic falls) |
| n mod 4 = 3 | clk_logic rises; the logic reads the sense bits of edge n and the comparator bits of cycle n - 2 |
| n + 1 | band, preset, level and arm from that edge apply from reference edge n + 1 on |

The reset pin reaches the logic at once (asynchronous assertion), and the reset values of band, preset, level and arm apply to the macro from the next edge.

## One step

Each reference cycle runs in this order:

1. The logic's outputs from the last clk_logic edge become the controls.
2. The detector takes every fb edge and the reference edge up to t_n + t_rst, and the pump charge of each pulse goes onto vctrl.
3. With preset = 1, vctrl settles toward the ladder tap.
4. v_line follows vctrl through the bias lag, D_n is read from the table at v_line (plus the reference shortfall, when that option is on), edge n is launched, and e_n is formed.
5. The sense flops sample at t_n.
6. On the comparator and logic cycles above, the comparators decide and the logic is clocked (with one APB transfer phase).
7. One trace row is written.

## Harness

build/model/horvek_harness is built by `make -C model` (or `make build`), which Verilates rtl/*.sv with horvek_ctrl as the top and links it with the model. It takes `--params FILE` and optionally `--freq-ghz`, `--cycles`, `--temp` and `--trace OUT.csv`, and one mode:

| Mode | What it does |
|---|---|
| `--from-reset` | the logic in reset for 16 cycles with the line at its reset band and a 90 degree error (D = 1.25 T, or the nearest the band reaches), then released; prints locked, lock_cycle, search_fail, band, vctrl and error_ps |
| `--open BAND VCTRL` | logic bypassed, band held, armed with the pump on from an idle line, vctrl starting at VCTRL; prints vctrl and error_ps at the end |
| `--query-vctrl BAND DELAY_S` | prints the vctrl at which the band's delay equals DELAY_S, and fails if the table does not reach it |
| `--suite` | the rtl bench cases below |
| `--bringup [--force BAND] [--polls N] [--settle N] [--stuck-early]` | the C bring-up routine of sw/ against the model and the logic, called four clk_logic cycles after rst_n rises; prints result, band, locked, search_fail, relock_fail, polls, cycles, vctrl and error_ps (see "Bring-up routine") |
| `--range-step PPM` | from reset as above for 1500 cycles, then every delay read from the tables is scaled by 1 + PPM 10^-6 n on the n-th cycle after, until the band steps, and `--cycles` more (2000 if not given) with the drift going on; prints band_locked, step_cycle (the first cycle in the new band), drift_at_step, range_step_seen and lost_lock, then the summary of `--from-reset` without lock_cycle. It fails if the loop is not locked when the drift starts or the line drifts by half its delay without a step |

`--pump-scale F` multiplies the pump's charge (1 by default, -1 for a reversed pump). With `--from-reset` or `--bringup`, `--reference-start R0` turns the reference option on with the reference at R0 times 0.5 vdd at edge 0, and `--reference-tau S` sets tau_ref (0.3 us if it is not given). With `--bringup`, `--step-ghz F --step-cycle N` moves the reference to F GHz from reference cycle N on.

The trace has one row a reference cycle: the controls in force, vctrl, D_n, e_n, the sense bits of edge n, the comparators on that cycle, and locked, search_done and search_fail. search_done is STATUS bit 1 as last read over the register port, which the harness polls whenever no other transfer is queued.

## rtl bench cases

The rtl bench (`python3 -m horvek.rtlbench`) first checks that the committed tt parameter file was fitted on the circuits beside it. The fit carries the sha256 of circuits/*.sp (in name order, each file's name and its netlist lines, comment and blank lines left out, so a mended comment keeps the fit) on its second line, and the bench refuses a file whose hash differs, or that has none, with a message that says how to fit it again. It then builds the harness from source in its own folder, runs `--suite` on that file and the Icarus reset test, and prints cases, failures, known_misses, unknown_outputs and reset_mismatches. The bench keeps a list of known misses, cases that fail on the committed fit with a stated reason. Each is still run and printed with its reason, and is counted in known_misses instead of failures. A listed case that passes, or is not run, counts as a failure, so the list can't outlive its reason. The reset test checks the outputs in reset, after the release and after rst_n is asserted again between clock edges, reads SAMPLES in reset with every sense input high, and reads every register after the release. It takes the reset values from the register map's own tables (the Reset value column and the control sequence's Reset row), so reset_mismatches counts every value that differs from the documentation. Each case prints one line with its outcome and what it saw. A lock is judged locked now, with the band reaching T inside the comparator window and |e| under 8 ps. Where the search runs, the band it closes on must also be the slowest band that reads short at the search tap, which we work out with the model's own sense flops.

| Case | Set-up | Expected |
|---|---|---|
| lock_1.6ghz, lock_2.0ghz, lock_2.4ghz | from reset | locked within 800 cycles, search kept the expected band |
| reference_too_fast, reference_too_slow | T at 0.85 of band 0 at the fast edge, or 1.15 of band 15 at the slow edge | search_fail after the retry, never locked |
| forced_band12_2.4ghz_harmonic, forced_band15_2.4ghz_harmonic | forced slow band at 2.4 GHz, where the line is well over T | never locked; rejected by the forced band's check or as a harmonic |
| pump_dead, pump_reversed | pump gain 0 or -1, T halfway between two bands' fast edges, run to the bound without lock (14 933 logic cycles) | never locked; relock_fail after exactly four closes, within four restarts of 589 + SETTLE logic cycles, with lost_lock, without a range step or search_fail, vctrl parked at mid-rail |
| forced_band_unreachable | the slowest band that stays 10 ps under T at the slow edge, forced, same T, same length | never locked; search_fail after at least 768 logic cycles at mid-rail, without a range step, lost_lock or relock_fail, the loop never armed, vctrl parked at mid-rail |
| overlap_10pct_*, overlap_20pct_* | tables with every adjacent overlap set to 10% or 20%, T 1 ps under one band's slow edge or 1 ps over the next band's fast edge | locked, search kept the expected band |
| search_tap_short_*, search_tap_long_* | T 0.01 ps over or under a band's delay at the search tap | locked, search kept the expected band |
| temperature_ramp_up, temperature_ramp_down | locked at 0 C, ramped to 105 C over 20000 cycles, then back | locked at the end, lost_lock never set |
| temperature_ramp_spread_up, temperature_ramp_spread_down | as above on tables whose 105 C line is 0.75 of the 0 C line | locked at the end, at least one range step, lost_lock never set |
| reset_during_search | rst_n for 8 cycles at the third search trial | locked, search kept the expected band |
| step_2.0_to_2.2ghz_tracked, step_2.0_to_2.2ghz_relock | locked at 2.0 GHz, reference stepped to 2.2 GHz, tracking on or off | locked again, through a range step or through lost_lock and auto_relock |
| step_2.0_past_fast_edge_tracked, step_2.0_past_fast_edge_relock | as above, with T stepped halfway between the locked band's fast edge and the next faster band's | as above |
| step_1.6_to_2.0ghz_tracked | locked at 1.6 GHz, reference stepped to 2.0 GHz, CTRL at its reset value | locked again by either path |
| reference_settle_1.6ghz, reference_settle_2.0ghz, reference_settle_2.4ghz | the bias reference starts at 0 V at edge 0 and settles with tau_ref = 0.3 us, and reset is released after 16 cycles as usual | locked in the band a settled search keeps, from a cycle no later than 2 us plus 800 cycles (4000, 4800 and 5600 cycles), and still locked 800 cycles after that |
| harmonic_while_locked | locked on band 15 at T equal to its delay in the middle of the window, then T stepped to the line over 2.2 | locked falls within 4 samples out of lock, lost_lock, then locked again on another band, no relock_fail; harmonic_seen printed only |
| settle_raised_while_locked_relock, _tracked, and the same with past_fast_edge_ | locked at 2.0 GHz, SETTLE written 4096, reference stepped to 2.2 GHz or past the locked band's fast edge 100 logic cycles later, tracking off or on | locked falls within 4 samples out of lock in a row, by lost_lock (tracking off) or a range step (on); the next lock comes at least 4096 logic cycles after its release |
| early_stuck_settle32, early_stuck_settle4096 | early held at 1 as the logic reads it, from reset, at SETTLE 32 or 4096 | relock_fail within 4 (589 + SETTLE) logic cycles, exactly four closes, search_done and lost_lock seen, never locked, parked at mid-rail |
| early_intermittent_short, early_intermittent_long | early held at 1 for 1000 of every 3000 or 7000 reference cycles | short: locks that never hold 1024 logic cycles, relock_fail; long: five or more losses of lock, no relock_fail |
| harmonic_short_of_2t_2.4ghz | search at 1.6 GHz (band 12), reference stepped to 2.4 GHz as the detector is armed, so the line is pulled long; pump held off once the line passes 1.75 T | first close ends within SETTLE + 16 samples of its release, with the line between 1.75 and 2 T, s3 and early read and s2 not; harmonic_seen and lost_lock; locked again on the band a search at 2.4 GHz keeps, no relock_fail |
| harmonic_slow_rail_1.6ghz | at 1.6 GHz, the reference jumps to 2.0 GHz as the detector is armed and comes back once the line passes 1.4 T, so the line rails at its slow end | first close ends within SETTLE + 16 samples, pinned below the range_lo trip with s3 and early; harmonic_seen and lost_lock, no band step; locked again on the band the search keeps |
| harmonic_slow_rail_every_close | the same at every close | relock_fail after exactly four closes, within four restarts of SETTLE + 16 samples, no band step, never locked, parked at mid-rail |
| harmonic_slow_rail_hold | the same with auto_relock = 0 | HOLD after one close with harmonic_seen and lost_lock, never locked |
| reference_4ghz_search_at_2t | T = 250 ps, where the first search trial (band 8) is 2.04 T at the search tap | search_fail after the retry, harmonic_seen never set, the loop never closed |
| pulled_long_under_4t3_forced_band | at 2.0 GHz, band 6 forced, one band faster than the search keeps, whose slow rail is 1.24 T; the reference jumps to 3.0 GHz as the detector is armed and comes back once the line passes 1.1 T | the first close pinned between T and 4/3 T below the range_lo trip, with late and without s3, and ended by its wait (at least SETTLE + 512 cycles); lost_lock without harmonic_seen or a range step; locked again on band 6 |
| step_1.6_to_2.2ghz_range_hi_with_s3, step_1.6ghz_to_rail_between_s3_and_early | locked at 1.6 GHz (band 12), tracking on, reference stepped to 2.2 GHz, or to the period that puts band 12's fast rail midway between s3's trip (4/3 T and 8/3 of the sense offset) and the line at which tap 8 wraps round to read early (3/2 T less the early window), 2.52 GHz on the tt fit | the first band change is a step down by one, taken on a sample that reads s3 and range_hi; range_step_seen; locked again by any path |
| settle0_lock_1.6ghz, settle0_lock_2.0ghz, settle0_lock_2.4ghz | SETTLE written 0, then a soft reset | locked on the band the search keeps after a single close, no range step, no lost_lock |
| step_10pct_at_fast_end_1.6ghz, step_10pct_at_slow_end_1.6ghz | locked at 1.6 GHz, tracking on; the line drifts by 5e-5 of its delay a reference cycle until vctrl is 2 mV inside range_hi's or range_lo's trip, holds for 50 logic cycles, and the reference steps to 1.76 GHz | still locked on the same band before the step; at the end locked on a band that reaches T (with the drift), no relock_fail; the path (band steps, lost_lock, a new search) is printed |

The overlap tables are derived from the fitted ones. Each band keeps its own curve and is shifted as a whole, band 0 in place, so that its slow edge (comp_lo) overlaps the next band's fast edge (comp_hi) by the given share of the narrower span, the measure of the delayline bench. Shifting keeps the delay gain of the fit. The temperature ramp is far faster than any real one (105 C in 10 us at 2.0 GHz), which only makes it harder for the logic to follow. On the fitted tables the line hardly moves with temperature near the fast edge, where the search puts the lock point, so the ramp may need no band step at all. The spread tables make the line 25% faster at 105 C than at 0 C at every band and vctrl, the move that the design review expected from a beta-multiplier with a plain resistor, so the logic must step the band to hold lock.

The harmonic cases make the armed detector pair a period late. The reference moves as the detector is armed, to a period shorter than the closing line by more than the 35 ps reset pulse, and the detector then pulls the line towards 2 T. The model's detector gets there, but on the macro the duty stage's latches stop passing edges near 1.9 T, so the harness holds the pump off once the line passes 1.75 T, and the line stops near 1.82 T with tap 8 about 75 ps early. At 1.6 GHz no close leaves the line far enough over T, so the reference jumps to 2.0 GHz for the pull and comes back (failure note "rtl cases: pulling the model's loop long after a close").

The case of a loop pulled long under 4/3 T uses the same pull on a forced band. A band one step slower than the search keeps reads long at the search tap and fails the forced band's own check, so we force the band one step faster (band 6 at 2.0 GHz), where T sits in the slow half of the window and the slow rail is 1.24 T. Its line pins there with late set and s3 clear, which is the reading a real range_lo never has. The cases of range_hi with s3 need a line still over 4/3 T at its fast rail, which no locked band reaches after a step inside 1.6 to 2.4 GHz on the tt fit, so the 1.6 to 2.2 GHz step is a listed miss and the step to 2.52 GHz carries the rule (failure note "rtl cases: range_hi never reads with s3 after a step inside 1.6 to 2.4 GHz").

The 10% steps at 1.6 GHz go up in frequency, because 1.6 GHz is the bottom of the range. After a drift to the fast end (vctrl 0.416 V, the line at 1.024 of its delay), the step to 1.76 GHz takes two band steps, 12 to 11 to 10, with no loss of lock and no new search. locked falls at the first step and is set again 377 reference cycles after the reference step, on band 10 at vctrl 0.415 V. After a drift to the slow end (vctrl 0.278 V, the line at 0.725 of its delay), the step only moves vctrl up the window, to 0.320 V, with no band step, and locked never falls. Neither case needs a relock, and neither new band closes long. The same holds on the logic before the range rule changed (commit daa142a).

A case whose check fails stays in the list with FAIL and its detail. With the deliberate search decision slip applied to a copy of the tree, the search keeps the wrong end of the bands, so every case that must lock fails, and so does reference_too_fast. With the deliberate slip that keeps the sequencer in INIT (tests/faults/sequencer_stuck_init.patch, applied by tests/test_rtlbench.py to a copy), every case fails, the three negative ones included, which on the cases before this change had passed.

## Results

The figures below are from the rtl bench (`signoff sim signoff/horvek.toml rtl`, commit 78f06dc) on model/params_tt.txt as fitted at tt on the schematic of commit dde9ecd. They are model runs around the Verilated logic. The fit was then made again on the circuits of the commit that lightened the spare reset wires and the sense copies (a33aaa6), which moved no table by more than 0.1%, and the rtl bench on it reads the same 53 cases, no failure and the same 6 listed misses (`signoff sim signoff/horvek.toml rtl`, the commit that carries the new fit).

| Figure | Value |
|---|---|
| cases | 53 |
| failures | 0 |
| known_misses | 6 |
| unknown_outputs, reset_mismatches (Icarus reset test) | 0, 0 |
| band kept at 1.6, 2.0 and 2.4 GHz | 12, 7, 6 |
| locked from the start of reset at 1.6, 2.0 and 2.4 GHz | cycle 443, 443, 443 |
| static phase error at lock, 1.6, 2.0 and 2.4 GHz | 0.66, 0.45, 0.67 ps |
| dead and reversed pump: relock_fail at | cycle 9775 (bound 10 016), four closes, no range step |
| forced band out of reach: search_fail at | cycle 3371, after 3104 cycles at mid-rail |
| early bit stuck: relock_fail at, SETTLE 32 and 4096 | cycle 9760 (bound 10 000) and 74 796 (bound 75 024), four closes each |
| SETTLE raised to 4096 while locked, step past the fast edge: locked fell after | 4 samples out of lock (lost_lock), 2 with tracking (a band step) |
| loop pulled long at 2.4 GHz (line 1.82 T) and pinned at 1.6 GHz (1.47 T): first close ended after | 160 reference cycles each (SETTLE + 8 samples), relocked at cycle 863 on bands 6 and 12 |
| loop pulled long at every close: relock_fail at | cycle 1696 from the release of reset, four closes |
| band 6 forced at 2.0 GHz, pulled long to its slow rail (1.24 T, late, no s3): first close ended after | 2176 reference cycles (SETTLE + 512), no band step, relocked at cycle 2707 on band 6 |
| step from 1.6 to 2.52 GHz: first band change | a step from band 12 to 11 on a sample with s3, range_hi and late; the new band closes long, relocked at cycle 1279 on band 4 |
| SETTLE 0: range_hi read after the release at 1.6, 2.0 and 2.4 GHz | 1, 1 and 2 samples; one close each, locked 320, 320 and 324 cycles after the soft reset |
| 10% step at 1.6 GHz after a drift to the fast end and to the slow end | two band steps (band 10, locked again 377 cycles after the step), and none (lock held) |
| CPU time, harness build included | 21 s |

Five of the six known misses are cases that the refit made fail, each listed in horvek/rtlbench.py with its reason. The steps from 2.0 to 2.2 GHz, with tracking on and off and after a SETTLE write, no longer need a band step, because band 7 reaches 454.5 ps at vctrl 0.404 V, inside the window. The cases that step past the locked band's fast edge carry those checks now. reference_settle_2.0ghz ends locked on band 8 at vctrl 0.413 V, about 5 mV under range_hi, where a settled search keeps band 7, so range tracking has no flag to act on. Band 8 reaches T inside the window, which is what the datasheet promises for an early release, and the case's demand for the settled band is stricter than that. The sixth, step_1.6_to_2.2ghz_range_hi_with_s3, asks for a band step on range_hi read with s3, which no step inside 1.6 to 2.4 GHz produces on the tt fit (section "rtl bench cases" above).

The case step_1.6_to_2.0ghz_tracked first failed and found a fault in the logic: after a large reference step one band step left the line longer than T at the closing tap. The logic now checks that the line reads short before it arms (see the failure note "Logic: a band step after a large reference step closed on the wrong edge").

## Fitting the tables

The characterisation (horvek/characterise.py) makes a parameter file for one corner from block runs of the schematic at that corner, through the same netlist that signoff simulates. In CI two ngspice workers share the runs, one thread each, and the environment variable HORVEK_WORKERS sets another count (1 for a run on one core).

| Parameter | Run |
|---|---|
| delay tables | the line fixture running at 2.0 GHz, vctrl ramped over 0.34 to 0.66 vdd, one delay a cycle, in bands 0 to 12 at the corner's own temperature and in a slower band once a model run reads it (13 to 16 runs; in the agreement bench only the bands the search tries, and in `fit` all 16), and for the parameter file of the rtl bench also in bands 0, 7 and 15 at 0 C and 105 C (6 runs) |
| bias_tau | a 10 mV vctrl step into the bias generator, time for the line's bias to cover 63% of it |
| iup, idn, ladder | the pump with its own switch drive held on, currents over the same grid, and each preset tap read back |
| reset_pulse | the real detector driving the real pump, time both switches are driven on |
| sense_offset, window_early, window_late | a data clock slightly slower than buf0s walks tap 8 past the s8 flop, and the window pair, at the macro's loads |
| comp_lo, comp_hi | each comparator on a 200 fF copy of vctrl, stepped across its tap one step a logic cycle, on the pump's ladder alone |
| filter_c | read from the netlist, with the corner's cap_scale |

On a ramp the bias lines lag vctrl, so each delay is given the static vctrl that its edge saw, read back from vbn and vbp at each stage's transit (see the failure note "Model fit: delay against a ramped vctrl"). Every ramp and held run at a temperature starts from one operating point of the line deck solved at that temperature, given as .nodeset lines (see the failure note "Operating point: gmin stepping took a third of every short run"). A natural cubic spline through the delays gives the table on the grid, and a second run with vctrl held at the search tap checks it (table_check_ps, under 0.1 ps at tt). Slow bands at 0 C can lose their first pulses low in the window at ss, and there the table is extended linearly and the bench prints how many points it extended (table_extended_points).

The tables at 0 C and 105 C only serve the rtl bench's temperature ramps, so they are scaled from the corner's own table rather than run band by band. Bands 0, 7 and 15 are run at each of those temperatures, with the bias weight found in the one of them nearest the band the search keeps. In every band and at every grid point the ratio of the delay there to the delay at the corner's own temperature is interpolated linearly in band between the three, and the corner's table is multiplied by it. The ratio moves slowly (0.99 to 1.07 at 0 C and 0.86 to 1.04 at 105 C at tt), where the delay itself does not interpolate well in band, so every band is still run at the corner's own temperature. The checks below were made on the tables of model/params_tt.txt as the model bench wrote them at tt before this change, from all 48 runs (model fits of the schematic). No figure of the model or agreement bench reads these tables, so both benches fit the corner's own temperature only, and the other tables are made by `python3 -m horvek.characterise fit --out FILE` in the environment of a signoff run at the corner.

| Shortcut tried on the tt tables | Largest error against the run band | Kept |
|---|---|---|
| 0 C and 105 C scaled from bands 0, 7 and 15 | 1.21 ps (0 C), 1.00 ps (105 C) | yes |
| the same from bands 0 and 15 only | 2.05 ps, 3.00 ps | no |
| the same from bands 0, 5, 10 and 15 | 0.82 ps, 0.90 ps | no, one run more a temperature for 0.4 ps |
| corner table linear in band between bands 0, 1, 2, 4, 8 and 15 | 5.7 ps | no |
| corner table as the sum of each bit's own step | 25.5 ps (band 15) | no |
| corner table quadratic in the summed bit steps, fitted to band 15 | 5.3 ps | no |

Adjacent bands are 14 to 27 ps apart at the search tap, so an error of 5 ps in the corner's table could move the band the search keeps. Two cheaper ramps were also tried on band 10 at tt against the ramp as it stands (maximum step 4.7 ps, eight samples). A 9.7 ps maximum step moved the table by 1.7 to 2.5 ps for 37% less CPU time, and six samples instead of eight moved it by up to 2.6 ps, so both were left out. On the two-device stacks, band 6 at tt was tried again against the same ramp. Seven samples moved its table by up to 4.2 ps at the ends of the grid, so the ramp keeps eight. A 5.9 ps step moved it by at most 0.29 ps for 15% less CPU time, and 6.9 ps by up to 0.76 ps for 26% less. In the agreement bench at tt the 5.9 ps step made the line at the search tap 0.35 ps longer, the run's period moved with it, and step_error_pct rose from 16.9% to 17.7%, so the step stays at 4.7 ps.

The model bench then runs the harness: from reset with a 90 degree error at 1.6, 2.0 and 2.4 GHz for the lock time (horvek.measure.loop_lock on the trace, see "Lock time, range steps and comparator offsets" below), and at 1.6, 1.8, 2.0, 2.2 and 2.4 GHz from a line 4 ps short in the band the search keeps there for the bandwidth. The bandwidth is the -3 dB frequency of the closed-loop transfer that horvek.measure forms from the error's step response not the g formula. The transfer is that of the response's first difference (scipy.signal.freqz on a grid of 30.5 kHz at 2.0 GHz), and the crossing is found on the transfer itself between the two grid points around it (scipy.optimize.brentq). model/params_tt.txt is the tt file that the rtl bench uses, made by `fit` at tt on the schematic of commit a33aaa6 and stamped with the sha256 of circuits/*.sp as the fit began. A ramp that swallows edges between two that went through (band 15 at 0 C at tt, under about 0.4 vdd) is taken as a line over 1.4 periods is, and its table continues below the ramp (failure note "Model fit: band 15 at 0 C swallowed its pulses at the slow end").

## Lock time, range steps and comparator offsets

The figures in this section come from the model bench at each corner (`signoff sim signoff/horvek.toml model --corner tt --at temp=25`, `--corner ss --at temp=105` and `--corner ff --at temp=0`, on commit dab7ff3), so they are model runs on tables fitted to the schematic in the same run. Those runs took 417, 456 and 492 CPU s in all, of which the runs below take under 2 s. The tt run made again on commit 9dd4354, whose bench only adds two checks, printed the same figures.

### Lock time

lock_cycles is the later of two cycles, both counted from the start of reset: the first from which the logic's locked stays set (lock_cycles_logic), and the first from which the phase error stays within 1% of T to the end of the run (lock_cycles_settled). The run lasts 1500 cycles, and at least 256 of them must follow the later of the two. A run that ends sooner gets no lock figure, so its row reads as not met. The bench prints all three at 2.0 GHz, and with _1600 and _2400 in their names at 1.6 and 2.4 GHz.

| Corner | lock_cycles at 2.0, 1.6, 2.4 GHz | lock_cycles_logic | lock_cycles_settled |
|---|---|---|---|
| tt | 443, 443, 443 | 443, 443, 443 | 296, 292, 296 |
| ss | 443, 443, 443 | 443, 443, 443 | 301, 295, 298 |
| ff | 443, 491, 443 | 443, 491, 443 | 291, 338, 294 |

The logic's counts set the figure everywhere. The logic releases the preset at cycle 284, and the error is inside 1% of T about 10 cycles later, while the settle count and the 8 in-lock samples hold locked back to cycle 443. So the loop could be a good deal slower before lock_cycles moved. On the committed tt fit at 2.0 GHz (`--pump-scale`, tests/test_model.py) a fifth of the pump current makes the error take 58 cycles after the release instead of 10, and lock_cycles_settled goes from 294 to 342 while lock_cycles stays at 443. The loop's own settling passes the logic's count at about a fourteenth of the current (453 cycles at 0.07). At a twentieth, vctrl is still above range_hi when the settle count ends, the band steps down once, and the logic reads locked at 615 with the error settled only at 749, so lock_cycles reads 749.

### Range step while locked

With track_enable set, a range flag steps the band while the loop is locked. The logic clears locked and presets vctrl to the closing tap in the new band, which makes the line short of T, and then closes the loop again as it does after the search. Every phase jumps and settles again.

The bench locks the model at 2.0 GHz from reset and then lets the line drift with `--range-step`. Every delay is scaled by 1 + r n on the n-th cycle of the drift, with r = +10 ppm (the line slowing, so vctrl climbs to range_hi and the band steps down) or -10 ppm (the line quickening, down to range_lo and a band up). After the step the drift goes on for 1000 cycles. The bench fits the corner's own temperature only and has no delay coefficient of its own, so the rate is an assumption. It is 2% of the line a microsecond at 2.0 GHz, far faster than a die heats, yet slow beside the loop, so the figures hardly depend on it. On the fit of the tt run below, 2 and 50 ppm a cycle move its excursions by under 1 ps. While the line drifts, the error stays within about 1 ps of its value at lock, as the pump's mismatch changes along the window. For scale, the committed tt fit (an older line) has band 9 at 0.58 vdd 4% slower at 0 C and 8% faster at 105 C than at 25 C, and lower in the window the line moves more with temperature.

Phase k leaves k D_n / 8 after reference edge n, so its excursion is the largest value of k (D_n - D_lock) / 8 after the step, with D_lock the mean delay over the 8 cycles before locked fell (horvek.measure.range_step). Phase 8 moves the most and phase k moves by k / 8 of that. The relock time is counted from the first cycle in the new band, as lock_cycles is counted from reset.

| Corner | Band at 2.0 GHz | range_hi step: drift, band, phase 8 excursion, relock | range_lo step: drift, band, phase 8 excursion, relock |
|---|---|---|---|
| tt | 7 | +13.6%, 6, -65.5 ps, 195 cycles | -21.1%, 8, -133.8 ps, 195 cycles |
| ss | 6 | +6.0%, 5, -39.4 ps, 195 cycles | -16.1%, 7, -87.1 ps, 195 cycles |
| ff | 10 | +9.2%, 9, -53.8 ps, 195 cycles | -28.1%, 11, -175.5 ps, 195 cycles |

The bench prints these as range_step_hi_* and range_step_lo_*, the larger of the two as range_step_excursion_ps and range_step_relock_cycles, and every phase's move for the larger one (at ff: -21.9, -43.9, -65.8, -87.8, -109.7, -131.6, -153.6 and -175.5 ps for phases 1 to 8). The step to a slower band is the larger one, because the line has drifted faster by the time range_lo trips, and the closing tap of the next band is faster still. At ff it moves phase 8 by 35% of the period. The relock takes 195 cycles at every corner. That is the logic's CLOSE, ARM, settle count and 8 samples, and the error itself is back within 1% of T after 43 to 58 cycles. The phases are not usable from the step until locked is set again.

### Comparator offsets

range_hi's trip sits 0.02 vdd above the search tap. The search keeps a band whose line reads short at the search tap, and a line reads short up to the sense offset past T, so the lock point of the band's fastest reference lies above the search tap by up to the sense offset over the delay gain, a few mV under range_hi. The bench therefore runs from reset with range_hi's trip 4 sigma low and range_lo's 4 sigma high, at the tap plus the mean offset less or plus 4 sigma of the mismatch bench's runs x1 to x3 ("Mismatch bench", section "Whole macro mismatched, pump with matched cascode gates"). The references cover the band that the search keeps at 2.0 GHz. Its fastest and slowest references are found by bisection on the search's own decision (to about 0.01 ps), and 9 references are spread evenly between them. The lock margin is each trip less the lock vctrl without offsets, at the fastest reference for range_hi and the slowest for range_lo.

| Corner | Trips, range_lo and range_hi | Band, references | range_hi margin at the fastest reference, without and with the offset | range_lo margin at the slowest | References stepped, steps | Lock, worst |
|---|---|---|---|---|---|---|
| tt | 0.2940, 0.4012 V | 7, 448.4 to 504.8 ps | 7.7, -8.7 mV | 70.7 mV | 2 of 9, 1 | 615 cycles |
| ss | 0.2815, 0.3790 V | 6, 473.5 to 513.8 ps | 2.2, -14.0 mV | 64.2 mV | 3 of 9, 1 | 615 cycles |
| ff | 0.3067, 0.4227 V | 10, 471.0 to 500.1 ps | 10.4, -5.5 mV | 100.8 mV | 3 of 9, 1 | 615 cycles |

At each corner the fastest two or three references lock above range_hi's shifted trip. The logic then steps the band down once after the settle count, locks in the faster neighbour, whose lock point lies far below the trip, and reads lock_cycles 615. Every other reference locks in its own band at 443. So every case locks within the 800-cycle row, with a single step, and the project row lock_time_comparator_offsets holds the worst at every corner. Note that at ss the margin at the band's fastest reference is 2.2 mV before any offset, so a small offset is enough to step the band there. The range_lo side has 64 mV or more, because the search puts every lock point in the upper part of the window.

## Agreement with the transistors

The agreement bench fits the model again (no result is shared with the model bench), at the corner's own temperature only since nothing in it runs at another, and only in the bands that the search tries at 2.0 GHz (see "Shorter fits and ripple lead" below). It then runs the corner's whole transistor macro in the band the model's search keeps at 2.0 GHz. A line that opens 25 ps long or short cannot be armed directly on transistors, because the first tap 8 edge after arming must lead the next reference edge by 35 to 45 ps before the detector takes it (see the failure note "Agreement run: a 25 ps start cannot be armed directly"). So the run closes the loop as the logic does, armed while preset holds vctrl on the search tap, and picks the reference period at which the model's line at that tap is 25 ps shorter than T. The search tap is then the model's lock voltage offset by 25 ps of delay. The macro deck is the loop bench's own, with the search tap as the preset level. The model starts the same way at the same period, and the bench compares the two errors cycle by cycle, each less its own final value (the mean of the last 8), and prints the largest difference as a share of 25 ps (step_error_pct). The model runs first, and the transistor run is made as long as the model needs to settle with twice the margin that the comparison asks for (its last 8 cycles within 1% of the step), 24 to 48 cycles in steps of 8. The bench prints that count (agreement_cycles). The comparison ran over 40 cycles before. On the 40-cycle record of an agreement run at tt on earlier blocks (17.54%) the first 32 cycles gave 17.68%. On the two-device stacks 24 cycles read 16.88% against 16.92% at tt (band 6), but at ss (band 4) the model's error still moved 0.48 ps over the last 8 of 24 cycles, just inside the 0.5 ps (2% of the step) that the comparison takes as settled. With the 340 fF filter the loop at ss is slower again, and 32 cycles failed that test there (agreement bench at ss, schematic), so the bench compared 48 cycles at every corner until the run length followed the model.

At tt (`signoff sim signoff/horvek.toml agreement --corner tt`, schematic against the model) the search keeps band 10, the run is at 1.958 GHz, and both errors open at -25.0 ps. The largest difference is 9.2% of the step over the 32 cycles compared now, and it was 9.1% over 40 cycles in the CI run of commit 291f625 (row at most 20%). At ss it was 12.4% over 40 cycles (band 6). The transistor loop starts a little slower than the model (decay ratios 0.96 and 0.89 over the first two cycles, against 0.89 and 0.84) and then runs at about 0.78 a cycle in both. Without the bias lag (bias_tau) the model took 17.4% at tt, because the line's bias covers 63% of a vctrl step only after 0.56 ns (tt) and 0.88 ns (ss). The model settles 0.7 ps short of T where the transistors settle within 0.1 ps, since its pump carries no switch charge. The comparison takes each error less its own final value, so that offset does not count.

![Model against transistors on the agreement step at tt](../plots/agreement_tt.png)

## CPU time

A first round of cuts (22 line ramps in place of 48, 32 compared cycles in place of 40) took the model bench from 11 to 15 CPU min a corner in the CI run of commit 291f625 to 487 s at tt, and the agreement bench from 18 to 22 min to 650 s, on the line before the two-device stacks.

The line ramps set the time of both benches, 12 to 17 CPU s each on the two-device stacks, and the sense walk, the comparator staircase, the detector run and the held-vctrl runs (about 7 s each) come on top. The agreement bench adds its transistor run, about 200 CPU s at tt over 32 compared cycles. CPU time on these machines grows by a third or more when every core is busy, so CPU figures are only compared between runs made at the same load, with one worker (`HORVEK_WORKERS=1`, schematic).

The second round of cuts changed the benches as follows.

| Change | Bench | Check | Kept |
|---|---|---|---|
| 0 C and 105 C tables left to `fit` | model | no figure of the bench reads them | yes |
| sense walk at a 2.5 ps step (1.5 ps before) | model, agreement | offset 8.52 against 8.51 ps, both windows 0.3 ps longer, 23.8 against 34.7 CPU s | yes |
| detector run at a 2 ps step (1 ps before), ended after the last cycle it measures | model, agreement | reset pulse 55.34 against 55.17 ps and 6.6 against 11.6 CPU s for the step alone, the shorter run reads the same | yes |
| 24 compared cycles (32 before) | agreement | 16.88% against 16.92% on the same record at tt, but the model's tail barely settled at ss | no |
| sense walk in 3 ps steps over 18 cycles | model, agreement | offset moved by 1.5 ps | no |
| seven ramp samples, a 5.9 ps ramp step | model, agreement | see the checks above | no |
| transistor run of the agreement at a 4.3 ps step | agreement | opening error -23.68 against -24.54 ps, 12.4% against 16.9% | no |

These checks were made at tt on block runs of the schematic (band 6 for the line). The figures that the model and agreement benches print came out as follows (model runs on tables fitted to the schematic, and for step_error_pct the schematic macro).

| Figure | tt before | tt after | ss after |
|---|---|---|---|
| lock_cycles, lock_cycles_1600, lock_cycles_2400 | 443, 443, 443 | 443, 443, 443 | 443, 443, 443 |
| bandwidth_mhz | 128.93 | 128.71 | 72.76 |
| bandwidth_min_mhz, bandwidth_max_mhz | 119.04, 128.93 | 119.06, 128.71 | 64.86, 72.76 |
| step_error_pct | 16.92 | 17.68 | 15.90 |

The tt after figures are from the model bench as it stands. The two step_error_pct figures after are from agreement runs with a cut since taken back, the 5.9 ps ramp step at tt and 24 compared cycles at ss, and the ss figures from the second of them. At ss neither bench ran through before this round: one ramp ended too early and one band's held edges read out of order (see the failure notes "Model fit: a slow band's ramp ended too early at ss" and "Model fit: the first held edge of a slow band read a higher vctrl at ss").

CPU seconds with one worker follow. The before figures at tt are from the block runs of an agreement run on a lightly loaded machine, with the six 0 C and 105 C ramps and their two held runs taken at about 14 and 7 s each as at ss, and the after figures take the same runs less the cuts above.

| Bench | Before at tt | After at tt |
|---|---|---|
| model | about 440 s | about 325 s |
| agreement | 546 s | about 530 s |

The model bench now runs the same fit as the agreement bench. Its 16 ramps at the corner's own temperature take about 250 s of the 325 s, so a model bench of 5 min in CI needs a cheaper line table, which neither a coarser step nor fewer samples gave without moving the agreement figure or the table ends. The agreement bench keeps its transistor run of 200 s at tt.

The loop bench (`python3 -m horvek.loopbench` in the environment of a signoff run, schematic) then read its static figures over 16 cycles and led the jitter window by 20 ns. Both versions were run side by side at tt (band 6) and gave the same settling (14 cycles), power (0.6408 mW) and jitter (6.493 ps), a static error of 0.275 ps against 0.271 ps, and 981 against 973 CPU s, so the shorter static window pays for the longer lead. At ss (band 4) it locks after 20 cycles with a static error of 0.302 ps against 0.306 ps, the same power (0.5803 mW), and a jitter of 8.95 ps against 9.22 ps, which the longer lead explains (see the failure note "Loop bench: the first ripple period reads low"). Of the 709 CPU s of the earlier version at ss on a lightly loaded machine, the band trials took 47 s, the run up to the static window 183 s (about 50 s of it the operating point and the first 2.45 ns), and the static window and the ripple 479 s, about 10.3 s a nanosecond.

### Shorter whole-macro runs

The whole-macro runs set most of the CPU of the loop and agreement benches, so the third round shortened them and left the block fit alone. At ss the loop bench spent 770 of its 795 CPU s in 66.75 ns of the macro, and at tt the agreement bench spent 337 of its 580 CPU s in its 48-cycle run (`signoff sim signoff/horvek.toml BENCH --corner C` on commit 06658f9, the agreement bench with HORVEK_WORKERS=1, schematic, with 4 to 9 of the machine's 8 cores busy). The runs with the cuts were made on the working tree on that commit.

The loop bench now starts its jitter window 6 ns after the ripple instead of 20 ns. We read the jitter for every lead from the record of the 20 ns run at ss, where the loop is slowest (band 6, schematic). That record is kept as a test case (tests/cases/loop_ripple_edges_ss.txt).

| Lead after the ripple's onset | jitter_pp_ps at ss |
|---|---|
| 0 to 1 ns | 5.413 |
| 2 ns | 5.752 |
| 3.5 to 13.5 ns | 6.164 |
| 15 to 20 ns | 5.921 |

A window that starts early misses the first trough, and one that starts inside the next 10 ns still holds some of the loop's answer to the onset. The 6 ns lead is clear of the low readings and reads 4.1% high at ss, which errs on the side of the limit. The test on that record requires the lead to read no lower than the 20 ns lead and at most 5% higher. At tt the 6 ns run reads the same figures as the 20 ns run of the CI run of commit 12e12de.

| Figure | tt, 20 ns lead (CI, 12e12de) | tt, 6 ns lead | ss, 20 ns lead | ss, 6 ns lead |
|---|---|---|---|---|
| band, settle_cycles | 8, 24 | 8, 24 | 6, 32 | 6, 32 |
| static_error_ps | 0.04 | 0.041 | 0.959 | 0.959 |
| power_mw | 1.059 | 1.0589 | 0.9352 | 0.9352 |
| jitter_pp_ps | 3.69 | 3.689 | 5.921 | 6.164 |
| macro run, simulated and CPU | 62.75 ns | 48.75 ns, 600 s | 66.75 ns, 770 s | 52.75 ns, 690 s |
| bench cpu_s |  | 644 | 795 | 734 |

The ss run with the 6 ns lead ran `python3 -m horvek.loopbench` in the environment of the signoff run at ss, because `signoff sim` of the loop bench at ss also runs the doubled-wire row. It is the same run as the one with 20 ns up to where it stops, so every figure but the jitter is the same. At ff the 6 ns run (band 12, 18 settle cycles, the same way outside signoff) read a static error of 0.383 ps, 1.3435 mW and 3.118 ps, where the CI run of commit 12e12de read 0.38 ps, 1.344 mW and 3.12 ps, in 45.75 ns of the macro and 492 CPU s. Its CPU seconds a simulated nanosecond rose from 11.5 to 13.1 with the machine's load, so the 14 ns saved are worth about 160 CPU s a loop run at the rate of the 20 ns run.

With `--no-ripple` the loop bench stops after the static window and prints no jitter figure, for a row that reads only lock, static error or power, such as the lock with every wire load doubled at ss. Run that way at ss with cwire at 0.3 fF (outside signoff, in the environment of its ss run with the header's cwire doubled) it kept band 6, settled in 30 cycles and read locked = 1, a static error of 0.463 ps and 0.9660 mW, in 280 CPU s, where the run with the ripple part goes on for another 26 ns of the macro.

The agreement bench runs the model first and makes the transistor run only as long as the model needs to settle with twice the margin of the comparison, 24 to 48 cycles in steps of 8. On the 48-cycle record of the agreement bench at tt (band 8, kept as tests/cases/agreement_errors_tt.csv) the model qualifies at 32 cycles, and the first 32 cycles read 8.71% against 8.57% over all 48. The test on that record allows 0.25 points. At ss the model needs all 48 cycles, so that run is the one the bench made before.

| Figure | tt, 48 cycles | tt, 32 cycles | ss | ff |
|---|---|---|---|---|
| agreement_cycles | 48 | 32 | 48 | 24 |
| step_error_pct | 8.572 | 8.713 | 12.989 | 10.986 |
| macro run, CPU s | 337 | 181 | 308 | 180 |
| bench cpu_s | 580 | 460 | 563 | 426 |

The 32-cycle run at tt read the same 8.713% as the first 32 cycles of the 48-cycle record. At ff the model settles in 24 cycles, and the run read 10.99% where the CI run of commit 12e12de read 11.12% over 48 cycles.

KLU on the line ramps was also tried, on the band 8 ramp at tt. Five interleaved pairs of runs took 9.0 to 15.3 CPU s with KLU and 9.5 to 13.4 s without, so no saving could be told from the machine's load, and the ramps keep the default solver.

### Shorter fits and ripple lead

The agreement bench compares one band, so its fit no longer ramps the line in all 16. It ramps the bands that the four-step search tries at 2.0 GHz, one after another on one worker, and reads each against T at the search tap on its provisional table, as the full fit picks its band. The other worker runs the pump, detector, comparator and sense runs meanwhile. The parameter file then lists the bands it holds (`bands 8 9 10 12` at tt), the harness stops with "no delay table for band N" on any other, and the model runs at 2.0 GHz alone. If the model asks for a band that the search skipped, such as a range step while it locks, the bench ramps that band and runs the model again. The model bench kept the full fit until the third round below.

Each ramp is the same deck as in the full fit except where it stops, because a ramp's length follows the slowest delay known when it starts, and the extra edges at the held top of the ramp do not move the table. The pairs at tt and ss (`signoff sim signoff/horvek.toml agreement --corner C`, schematic against the model) read as follows. At tt the full fit ran on commit 9e54a1c and the searched bands on that commit with the change of d447cf2, and at ss the searched bands on commit 4413f3b and the full fit on it with 9e54a1c's horvek/characterise.py. The circuits and benches are the same in all four.

| Figure | tt, all 16 bands | tt, bands 8, 9, 10, 12 | ss, all 16 bands | ss, bands 4, 6, 7, 8 |
|---|---|---|---|---|
| band, agreement_cycles | 8, 32 | 8, 32 | 6, 40 | 6, 40 |
| bandwidth_mhz, lock_cycles at 2.0 GHz | 67.318, 443 | 67.318, 443 | 40.226, 443 | 40.226, 443 |
| table_check_ps, bias_weight_vbn | -0.1615, 0.64135 | -0.1615, 0.64135 | 0.1187, 0.66236 | 0.1187, 0.66236 |
| step_error_pct | 16.383 | 16.383 | 9.136 | 9.136 |
| bench cpu_s | 388.6 | 295.0 | 388.1 | 309.3 |

The searched bands' tables agree with the full fit's to the printed digit. table_extended_points reads 0 at ss with the searched bands against 15 with all 16, because the extended points belong to the slow bands that the search does not try. The agreement bench's step_error_pct with the searched bands must stay within 0.25 points of the full fit's, as for the shorter transistor run, and the test on these pairs (tests/cases/agreement_fit_pair_tt.csv and _ss.csv) checks that, and that the model at 2.0 GHz at tt needs no other band. The model bench with the change of d447cf2, which reorganises the full fit around the searched one, read the same figures at tt as the full fit above, in 266.2 CPU s, of which the comparator staircase at its 1 ps step took about 60 s.

The loop bench's jitter window now starts 4 ns after the ripple. We read the jitter for every lead from the records of the 6 ns runs, at tt on commit 21c4f92 (`signoff sim signoff/horvek.toml loop --corner tt --at cwire=1.5e-16`) and at ss and ff in the CI run of commit c670a91, kept as tests/cases/loop_ripple_edges_6ns_*.txt.

| Lead after the ripple's onset | tt | ss | ff |
|---|---|---|---|
| 0 to 1.25 ns | 3.154 | 5.083 | 2.554 to 2.740 |
| 2 ns | 3.329 | 5.570 | 2.778 |
| 3 ns | 3.403 | 5.910 | 2.778 |
| 3.5 to 6.25 ns | 3.438 | 6.055 | 2.778 |

Every lead from 3.5 ns on reads the 6 ns figure at all three corners, and 4 ns keeps half a nanosecond clear of the low readings. The 4 ns lead must read within 1% of the 6 ns lead, which the test on those records checks. The run at tt with the 4 ns lead (commit 9e54a1c) read every figure as before (band 8, 26 settle cycles, 0.142 ps, 1.0924 mW, 3.438 ps) in 352.4 CPU s against 357.8 s. The 2 ns it saves are 4% of the macro run, within the spread that the machine's load gives CPU time.

### Third round

The comparator staircase now holds the pump's ladder, its three resistors between vdd, ref_hi, ref_lo and ground, in place of the whole pump and the beta-multiplier. Nothing else in the pump touches ref_lo or ref_hi, and the thresholds read the same to 1e-7 V at tt, ss and ff, while the run fell from 78 to 13 CPU s at tt. The line decks of a fit start from a shared operating point, which took 1.6 CPU s off a 15.7 s ramp and moved it by 0.0003 ps. The model bench ramps bands 0 to 12 first and a slower band only when a model run reads it. At tt and ss none does, and at ff the 1.6 GHz search reads bands 13 to 15, whose tables then start from band 12's delay and moved bandwidth_max_mhz by 0.013 MHz. With the three cuts the model bench took 296 CPU s at tt against 427 s and 282 s at ff against 368 s, and the agreement bench 292 s at tt against 352 s, each run beside the version before the cuts (`signoff sim -j 1 signoff/horvek.toml BENCH --corner C`, schematic, commit 038deb8 against 83af5d7). The figures of each pair are in the failure note "CI: the whole run over its CPU budget".
