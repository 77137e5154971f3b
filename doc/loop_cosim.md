# Loop bench with the logic in the loop

With `--logic` the loop bench runs the logic itself inside the transistor loop. horvek_ctrl, unchanged, is compiled by Icarus and runs in ngspice's d_cosim, clocked by the macro's own clk_logic (the divide-by-4 output). It reads the eight retimed sense bits from the transistors and drives band[3:0], preset, level[1:0] and arm into the macro, so the logic presets, arms, releases and sets locked from the transistors' own bits. The band still comes from the transistor search trials at the 0.58 vdd tap, as in the default run, and is handed to the logic as a forced band.

```
python3 -m horvek.loopbench --logic
```

The default command and the `harmonic` bench drive the macro from sources (the logic's flops as PWL sources), through the same driver pair and with the same loads on the bits as below, so the macro sees the logic's output stage in every mode of the loop bench. The `--logic` run costs about 2.5 times the CPU of the default run (see CPU below), so it is not the command of the CI `loop` bench. It is the bench loop_logic of signoff/horvek.toml, which no row uses, so `signoff run` leaves it out; `make loop-logic CORNER=C` runs it.

## Wrapper

benches/loop_logic.sv (module horvek_loop_logic) holds horvek_ctrl and a small APB master that counts clk_logic rises. The band and the settle count are Verilog parameters, which the bench sets when it compiles the wrapper (`iverilog -P`). Every port is a single bit, because d_cosim maps one input vector and one output vector by position.

| Port | Direction | Macro net |
|---|---|---|
| clk_logic | in | clk_logic |
| s2, s3, s5, s8, early, late, range_lo, range_hi | in | the retiming flops' outputs |
| band0 to band3, preset, level0, level1, arm | out | the macro pins of the same name, through a driver |
| locked, search_fail | out | probe nets only |

The wrapper writes two registers after reset.

| Register | Value | Effect |
|---|---|---|
| CTRL (0x00) | band << 4, force_band and track_enable set, auto_relock clear | the search is skipped, the band's two checks are kept, and a loss of lock stops in HOLD so that it is still visible at the end of the run |
| SETTLE (0x0C) | 4 | four logic cycles are not judged after the release |

SETTLE is 4 because the closing tap (0.64 vdd) sits above the range_hi threshold, and two range_hi samples in a row after the settle count step the band down. In the default loop run at tt (band 8, the run named under Results) range_hi read 1 on the first two samples after the release and cleared on the third. With the logic in the loop it cleared on the second sample at tt and at ss, because the logic releases the preset just after a clk_logic rise, where the default run releases it 50 ps before one.

## Bridges and drivers

The bridges stand only at the logic's boundary. XSPICE gives every bridge and gate a 1 ns delay by default, so each one is set.

| Element | Setting | Reason |
|---|---|---|
| adc_bridge on clk_logic and the eight bits | threshold vdd/2 (in_low = in_high), 1 ps delay | no unknown state on the clock edge. The bits change a flop delay after clk_logic, so the logic sees the old value at the edge |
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
| 4 | the synchroniser in horvek_ctrl releases and the mid-rail hold (level 1, 0.5 vdd) starts |
| 8, 10 | CTRL, then SETTLE, are written |
| 12 | the forced band is loaded at the search tap (level 3, 0.58 vdd), where it must read short |
| 24 | slow-edge check at level 0 (0.4 vdd), where the band must read long |
| 36 | CLOSE, with vctrl preset to the closing tap (level 2, 0.64 vdd), and the last 4 samples must read short |
| 44 | arm |
| 45 | preset released, pump on |
| 45 + 4 + 8 | earliest locked (settle count, then 8 in-lock samples) |

A band that fails either check gives search_fail at rise 24 or 36 and never closes the loop. tests/test_loopbench.py runs the compiled logic alone under d_cosim with fixed bits and checks both failures at these rises, which also checks the port order of the vectors.

The deck polls once a reference cycle from cycle 150 until the preset reads low at a reference edge, then runs the same settle checks as the default run. With the logic in the loop the run counts as settled only once the error has been quiet for 4 cycles and the logic's locked is high, so the static window always follows the logic's lock. The ripple then starts as in the default run.

## What the bench prints

Besides the default figures, the `--logic` run prints release_ns (preset release from time 0), lock_time_ns (locked rise after the release), rtl_locked and rtl_search_fail (at the end of the static window), rtl_band and logic_closes (how often the preset fell). locked is 1 only if the default conditions hold (settled, under 3 ps of wander in the static window, the sense bits in lock) and, in addition, rtl_locked is 1, rtl_search_fail is 0 and the logic closed the loop once.

## Results

The tt and ss runs below are `signoff sim signoff/horvek.toml loop --corner C` on the working tree of 2026-12-21 (commit dd77d9b and the files of this bench) with `--logic` in the loop bench's command, schematic. They ran the deck that `--logic` writes, less the stall check of the failure note "Closed loop: a stalled line read as settled", which never acts on a running line, and their records read the same figures with the bench as it is now. At both corners the logic went through every step of the timeline at the rise given above: the forced band read short at the search tap and long at the slow edge, CLOSE read short, and locked rose 12 logic cycles after the release and stayed high. The logic closed the loop once and never stepped the band. A first run at ff stopped on a fault of the bench's release poll (failure note "Loop bench with the logic: the release read as a failed measure"). The ff column is the run of the fixed bench, `signoff sim signoff/horvek.toml loop --corner ff` with `--logic` on a copy of the tree of commit 6485f36, before the nbias filter (schematic), where the logic went through the same steps.

| Figure | tt | ss | ff |
|---|---|---|---|
| Band (search trials, then the logic's band pins) | 8 | 6 | 12 |
| Opening error | -74.33 ps | -52.83 ps | -53.07 ps |
| Preset released (release_ns) | 90.15 ns | 88.68 ns | 90.13 ns |
| Lock after the release (lock_time_ns) | 24.00 ns | 23.99 ns | 24.00 ns |
| Settle checks until quiet and locked | 48 | 48 | 48 |
| Static error, 16 cycles | 0.063 ps | 0.657 ps | 0.501 ps |
| Wander in the static window | 0.039 ps pk-pk | 0.140 ps pk-pk | 0.027 ps pk-pk |
| Power (vdd source only) | 1.0444 mW | 0.9353 mW | 1.3437 mW |
| Jitter with 10 mV pk-pk 50 MHz ripple | 5.718 ps pk-pk | 8.606 ps pk-pk | 4.728 ps pk-pk |
| rtl_locked, rtl_search_fail | 1, 0 | 1, 0 | 1, 0 |
| locked | 1 | 1 | 1 |
| cpu_s | 3017.2 | 2896.2 | 3238.7 |

The default run at tt on the same tree (`signoff sim signoff/horvek.toml loop --corner tt`, schematic) read band 8, static error 0.104 ps, power 1.0443 mW and jitter 5.738 ps. Power and jitter agree within 0.02 ps and 0.1 uW. The static error is lower with the logic because the static window starts after the logic's lock, 24 cycles later than in the default run, when the loop has moved on from 0.52 ps to 0.04 ps of wander.

## CPU

The default run at tt on the same tree and the same loaded machine took 1183.5 CPU s, and the `--logic` run 3017.2 CPU s, 2.55 times as much. At ss the `--logic` run took 2896.2 CPU s, against 19.0 to 19.6 CPU min for the default loop run at ss in the CI run of commit 4445157 (the CPU time table of the project overview), about 2.5 times. Wall time under load was about 65 minutes at tt.

At ff the `--logic` run took 3238.7 CPU s, against 1122.7 CPU s for the default loop run at ff in the CI run of commit 12e12de, 2.9 times as much.

Both runs cost about 18 CPU s for each simulated nanosecond, and the `--logic` run simulates 163 ns against 63 ns. 88 ns of the difference come before the release. The two-flop reset synchroniser, the 8-cycle mid-rail hold, the forced band's two 12-cycle checks, the 8-cycle CLOSE and the arm cycle take 45 logic cycles of the whole transistor macro at the 2.5 ps step, where the default run releases the preset at 2.05 ns. The other 12 ns are the wait for the logic's lock (SETTLE = 4, then 8 samples) after the loop has settled. The register writes fit inside the mid-rail hold and cost nothing. None of these counts can be shortened without changing the logic, and ngspice cannot raise the maximum step part way through a transient run.
