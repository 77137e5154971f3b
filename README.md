# Horvek

Horvek is an eight-phase delay-locked loop for the link receivers of a network-on-chip, on the
ASAP7 predictive FinFET kit at 0.7 V. It takes the 2.0 GHz fabric clock (1.6 to 2.4 GHz) and gives
eight buffered phases 62.5 ps apart for mesochronous sampling. The line is current-starved, with
sixteen bands of switched loads for range and a split bias for the fine control: a fixed leg from
a beta-multiplier carries part of the stage current, and a degenerated differential pair, steered
by vctrl against a filtered 0.5 vdd reference, adds a share set by its tail, so the line keeps
running at any vctrl. The starving devices are two-device stacks sized with the mismatch bench for
the spacing rows, and each phase comes out of a set-reset latch that the rising edges of its tap and
of the tap half a period later set and reset, so the stages' rise and fall mismatch never reaches
the duty cycle. A 500 MHz logic block (rtl/)
searches the band, closes and watches the loop and holds the registers, and a phase-domain model
in C++ (model/), fitted to the block benches at each corner, predicts lock time and bandwidth.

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

The logic presets vctrl to mid-rail, searches the band with vctrl at the 0.58 vdd tap (the slowest
band that still reads short), closes the loop from the 0.64 vdd tap with the detector armed, and
sets locked once the window pair, the coarse bits and the range comparators read in lock for 8
samples. While locked, a range flag steps the band by one. doc/registers.md gives the register
map and the sequence, and doc/model.md the model.

## Results

Every transistor figure is from the schematic (transistors of the kit with junction areas, plain
R and C scaled by the corner, 0.15 fF on every local net); nothing is drawn. Model figures are the
C++ model fitted to that corner's block benches, and the logic figures are the Verilated logic
around the model and the routed logic from the stock flow. Every figure below is from the CI run of
`make test` on a clean clone of commit b818702. doc/datasheet.md gives the same table with the
ports, registers, operating conditions, margins and what is not met.

