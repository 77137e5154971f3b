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

For a steady line this gives the decode of the architecture: s2 = 1 for D between 2 T and 4 T, s3 = 1 for 4 T / 3 to 8 T / 3, s5 = 1 for 0.8 T to 1.6 T, and s8 = 1 for T / 2 to T (and again for 1.5 T to 2 T). Every boundary moves by the offset (s8 still reads 1, short, for a line up to s longer than T). The window pair reads in lock for a tap 8 edge between s - w_early and s + w_late of buf0s. With the figures of model/params_tt.txt behind the results below (s = 5.3 ps, w_early = 41.0 ps, w_late = 37.9 ps, from the model bench's characterisation of the schematic at tt) that is -35.7 to +43.2 ps.

The range comparators compare vctrl with comp_lo and comp_hi. They decide on the falling edge of clk_logic and hold the decision for the next rising edge.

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
| `--bringup [--force BAND] [--polls N]` | the C bring-up routine of sw/ against the model and the logic, called four clk_logic cycles after rst_n rises; prints result, band, locked, search_fail, polls and cycles (see "Bring-up routine") |

With `--from-reset` or `--bringup`, `--reference-start R0` turns the reference option on with the reference at R0 times 0.5 vdd at edge 0, and `--reference-tau S` sets tau_ref (0.3 us if it is not given). With `--bringup`, `--step-ghz F --step-cycle N` moves the reference to F GHz from reference cycle N on.

The trace has one row a reference cycle: the controls in force, vctrl, D_n, e_n, the sense bits of edge n, the comparators on that cycle, and locked, search_done and search_fail. search_done is STATUS bit 1 as last read over the register port, which the harness polls whenever no other transfer is queued.

## rtl bench cases

The rtl bench (`python3 -m horvek.rtlbench`) builds the harness from source in its own folder, runs `--suite` on the committed tt parameter file and the Icarus reset test, and prints cases, failures and unknown_outputs. Each case prints one line with its outcome and what it saw. A lock is judged locked now, with the band reaching T inside the comparator window and |e| under 8 ps. Where the search runs, the band it closes on must also be the slowest band that reads short at the search tap, which we work out with the model's own sense flops.

| Case | Set-up | Expected |
|---|---|---|
| lock_1.6ghz, lock_2.0ghz, lock_2.4ghz | from reset | locked within 800 cycles, search kept the expected band |
| reference_too_fast, reference_too_slow | T at 0.85 of band 0 at the fast edge, or 1.15 of band 15 at the slow edge | search_fail within 1600 cycles, never locked |
| forced_band12_2.4ghz_harmonic, forced_band15_2.4ghz_harmonic | forced slow band at 2.4 GHz, where the line is well over T | never locked; rejected by the forced band's check or as a harmonic |
| pump_dead, pump_reversed | pump gain 0 or -1, T halfway between two bands' fast edges | never locked in 2400 cycles |
| forced_band_unreachable | the slowest band that stays 10 ps under T at the slow edge, forced, same T | never locked |
| overlap_10pct_*, overlap_20pct_* | tables with every adjacent overlap set to 10% or 20%, T 1 ps under one band's slow edge or 1 ps over the next band's fast edge | locked, search kept the expected band |
| search_tap_short_*, search_tap_long_* | T 0.01 ps over or under a band's delay at the search tap | locked, search kept the expected band |
| temperature_ramp_up, temperature_ramp_down | locked at 0 C, ramped to 105 C over 20000 cycles, then back | locked at the end, lost_lock never set |
| temperature_ramp_spread_up, temperature_ramp_spread_down | as above on tables whose 105 C line is 0.75 of the 0 C line | locked at the end, at least one range step, lost_lock never set |
| reset_during_search | rst_n for 8 cycles at the third search trial | locked, search kept the expected band |
| step_2.0_to_2.2ghz_tracked, step_2.0_to_2.2ghz_relock | locked at 2.0 GHz, reference stepped to 2.2 GHz, tracking on or off | locked again, through a range step or through lost_lock and auto_relock |
| step_1.6_to_2.0ghz_tracked | locked at 1.6 GHz, reference stepped to 2.0 GHz, CTRL at its reset value | locked again by either path |
| reference_settle_1.6ghz, reference_settle_2.0ghz, reference_settle_2.4ghz | the bias reference starts at 0 V at edge 0 and settles with tau_ref = 0.3 us, and reset is released after 16 cycles as usual | locked in the band a settled search keeps, from a cycle no later than 2 us plus 800 cycles (4000, 4800 and 5600 cycles), and still locked 800 cycles after that |

The overlap tables are derived from the fitted ones. Each band keeps its own curve and is shifted as a whole, band 0 in place, so that its slow edge (comp_lo) overlaps the next band's fast edge (comp_hi) by the given share of the narrower span, the measure of the delayline bench. Shifting keeps the delay gain of the fit. The temperature ramp is far faster than any real one (105 C in 10 us at 2.0 GHz), which only makes it harder for the logic to follow. On the fitted tables the line hardly moves with temperature near the fast edge, where the search puts the lock point, so the ramp may need no band step at all. The spread tables make the line 25% faster at 105 C than at 0 C at every band and vctrl, the move that the design review expected from a beta-multiplier with a plain resistor, so the logic must step the band to hold lock.

A case whose check fails stays in the list with FAIL and its detail. With the deliberate search decision slip applied to a copy of the tree, the search keeps the wrong end of the bands, so every case that must lock fails, and so does reference_too_fast.

## Results

The figures below are from the rtl bench (`python3 -m horvek.rtlbench`) on model/params_tt.txt, which the model bench wrote at tt from the schematic of the current blocks, run on the working tree with the reference_settle cases in. They are model runs around the Verilated logic.

| Figure | Value |
|---|---|
| cases | 27 |
| failures | 1 (reference_settle_1.6ghz) |
| unknown_outputs (Icarus reset test) | 0 |
| band kept at 1.6, 2.0 and 2.4 GHz | 13, 9, 6 |
| locked from the start of reset at 1.6, 2.0 and 2.4 GHz | cycle 443, 443, 443 |
| static phase error at lock, 1.6, 2.0 and 2.4 GHz | 0.91, 0.99, 0.96 ps |
| reference_settle at 2.0 and 2.4 GHz: first close, locked from cycle | band 11 and 8, cycle 2763 and 2287 |
| failures with the search decision slip | 19 |
| CPU time, harness build included | about 40 s |

The case reference_settle_1.6ghz fails with the logic as it stands and stays in as a listed miss. The early search reads band 15 short at the slow-edge check while the reference is about 0.21 V low, sets search_fail, and auto_relock never retries a search_fail, so the 512-cycle limit and the new search that C17 of the design review counts on are never reached (see the failure note "Logic: a search during the bias reference's settling ends in search_fail at 1.6 GHz"). At 2.0 and 2.4 GHz the search keeps a band two steps too slow and the loop locks on it, and range_hi then steps the band down one at a time as the reference settles. Those cases pass through tracking, not through the 512-cycle limit.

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

The model bench then runs the harness: from reset with a 90 degree error at 1.6, 2.0 and 2.4 GHz for the lock time (horvek.measure.lock_cycles on the trace), and at 1.6, 1.8, 2.0, 2.2 and 2.4 GHz from a line 4 ps short in the band the search keeps there for the bandwidth. The bandwidth is the -3 dB frequency of the closed-loop transfer that horvek.measure forms from the error's step response by FFT, not the g formula. model/params_tt.txt is the tt file that the rtl bench uses. The model bench wrote it at tt while it still ran the other temperatures, and `fit` at tt makes it again.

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
