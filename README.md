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
`make test` on a clean clone of commit ba8b9c0. doc/datasheet.md gives the same table with the
ports, registers, operating conditions, margins and what is not met.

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
the mismatch bench four. CPU times of each run, as the benches print them (cpu_s) in the CI run
of commit ba8b9c0 (`.ci/run` on a clean clone with an empty HOME, 8 cores, every core busy):

| Bench | Runs in CI | CPU a run |
|---|---|---|
| mismatch (20 seeds) | tt, ss, ff, ss at 0 C | 13.1 to 16.4 min |
| mismatch_range (20 seeds, range mode) | three crossings | 2.7 to 3.5 min |
| loop | tt, ss, ff | 9.5 to 10.2 min |
| loop_lock (doubled wire) | ss, and tt for power_wire2 | 5.8 and 5.3 min |
| model (fit and model) | tt, ss, ff, the pump mirror fault at tt | 5.2 to 6.2 min |
| agreement (fit, model, transistor run) | tt, ss, ff | 5.4 to 6.7 min |
| noise | tt, ss, ff | 2.4 to 3.4 min |
| flow | once, and the constraint fault | 6.4 min |

Those runs add up to 159 CPU-minutes. The deck benches print no CPU. Run alone at tt
(`signoff sim -j 1`, commits 038deb8 and 83af5d7), the delay-line bench's ranges take 2.3 min, the
pfd bench 2.4 min, the divider, sense and pump benches 1.0 to 1.3 min, the bias bench 0.6 min and
the rtl bench 0.4 min, and the rest of the run is the four faults' reruns, the builds and pytest.

The whole CI run took 213 CPU-minutes of user time and 35.8 minutes of wall time on 8 cores,
against 200 CPU-minutes, so that a 2-core machine finishes within CI's two hours, and 30 minutes.
That is listed as open. The failure note "CI: the whole run over its CPU budget" splits the run
before the cuts by bench, corner and fault, and gives the cuts and their checks. No row reads the
mismatch bench's comparator offsets or the delay-line bench's gains, so CI runs the offsets at tt
alone and the gains not at all. `HORVEK_MISMATCH_COMPARATORS=1 make mismatch CORNER=ss` and
`make line-gain CORNER=ss` give them at any corner. The loop bench with the RTL in the loop
(`make loop-logic`) takes 2.4 to 3.0 times the CPU of the CI loop bench, which is why CI does not
run it.