| Figure | Specification | tt | ss | ff | Source, bench |
|---|---|---|---|---|---|
| **Transistor loop** |  |  |  |  |  |
| Loop reaches and holds lock from the closing tap | locks | yes | yes | yes | schematic, loop |
| Band, opening error, cycles to settle |  | 7, -86.5 ps, 26 | 6, -44.6 ps, 31 | 10, -75.4 ps, 18 | schematic, loop |
| Static phase error, phase 8 against the buffered reference | at most 8 ps | 0.28 ps | 0.14 ps | 0.46 ps | schematic, loop |
| Jitter with 10 mV pk-pk 50 MHz supply ripple | at most 12 ps pk-pk | 3.02 ps | 6.58 ps | 2.79 ps | schematic, loop |
| Power, analog blocks, divider and buffers | at most 1.2 mW at tt | 1.136 mW | 1.033 mW | 1.466 mW | schematic, loop |
| Lock with every wire load doubled (project row) | locks |  | yes |  | schematic, loop_lock at cwire 0.3 fF |
| **Static phase error over the mismatch seeds** |  |  |  |  |  |
| Worst of 20 seeds (project row static_error_mismatch) | at most 8 ps | 3.19 ps | 3.84 ps | 2.15 ps | schematic, mismatch |
| Mean and sigma over the seeds |  | -0.40, 1.27 ps | -0.60, 1.73 ps | 0.11, 1.00 ps | schematic, mismatch |
| Mean's size plus 4 sigma | at most 8 ps (design aim) | 5.48 ps | 7.53 ps | 4.09 ps | schematic, mismatch |
| Detector reset overlap (project row) | at most 50 ps | 34.2 ps | 45.0 ps | 27.7 ps | schematic, pfd |
| Pump charge for a 2 ps error, up and down (project rows) | 90 to 110% | 103.7, 101.0% | 104.6, 103.0% | 104.9, 101.1% | schematic, pfd |
| **Line and sense blocks** |  |  |  |  |  |
| Shortest line (band 0, 0.6 vdd, running line) | at most 416.7 ps | 275.9 ps | 319.9 ps | 232.6 ps | schematic, delayline |
| Longest line (band 15, 0.4 vdd, running line) | at least 625 ps | 1054.1 ps | 1099.5 ps | 891.5 ps | schematic, delayline |
| Smallest overlap of adjacent bands | at least 10% | 72.2% | 53.4% | 76.9% | schematic, delayline |
| Adjacent-phase spacing error over 20 seeds | within 5 ps (3 ps stretch) | 3.38 ps | 3.51 ps | 3.80 ps | schematic, mismatch |
| Duty cycle of every phase over 20 seeds | 47 to 53% | 49.45 to 51.01% | 49.26 to 51.00% | 49.36 to 51.15% | schematic, mismatch |
| Duty cycle mean and sigma over the seeds | 47 to 53% at 4 sigma (design aim) | 50.16, 0.32% | 49.95, 0.33% | 50.18, 0.33% | schematic, mismatch |
| Duty cycle at ss and 0 C over 20 seeds (row duty_low_cold) | at least 47% |  | 49.43 to 51.11% |  | schematic, mismatch |
| Spacing sigma over the seeds |  | 1.22 ps | 1.25 ps | 1.24 ps | schematic, mismatch |
| Longest line over 20 seeds, ff, 105 C, 0.665 V (project row) | at least 625 ps |  |  | 574.2 ps (mean 681.1, sigma 47.1) | schematic, mismatch_range |
| Longest line over 20 seeds, ss with fast passives, 105 C (project row) | at least 625 ps |  | 631.1 ps (mean 695.0, sigma 28.2) |  | schematic, mismatch_range |
| Bias and pump start on 1 us and 100 us supply ramps | start | yes, yes | yes, yes | yes, yes | schematic, bias |
| Preset settles to its ladder tap (project row) | within 6 ns | 4.10 ns | 5.16 ns | 2.70 ns | schematic, pump |
| Divider, sense bits and retiming at 1.6, 2.0, 2.4 GHz | works | yes | yes | yes | schematic, divider |
| Range comparators decide 5 mV either side of their taps (project row) | yes | yes | yes | yes | schematic, divider |
| Closing tap over range_hi's trip, worst seed |  | 22.4 mV | 21.3 mV | 22.9 mV | schematic, mismatch |
| Lock window after the sense offset, early and late (project rows) | at least 20 ps each | 30.3, 44.7 ps | 41.3, 61.6 ps | 23.4, 34.7 ps | schematic, sense |
| **Model** |  |  |  |  |  |
| Lock from reset at 2.0, 1.6, 2.4 GHz, 90 degree error, search included | at most 800 cycles | 443, 443, 443 | 443, 443, 443 | 443, 491, 443 | model, model |
| Loop bandwidth at 2.0 GHz | 20 to 150 MHz | 79.2 MHz | 42.5 MHz | 126.0 MHz | model, model |
| Loop bandwidth over 1.6 to 2.4 GHz | 20 to 150 MHz | 65.4 to 79.2 MHz | 37.5 to 44.7 MHz | 106.6 to 128.2 MHz | model, model |
| Model against transistors, 25 ps step inside the loop | at most 20% | 14.11% | 6.53% | 16.44% | model and schematic, agreement |
| Random jitter, 1 MHz to 1 GHz (stretch, an estimate) | at most 1.0 ps rms | 1.54 ps | 1.20 ps | 1.51 ps | schematic, noise |
| **Logic** |  |  |  |  |  |
| Self-checking cases around the model, failures | at least 6, none failing | 29 cases, 0 failures |  |  | model and Verilated logic, rtl |
| Outputs unknown after reset in Icarus | none | 0 |  |  | RTL, rtl |
| Routing violations, unrouted nets | none | 0, 0 |  |  | routed logic, flow |
| Setup and hold slack, slow corner | at least 0 | 36 ps, 37 ps |  |  | routed logic, flow |
| Setup and hold slack, fast corner | at least 0 | 237 ps, 19 ps |  |  | routed logic, flow |

