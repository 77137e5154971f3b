# Loop bench with the logic in the loop

With `--logic` the loop bench runs the logic itself inside the transistor loop. horvek_ctrl, unchanged, is compiled by Icarus and runs in ngspice's d_cosim, clocked by the macro's own clk_logic (the divide-by-4 output). It reads the eight retimed sense bits from the transistors and drives band[3:0], preset, level[1:0] and arm into the macro, so the logic presets, arms, releases and sets locked from the transistors' own bits. The band still comes from the transistor search trials at the 0.58 vdd tap, as in the default run, and is handed to the logic as a forced band.

```
python3 -m horvek.loopbench --logic
```

The default command and the `harmonic` bench drive the macro from sources (the logic's flops as PWL sources), through the same driver pair and with the same loads on the bits as below, so the macro sees the logic's output stage in every mode of the loop bench. The `--logic` run costs 2.4 to 3.0 times the CPU of the default run (see CPU below), so it is not the command of the CI `loop` bench. It is the bench loop_logic of signoff/horvek.toml, which no row uses, so `signoff run` leaves it out; `make loop-logic CORNER=C` runs it.

## Wrapper

benches/loop_logic.sv (module horvek_loop_logic) holds horvek_ctrl and a small APB master that counts clk_logic rises. The band and the settle count are Verilog parameters, which the bench sets when it compiles the wrapper (`iverilog -P`). Every port is a single bit, because d_cosim maps one input vector and one output vector by position.

| Port | Direction | Macro net |
|---|---|---|
| clk_logic | in | clk_logic |
| s2, s3, s5, s8, early, late, range_lo, range_hi | in | the retiming flops' outputs |
| band0 to band3, preset, level0, level1, arm | out | the macro pins of the same name, through a driver |
| locked, search_fail | out | probe nets only |

The wrapper writes two registers after reset, SETTLE first and then CTRL, the order of the register map's bring-up, where SETTLE goes ahead of the CTRL write. Both land long before the release, and CTRL lands before rise 12, where the search takes force_band (see Timeline).

| Register | Written on rise | Value | Effect |
|---|---|---|---|
| SETTLE (0x0C) | 8 | 4 | four samples after the release are not judged |
| CTRL (0x00) | 10 | band << 4, force_band and track_enable set, auto_relock clear | the search is skipped, the band's two checks are kept, and a loss of lock stops in HOLD so that it is still visible at the end of the run |

The lock detector takes its own copy of SETTLE at each release of the preset, so the value written at rise 8 is the one it counts against from rise 45. SETTLE is 4 only to keep the run short. The closing tap (0.64 vdd) sits above the range_hi threshold, and range_hi reads 1 on the first sample after the release, but the logic judges range flags no sooner than 16 samples after the release whatever SETTLE is, and range_hi with early set (tap 8 early, as at the closing tap) never counts toward a step.

With auto_relock clear the logic counts no restarts, so relock_fail can't be set in this bench. The wrapper reads no register at all. The bench reads the sense bits on the macro's own nets and takes locked and search_fail from the wrapper's pins, so STATUS and SAMPLES (the register that holds the bits of the last rising clk_logic edge) play no part.

## Bridges and drivers

The bridges stand only at the logic's boundary. XSPICE gives every bridge and gate a 1 ns delay by default, so each one is set.

| Element | Setting | Reason |
|---|---|---|
| adc_bridge on clk_logic and the eight bits | threshold vdd/2 (in_low = in_high), 1 ps delay | no unknown state on the clock edge. The retiming flops change their bits a clock-to-output delay after each clk_logic rise, and the range comparators theirs after the fall, so the logic takes every bit as it stood before its edge |
| d_cosim | delay 20 ps | about a logic flop's clock-to-output |
| dac_bridge on the outputs | 0 to vdd, 20 ps edges | |
| driver on every macro input | two inverters (2 then 4 fins, lvt) on their own supply vlogic | a real source impedance and real edges into the band switch gates, preset and arm |
| load on every bit the logic reads | 0.6 fF and the wire load | about an ASAP7 flop's D or clock pin |

We tried the kit's own cells first. The kit's standard-cell SPICE netlists (asap7sc7p5t_28_R.sp and the L and SL variants) write their devices as M instances, which the OSDI BSIM-CMG models do not accept in ngspice ("model type mismatch"), and they carry no junction areas, so the drivers are our own pair.

The drivers and loads are the same in every mode of the loop bench. With sources the PWL sources drive the drivers' inputs (logic_band0 and so on) with 20 ps edges, where the bridges do here.

vlogic is a separate source at the corner's vdd without ripple. power_mw reads the vdd source alone, so it counts the analog blocks, the divider and the buffers as it did when sources drove the pins. The drivers' own current and the charge they put on the macro's input pins come from vlogic and are not counted, because they belong to the logic, as the sources' charge did before. The 0.6 fF loads on the bits and clk_logic are charged by the macro's own output stages from vdd, and are counted.

With the drivers in place of sources on the pins, the default run at tt (`signoff sim signoff/horvek.toml loop --corner tt --at cwire=1.5e-16`, schematic of commit 0143aed) moved very little against the CI run of commit 848f58b, whose sources drove the pins directly.

| Figure at tt | Sources on the pins | Through the drivers |
|---|---|---|
| Band, checks to settle | 7, 26 | 7, 26 |
| Opening error | -86.52 ps | -86.54 ps |
| Static error | 0.280 ps | 0.282 ps |
| Jitter with 10 mV pk-pk 50 MHz ripple | 3.024 ps pk-pk | 3.022 ps pk-pk |
| Power (vdd source only) | 1.1360 mW | 1.1363 mW |

The 0.3 uW of power is close to what the flop load on clk_logic costs (0.75 fF with its wire at 500 MHz, about 0.2 uW).

## Timeline

Counted in clk_logic rises from time 0 (one rise every 2 ns at 2.0 GHz).

| Rise | What happens |
|---|---|
| 2 | the wrapper releases rst_n |
| 4 | the synchroniser in horvek_ctrl releases and the 8-cycle mid-rail hold (level 1, 0.5 vdd) starts |
| 8, 10 | SETTLE, then CTRL, are written |
| 12 | the forced band is loaded at the search tap (level 3, 0.58 vdd), where it must read short |
| 24 | slow-edge check at level 0 (0.4 vdd), where the band must read long |
| 36 | CLOSE, with vctrl preset to the closing tap (level 2, 0.64 vdd), and the last 4 samples must read short |
| 44 | arm |
| 45 | preset released, pump on, and the lock detector takes its copy of SETTLE |
| 46 to 49 | the settle count, 4 samples that are not judged |
| 50 | first judged sample, from which the lock count, the loss of lock and the harmonic check (s2, or s3 on 8 samples in a row) run |
| 57 | earliest locked (8 in-lock samples, rises 50 to 57) |
| 62 | the 17th sample after the release, the first on which a range flag counts, so the earliest band step is at rise 63 |

A band that fails either check gives search_fail at rise 24 or 36 and never closes the loop. tests/test_loopbench.py runs the compiled logic alone under d_cosim with fixed bits and checks both failures at these rises, which also checks the port order of the vectors.

The deck polls once a reference cycle from cycle 150 until the preset reads low at a reference edge, then runs the same settle checks as the default run. With the logic in the loop the run counts as settled only once the error has been quiet for 4 cycles and the logic's locked is high, so the static window always follows the logic's lock. The ripple then starts as in the default run. The deck's own error reads are rounded to 0.1 ps in this run, because ngspice keeps a meas result to seven significant digits and the edges lie near 100 ns (0.01 ps in the default run, whose edges lie near 20 ns). This only moves the point where the deck calls the error quiet, which the logic's lock decides here anyway. Every printed figure comes from the recorded waves, which keep eleven digits.

## What the bench prints

Besides the default figures, the `--logic` run prints release_ns (preset release from time 0), lock_time_ns (locked rise after the release), rtl_locked and rtl_search_fail (at the end of the static window), rtl_band and logic_closes (how often the preset fell). locked is 1 only if the default conditions hold (settled, under 3 ps of wander in the static window, the sense bits in lock) and, in addition, rtl_locked is 1, rtl_search_fail is 0 and the logic closed the loop once.

## Results

On the released circuits and logic (`make loop-logic CORNER=C`, each on its own clone of commit ba8b9c0, schematic, the three side by side) the loop locks at every corner with the logic's own locked, and reads against the CI loop bench of the same commit, whose drivers take the logic's flops as sources:

| Figure | tt, logic | tt, CI | ss, logic | ss, CI | ff, logic | ff, CI |
|---|---|---|---|---|---|---|
| band (the logic's, and the bench's) | 7 | 7 | 6 | 6 | 10 | 10 |
| rtl_locked, rtl_search_fail | 1, 0 | | 1, 0 | | 1, 0 | |
| lock_time_ns from the release | 24.00 | | 23.99 | | 24.00 | |
| signed static error (ps) | -0.215 | -0.276 | 0.482 | 0.144 | 0.512 | 0.464 |
| jitter (ps pk-pk) | 3.023 | 3.012 | 6.358 | 6.572 | 2.588 | 2.773 |
| power (mW) | 1.1207 | 1.1206 | 1.0185 | 1.0186 | 1.4464 | 1.4470 |
| cpu_s | 1633 | 611 | 1568 | 600 | 1779 | 570 |

The ss gap in static error and jitter has the cause given below for the earlier runs: the CI run opens its static window while the error still creeps through zero, the run with the logic later, on the settled error. The runs below were made on commit 68ad2cc, before the spare reset wires and the sense copies were lightened, and read the same static error and jitter within 0.1 ps, while the power fell by 14 to 19 uW with that change.

### Before the lighter spare reset wires

The runs below are `make loop-logic CORNER=C`, that is `signoff sim signoff/horvek.toml loop_logic --corner C` running `python3 -m horvek.loopbench --logic`, each on its own clone of commit 68ad2cc, schematic. The three ran side by side on the shared 8-core machine. No row reads this bench, so signoff runs only the plain case at each corner, at the corner's own temperature (25, 105 and 0 C at tt, ss and ff) and wire load (0.15 fF). Beside each run stands the default loop bench of the CI run of commit 848f58b (`python3 -m horvek.loopbench`, schematic), whose sources drove the macro pins directly, without the driver pair. The circuits have changed only in their comments since that commit.

| Figure | tt, logic | tt, CI | ss, logic | ss, CI | ff, logic | ff, CI |
|---|---|---|---|---|---|---|
| Band (search trials) | 7 | 7 | 6 | 6 | 10 | 10 |
| rtl_band, rtl_locked, rtl_search_fail | 7, 1, 0 | not read | 6, 1, 0 | not read | 10, 1, 0 | not read |
| Preset released (release_ns) | 90.13 ns | 2.05 ns (source) | 88.66 ns | 2.05 ns (source) | 90.12 ns | 2.05 ns (source) |
| Lock after the release (lock_time_ns) | 24.00 ns | not read | 23.99 ns | not read | 24.00 ns | not read |
| Opening error | -86.79 ps | -86.52 ps | -46.59 ps | -44.60 ps | -75.70 ps | -75.40 ps |
| Settle checks | 48 | 26 | 48 | 31 | 48 | 18 |
| Signed static error, 16 cycles | -0.213 ps | -0.280 ps | 0.481 ps | 0.138 ps | 0.508 ps | 0.455 ps |
| Wander in the static window | 0.117 ps | 0.231 ps | 0.141 ps | 0.781 ps | 0.195 ps | 0.232 ps |
| vctrl at the end of the window | 0.5262 vdd | 0.5265 vdd | 0.5413 vdd | 0.5414 vdd | 0.5543 vdd | 0.5545 vdd |
| Power (vdd source only) | 1.1362 mW | 1.1360 mW | 1.0328 mW | 1.0327 mW | 1.4652 mW | 1.4656 mW |
| Jitter with 10 mV pk-pk 50 MHz ripple | 3.028 ps | 3.024 ps | 6.363 ps | 6.577 ps | 2.687 ps | 2.794 ps |
| locked | 1 | 1 | 1 | 1 | 1 | 1 |
| cpu_s | 1468.6 | 567.5 | 1392.2 | 585.3 | 1664.4 | 551.2 |

At every corner the loop locks with the logic's own locked, and the logic went through every step of the timeline at the rise given above. Read from the recorded pins, the band pins changed after rise 12, vctrl moved to the slow edge after rise 24 and to the closing tap after rise 36, arm rose after rise 44, the preset fell after rise 45 and locked rose after rise 57, the earliest that SETTLE = 4 allows. range_hi read 1 on the first sample after the release alone, with early set, and early cleared by the second sample (ss) or the third (tt, ff). Every sample from then on read in lock, so the loop was in lock before the settle count ended and no range flag counted. The logic closed the loop once, never stepped the band and never set search_fail.

At tt and ff the two benches agree closely. The static error differs by 0.07 ps and 0.05 ps, the jitter by 0.004 ps and 0.11 ps, and the power by 0.2 uW and 0.4 uW, about the 0.3 uW that the driver pair alone moved at tt (see Bridges and drivers). At ss the default run opened its static window at check 31, while the error was still creeping from -0.5 ps through zero at about 0.1 ps a cycle (wander 0.78 ps), and the run with the logic opened its window at check 48, on the error that had settled near +0.4 ps from check 42 on. That is why the static error reads 0.34 ps higher with the logic at ss. The ripple starts at the end of each window, so at ss the two jitter runs also start from different states of the loop, and they differ by 0.21 ps.

## CPU

The three runs took 1392 to 1664 CPU s and 24 to 28 minutes of wall time each, side by side on the shared machine. That is 2.4 to 3.0 times the 551 to 585 CPU s of the default loop bench at the same corner in the CI run of commit 848f58b.

The `--logic` run simulates about 146 ns against 44 to 50 ns, at 9.6 to 11.3 CPU s for each simulated nanosecond against 11.6 to 12.6 (both figures include the same four search trials). Of the 95 to 103 ns more, 87 to 88 ns come before the release. The two-flop reset synchroniser, the 8-cycle mid-rail hold, the forced band's two 12-cycle checks, the 8-cycle CLOSE and the arm cycle take 45 logic cycles of the whole transistor macro at the 2.5 ps step, where the default run releases the preset at 2.05 ns. The rest is the wait for the logic's lock (SETTLE = 4, then 8 samples), 48 checks after the release against 18 to 31 in the default run. The register writes fit inside the mid-rail hold and cost nothing. None of these counts can be shortened without changing the logic, and ngspice cannot raise the maximum step part way through a transient run.
