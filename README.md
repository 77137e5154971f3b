# Horvek

Horvek is an eight-phase delay-locked loop for the link receivers of a network-on-chip, on the
ASAP7 predictive FinFET kit at 0.7 V. It takes the 2.0 GHz fabric clock (1.6 to 2.4 GHz) and gives
eight buffered phases 62.5 ps apart for mesochronous sampling. The line is current-starved, with
sixteen bands of switched loads for range and a split bias for the fine control: a fixed leg from
a beta-multiplier carries part of the stage current, and a degenerated differential pair, steered
by vctrl against a filtered 0.5 vdd reference, adds a share set by its tail, so the line keeps
running at any vctrl. The starving devices are two-device stacks sized with the mismatch bench for
the spacing and duty rows. A 500 MHz logic block (rtl/)
searches the band, closes and watches the loop and holds the registers, and a phase-domain model
in C++ (model/), fitted to the block benches at each corner, predicts lock time and bandwidth.

```
 ref ─► inbuf ─► stage0 ─tap0─► stage1 ─tap1─► … ─► stage8 ─tap8─► stage9 (dummy load)
                 (dummy)   │                            │
                         buf0 ─► PFD ref (armed)      buf8 ─► phase8, PFD fb
                         buf0s ─► sense clock         buf1..7 ─► phase1..7
   BMR ─ nbias ─► bias gen ◄─ vctrl ─► vbn, vbp ─► every stage
       └─ nbias ─► pump (cascoded) ─► vctrl ─ filter C
                   preset ladder 0.4 / 0.5 / 0.58 / 0.64 vdd ─► preset switch
                   comparator ladder 0.4 / 0.6 vdd ─► range comparators
   sense flops on buf0s: taps 2, 3, 5, 8 and the lock window pair; div4 on the falling edge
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
around the model. Every figure below is from the CI run of `make test` on a clean clone of commit
4445157, whose benches are `signoff sim signoff/horvek.toml BENCH --corner C` run by `signoff run`.
That run caught all three planted faults and failed on one item only: signoff/pending still listed
the row lock_time_1g6, which the run met at every corner. The list was mended in the next commit,
and no CI run of that commit has been made yet.

| Figure | Specification | tt | ss | ff | Source and bench |
|---|---|---|---|---|---|
| **Transistor loop** |  |  |  |  |  |
| Loop locks from the fast edge (0.64 vdd tap), armed | locks | yes | yes | yes | schematic, loop |
| Band, opening error, cycles to settle |  | 8, -74.2 ps, 24 | 6, -50.0 ps, 32 | 12, -62.0 ps, 19 | schematic, loop |
| Static phase error, phase 8 against the buffered reference | at most 8 ps | 0.10 ps | 1.07 ps | 0.33 ps | schematic, loop |
| Jitter, 10 mV pk-pk 50 MHz supply ripple | at most 12 ps pk-pk | 5.74 ps | 8.60 ps | 4.64 ps | schematic, loop |
| Power, analog blocks, divider and buffers into 20 fF | at most 1.2 mW at tt | 1.044 mW | 0.935 mW | 1.327 mW | schematic, loop |
| Loop locks with every wire load doubled (project row) | locks |  | yes |  | schematic, loop at cwire 0.3 fF |
| **Line and sense blocks** |  |  |  |  |  |
| Shortest line (band 0, 0.6 vdd, running line) | at most 416.7 ps | 273.9 ps | 315.8 ps | 234.0 ps | schematic, delayline |
| Longest line (band 15, 0.4 vdd, running line) | at least 625 ps | 955.4 ps | 984.7 ps | 826.2 ps | schematic, delayline |
| Smallest overlap of adjacent bands | at least 10% | 75.5% | 58.1% | 79.4% | schematic, delayline |
| Kdl at 0.4, 0.5, 0.6 vdd |  | 1.44, 1.68, 1.27 ps/mV | 0.91, 0.92, 0.69 ps/mV | 1.61, 1.92, 1.44 ps/mV | schematic, delayline |
| Line delay against a supply step, open loop |  | -0.71 ps/mV | -0.77 ps/mV | -0.75 ps/mV | schematic, delayline |
| Adjacent-phase spacing over 20 seeds, untrimmed | within 5 ps (3 ps stretch) | 4.12 ps | 3.81 ps | 3.87 ps | schematic, mismatch |
| Duty cycle of every phase over 20 seeds | 47 to 53% | 47.32 to 51.74% | 47.56 to 50.21% | 47.87 to 52.13% | schematic, mismatch |
| Bias starts on 1 us and 100 us ramps | starts | yes | yes | yes | schematic, bias |
| Divider, sense bits and retiming at 1.6, 2.0, 2.4 GHz | works | yes | yes | yes | schematic, divider |
| Lock window after the sense offset, early side (project row) | at least 20 ps | 31.9 ps | 44.1 ps | 24.4 ps | schematic, sense |
| Lock window after the sense offset, late side (project row) | at least 20 ps | 47.8 ps | 66.6 ps | 36.6 ps | schematic, sense |
| **Model** |  |  |  |  |  |
| Lock from reset at 2.0, 1.6, 2.4 GHz, 90 degree error, search included | at most 800 cycles | 443, 443, 443 | 443, 443, 443 | 443, 491, 443 | model, model |
| Loop bandwidth at 2.0 GHz | 20 to 150 MHz | 61.0 MHz | 39.8 MHz | 97.9 MHz | model, model |
| Loop bandwidth over 1.6 to 2.4 GHz (stretch) | 20 to 150 MHz | 60.6 to 65.2 MHz | 35.5 to 40.3 MHz | 95.3 to 110.0 MHz | model, model |
| Model against transistors, 25 ps step inside the loop | at most 20% | 6.76% | 13.43% | 9.83% | model and schematic, agreement |
| Pump up and down at the lock point |  | 48.8, 49.7 uA | 50.1, 50.8 uA | 57.0, 58.0 uA | schematic, model |
| **Logic** |  |  |  |  |  |
| Self-checking cases around the model | at least 6, none failing | 24 cases, 0 failures |  |  | model and Verilated logic, rtl |
| Outputs unknown after reset in Icarus | none | 0 |  |  | RTL, rtl |

The ss crossings that failed once are kept as project rows and run in CI: the band overlap at ss
with fast passives and with doubled wire load, and the divider at ss and 0 C. Their figures and
the other crossings are in doc/crossings.md and doc/wire_load.md; the doubled-wire reruns of the
loop (tt, ff), model and agreement benches are not recorded yet (signoff/pending). The power row is met at tt with
13% of margin; the matched stage draws about twice the first one, and ff (not judged) reads
1.33 mW. The duty row at tt has 0.32% of margin and the 3 ps spacing stretch row is missed at every
corner (doc/mismatch.md).

![Tuning curves at tt](plots/tuning_tt.png)
![Lock transient at tt](plots/lock_tt.png)
![Model against transistors at tt](plots/agreement_tt.png)

The tuning curves come from the `tuning` bench at tt (schematic, commit 4445157's circuits), the
lock transient from the `loop` bench at tt and the agreement plot from the `agreement` bench at tt
of the CI run above (schematic, the last against the model). `make plots` makes them again with
horvek/plots.py.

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
| `make crossings` | each block's shortest bench at the four crossings, in copies of the tree (JOBS at once), into doc/crossings.md |
| `make wire2` | every bench with a row at tt, ss and ff with cwire doubled, into doc/wire_load.md |
| `make rtl` | the logic's self-checking bench around the model and its reset test in Icarus |
| `make flow` | the logic through the kit's stock OpenROAD flow, timed at the slow and fast corners (doc/flow.md) |
| `make noise CORNER=ss` | the random-jitter estimate (doc/noise.md) |
| `make loop-logic CORNER=ss` | the transistor loop with the RTL in it through d_cosim (doc/loop_cosim.md) |
| `make mismatch-range CORNER=ss` | the line's shortest and longest delay over the mismatch seeds (doc/mismatch.md) |
| `make plots-flow` | the picture of the routed logic |
| `make behavioural` | the behavioural reference loop |

The project needs `signoff`, the sign-off tool installed on this machine, with ngspice 45 and the
ASAP7 kit under PDK_ROOT. Its last line is the verdict, and only SIGNOFF PASS is signed off; while
rows stand in signoff/pending the verdict is SIGNOFF OPEN. The logic needs Verilator 5 and Icarus
Verilog 12 or later (also through ngspice's d_cosim for `make loop-logic`), the model g++ with
C++17 and the bring-up routine gcc. The flow needs Yosys, OpenROAD and the OpenROAD flow scripts
in $FLOW_HOME, and KLayout. Python 3.11 with numpy and pytest runs the measurement code and its
tests, and matplotlib draws the plots.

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
the mismatch bench four. CPU times of one corner, as the benches print them (cpu_s) in the CI run
of commit 4445157, where every core was busy:

| Bench | CPU a corner | Budget in the plan |
|---|---|---|
| loop (two runs at ss in CI: normal and doubled wire) | 19.0 to 19.6 min | 15 min |
| agreement (characterisation, model, transistor run) | 15.0 to 15.8 min | 12 min |
| mismatch (20 seeds) | 9.4 to 11.2 min | 10 min |
| model (characterisation and model) | 7.4 to 7.6 min | 6 min |
| delayline, sense, divider, bias | under 9, 5, 5 min and 3 s of wall time each | 5, -, 1, 1 min |
| rtl (build, 24 cases, Icarus reset test) | about 1 min | 2 min |

The same benches read 25 to 40% less CPU on a quiet machine (loop 16 to 18 min in single runs).
The specification rows of that CI run took 2907 s of wall time on 8 cores, and the whole run about
an hour, against the 30 minutes that the plan aims at. The loop bench is the long pole: it runs
the whole transistor macro for about 120 reference cycles, and the doubled-wire loop run at ss,
a project row, is queued after every specification row and starts about 21 minutes in. The
crossing sweep shared the machine from minute 23 to 33 and both sweeps from minute 39 on, so the last part of the run's time is
an upper bound.