The crossings and doubled-wire cases that failed once are project rows in CI (doc/crossings.md,
doc/wire_load.md). The line's slow end over the mismatch seeds at ff, 105 C and 0.665 V misses
625 ps on two seeds and is listed as missed in signoff/pending, with every other open item.

![Tuning curves at tt](plots/tuning_tt.png)
![Lock transient at tt](plots/lock_tt.png)
![Model against transistors at tt](plots/agreement_tt.png)

The tuning curves come from the `tuning` bench at tt on a running line (`signoff sim
signoff/horvek.toml tuning --corner tt --at temp=25`, schematic of commit cd5ade3), and their
band ends read the delay-line bench's in the CI run of commit 848f58b, on the same circuits, within
0.003 ps. The lock transient from the `loop` bench at
tt and the agreement plot from the `agreement` bench at tt are of the CI run of commit 4445157, before
the bit 3 capacitor and the nbias filter changed (schematic, the last against the model). `make plots`
makes them again with horvek/plots.py, and `python3 -m horvek.plots tuning` makes one of them.

doc/datasheet.md collects every figure with its source and run, the ports, the register map, the
operating conditions and what is not met. Rows and items that are not met are listed, with their
reasons, in signoff/pending, which `make test` prints.

## Using it

| Command | What it does |
|---|---|
| `make` | builds the model harness, then runs the closed transistor loop at tt |
| `make test` | what CI runs: builds the harness, runs pytest, then `signoff run signoff/horvek.toml` whole, then prints signoff/pending |
| `make build` | Verilates the logic and builds the model harness (build/model/horvek_harness) |
| `make BENCH CORNER=ss` | one bench at one corner: delayline, bias, divider, sense, pump, pfd, tuning, harmonic, model, agreement, mismatch, noise |
| `make crossings` | each block's shortest bench at the four crossings and the whole loop at ss with fast passives, in copies of the tree (JOBS at once), into doc/crossings.md |
| `make wire2` | every bench with a row at tt, ss and ff with cwire doubled, into doc/wire_load.md |
| `make rtl` | the logic's self-checking bench around the model and its reset test in Icarus |
| `make flow` | the logic through the kit's stock OpenROAD flow, timed at the slow and fast corners (doc/flow.md) |
| `make noise CORNER=ss` | the random-jitter estimate (doc/noise.md) |
| `make loop-logic CORNER=ss` | the transistor loop with the RTL in it through d_cosim (doc/loop_cosim.md) |
| `make mismatch-range CORNER=ss` | the line's shortest and longest delay over the mismatch seeds (doc/mismatch.md) |
| `make line-gain CORNER=ss` | the whole delay-line bench with its delay gains, which CI leaves out |
| `make plots-flow` | the picture of the routed logic |
| `make behavioural` | the behavioural reference loop |

The project needs `signoff`, the sign-off tool installed on this machine, with ngspice 45 and the
ASAP7 kit under PDK_ROOT. Its last line is the verdict, and only SIGNOFF PASS is signed off; while
rows stand in signoff/pending the verdict is SIGNOFF OPEN. The logic needs Verilator 5 and Icarus
Verilog 12 or later (also through ngspice's d_cosim for `make loop-logic`), the model g++ with
C++17 and the bring-up routine gcc. The flow needs Yosys, OpenROAD and the OpenROAD flow scripts
in $FLOW_HOME, and KLayout. Python 3.11 with numpy, scipy and pytest runs the measurement code and its
tests, and matplotlib draws the plots. .ci/run installs exact versions of the packages it uses
(Debian's make, gcc, g++, Verilator and Icarus, and the pip packages in .ci/requirements.txt).

## Layout of the project

| Folder | What it holds |
|---|---|
| circuits/ | one SPICE subcircuit a block; horvek_line and horvek_dll are the levels above |
| benches/ | ngspice decks of the benches and the logic's reset testbench; benches/behavioural holds the behavioural reference loop |
| rtl/ | the logic: horvek_ctrl with horvek_search, horvek_lockdet and horvek_regs |
| sw/ | the C bring-up routine and the register map as #defines (doc/bringup.md) |
| flow/ | the script, configuration and constraints that take the logic through the stock OpenROAD flow |
| model/ | the phase-domain model, its harness with the Verilated logic and the bring-up routine, the rtl bench cases and the tt parameter file |
| horvek/ | Python: measurements, the loop bench, characterisation with the model and agreement benches, the rtl bench driver, the plots |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest cases, their inputs in tests/cases and the planted faults in tests/faults |
| doc/ | the plan as changed, block notes, the register map, the model, the design review table and the design failures met on the way |
| plots/ | the committed plots |

## CPU time

Each bench runs one ngspice thread a run; the model and agreement benches run two workers and
the mismatch bench four. The benches cut for CPU time were run once each at one corner on a
shared 8-core machine (`signoff sim -j 1 signoff/horvek.toml BENCH --corner C`, schematic,
commits as given, cpu_s or the user time of the command), and the others keep their figures from
the CI run of commit 848f58b. The machine's load moves each figure by about 15%, and the next CI
run will replace them.

| Bench | Runs in CI | CPU a run | Run |
|---|---|---|---|
| mismatch (20 seeds) | tt, ss, ff, ss at 0 C | 14.7 min at tt | tt, commit 038deb8 |
| mismatch_range (20 seeds, range mode) | three crossings | 3.2 min at ff, 105 C, 0.665 V | 6c40f28 |
| loop | tt, ss, ff | 9.2 to 9.8 min | CI, 848f58b |
| loop_lock (ss, doubled wire) | once | 4.9 min | CI, 848f58b |
| model (fit and model) | tt, ss, ff, the pump mirror fault at tt | 4.9 min at tt, 4.7 min at ff | 038deb8 |
| agreement (fit, model, transistor run) | tt, ss, ff | 4.9 min at tt | 038deb8 |
| noise | tt, ss, ff | 2.6 to 3.1 min | CI, 848f58b |
| flow | once, and the constraint fault | 5.6 min | 038deb8 |
| delayline (ranges alone) | tt, ss, ff, two crossings at ss, the band switch fault | 2.3 min at tt | 038deb8 |
| line_slow_end | ff at 105 C and 0.665 V | 1.0 min | 65a9c31 |
| pfd | tt, ss, ff | 2.4 min at tt | 83af5d7 |
| divider | tt, ss, ff, ss at 0 C | 1.3 min at tt | 83af5d7 |
| sense | tt, ss, ff | 1.2 min at tt | 83af5d7 |
| pump | tt, ss, ff | 1.0 min at tt | 83af5d7 |
| bias | tt, ss, ff | 0.6 min at tt | 83af5d7 |
| rtl | once, and the search fault | 0.4 min | 83af5d7 |

The CI run of commit 848f58b took 257 CPU-minutes and 38.5 minutes of wall time on 8 cores,
against 200 CPU-minutes, so that a 2-core machine finishes within CI's two hours, and 30 minutes.
The failure note "CI: the whole run over its CPU budget" splits that run by bench, corner and
fault, and gives the cuts since, their checks and an estimate of about 196 CPU-minutes and 28 to
The project row power_wire2 adds a loop_lock run at tt with doubled wire load, 268 CPU s on commit e301ec3.
30 minutes for the next run. No row reads the mismatch bench's comparator offsets or the
delay-line bench's gains, so CI runs the offsets at tt alone and the gains not at all.
`HORVEK_MISMATCH_COMPARATORS=1 make mismatch CORNER=ss` and `make line-gain CORNER=ss` give them
at any corner. The loop bench
with the RTL in the loop (`make loop-logic`) takes 2.4 to 3.0 times the CPU of the CI loop bench,
which is why CI does not run it.
