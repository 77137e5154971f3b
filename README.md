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
around the model. Each figure names the bench that made it; the runs are `signoff sim signoff/horvek.toml BENCH --corner C` (schematic), with the loop closing from the 0.64 vdd tap.

| Figure | Specification | tt | ss | ff | Source and run |
|---|---|---|---|---|---|
| **Transistor loop** |  |  |  |  |  |
| Loop locks from the fast edge, armed | locks | yes | yes | yes | schematic, loop |
| Cycles to settle after release |  | 19 | 28 | 14 | schematic, loop |
| Static phase error, phase 8 against the buffered reference | at most 8 ps | 0.018 ps | 0.83 ps | 0.064 ps | schematic, loop |
| Jitter, 10 mV pk-pk 50 MHz supply ripple | at most 12 ps pk-pk | 8.04 ps | 11.08 ps | 5.35 ps | schematic, loop |
| Power, analog blocks, divider and buffers into 20 fF | at most 1.2 mW at tt | 0.503 mW | 0.443 mW | 0.604 mW | schematic, loop |
| Loop locks with every wire load doubled | locks | yes | yes | yes | schematic, loop with cwire 0.3 fF |
| **Line and sense blocks** |  |  |  |  |  |
| Shortest line (band 0, 0.6 vdd) | at most 416.7 ps | 257.2 ps | 327.3 ps | 203.2 ps | schematic, delayline |
| Longest line (band 15, 0.4 vdd) | at least 625 ps | 876.5 ps | 1022.6 ps | 680.4 ps | schematic, delayline |
| Smallest overlap of adjacent bands | at least 10% | 62.3% | 28.1% | 67.0% | schematic, delayline |
| Kdl at 0.4, 0.5, 0.6 vdd |  | 1.50, 1.11, 0.73 ps/mV | 0.73, 0.59, 0.41 ps/mV | 1.74, 1.22, 0.79 ps/mV | schematic, delayline |
| Bias starts on 1 us and 100 us ramps | starts | yes | yes | yes | schematic, bias |
| Divider, sense bits and retiming at 1.6, 2.0, 2.4 GHz | works | yes | yes | yes | schematic, divider |
| Lock window after the sense offset, early side | at least 20 ps (review S3) | 36.1 ps | 50.0 ps | 26.8 ps | schematic, sense |
| Lock window after the sense offset, late side | at least 20 ps (review S3) | 42.8 ps | 59.1 ps | 33.7 ps | schematic, sense |
| **Model** |  |  |  |  |  |
| Lock from reset at 2.0 GHz, 90 degree error, search included | at most 800 cycles | 443 | 443 | 491 | model; tt, ff: model, ss: agreement |
| Lock from reset at 1.6 GHz | at most 800 cycles | 491 | 443 | no lock: search_fail | model; tt, ff: model, ss: agreement |
| Lock from reset at 2.4 GHz | at most 800 cycles | 443 | 443 | 443 | model; tt, ff: model, ss: agreement |
| Loop bandwidth at 2.0 GHz | 20 to 150 MHz | 84.4 MHz | 35.3 MHz | 141.1 MHz | model; tt, ff: model, ss: agreement |
| Loop bandwidth over 1.6 to 2.4 GHz (stretch) | 20 to 150 MHz | 68.1 to 86.7 MHz | 35.3 to 46.6 MHz | 113.1 to 193.9 MHz (1.8 to 2.4 GHz) | model; tt, ff: model, ss: agreement |
| Model against transistors, 25 ps step inside the loop | at most 20% | 9.1% | 12.4% | 15.5% | model and schematic, agreement |
| Pump up and down at the lock point |  | 49.1, 49.8 uA | 49.2, 50.4 uA | 61.8, 62.6 uA | schematic, model |
| PFD reset pulse |  | 55.2 ps | 74.1 ps | 43.7 ps | schematic, model |
| **Logic** |  |  |  |  |  |
| Self-checking cases around the model | at least 6, none failing | 24 cases, 0 failures |  |  | model and Verilated logic, rtl |
| Outputs unknown after reset in Icarus | none | 0 |  |  | RTL, rtl |

At tt the loop searches to band 10, opens 32 ps short from the 0.62 vdd tap, settles in 19
cycles and locks at vctrl 0.55 vdd with every transistor sense bit in lock (s2 s3 s5 = 0 0 1,
early = late = 0, no range flag). At ff the 2.0 GHz reference already needs band 15, the slowest,
and the model finds no band for 1.6 GHz there: band 15 on a running line reads about 613 ps at
0.4 vdd against 625 ps, where the delayline bench's single edge through an idle line reads
680.4 ps. That row stands in signoff/pending, and the stretch bandwidth row misses at ff (193.9 MHz
at 1.8 GHz, over 150). The ss ripple jitter (11.08 ps) meets its row with under 8% of margin. The
PFD reset pulse is longer than the 30 to 50 ps of the plan at tt and ss, which adds
t_rst (I_dn - I_up) / I_up, under 2 ps, to the model's static error budget. The CI run of `make test` on
commit 291f625 read every figure above again at every corner, and gave the ff agreement figure.

![Tuning curves at tt](plots/tuning_tt.png)
![Lock transient at tt](plots/lock_tt.png)
![Model against transistors at tt](plots/agreement_tt.png)

The tuning curves come from the `tuning` bench at tt, the lock transient from the `loop` bench at
tt, and the agreement plot from the `agreement` bench at tt (all schematic, the last against the
model). `make plots` makes them again with horvek/plots.py.

Rows that are not met or not built yet are listed, with their reasons, in signoff/pending, which
`make test` prints. The mismatch rows, the flow rows, the noise estimate, the bring-up code and
the datasheet are not built yet.

## Using it

| Command | What it does |
|---|---|
| `make` | builds the model harness, then runs the closed transistor loop at tt |
| `make test` | what CI runs: builds the harness, runs pytest, then `signoff run signoff/horvek.toml` whole, then prints signoff/pending |
| `make build` | Verilates the logic and builds the model harness (build/model/horvek_harness) |
| `make BENCH CORNER=ss` | one bench at one corner: delayline, bias, divider, sense, pump, pfd, tuning, harmonic, model, agreement, mismatch |
| `make crossings` | each block's shortest bench at the four crossings, in copies of the tree (JOBS at once), into doc/crossings.md |
| `make wire2` | every bench with a row at tt, ss and ff with cwire doubled, into doc/wire_load.md |
| `make rtl` | the logic's self-checking bench around the model and its reset test in Icarus |
| `make behavioural` | the behavioural reference loop |

The project needs `signoff`, the sign-off tool installed on this machine, with ngspice 45 and the
ASAP7 kit under PDK_ROOT. Its last line is the verdict, and only SIGNOFF PASS is signed off; while
rows stand in signoff/pending the verdict is SIGNOFF OPEN. The logic needs Verilator 5 and Icarus
Verilog 12 or later, and the model g++ with C++17. Python 3.11 with numpy and pytest runs the
measurement code and its tests, and matplotlib draws the plots.

## Layout of the project

| Folder | What it holds |
|---|---|
| circuits/ | one SPICE subcircuit a block; horvek_line and horvek_dll are the levels above |
| benches/ | ngspice decks of the benches and the logic's reset testbench; benches/behavioural holds the behavioural reference loop |
| rtl/ | the logic: horvek_ctrl with horvek_search, horvek_lockdet and horvek_regs |
| model/ | the phase-domain model, its harness with the Verilated logic, the rtl bench cases and the tt parameter file |
| horvek/ | Python: measurements, the loop bench, characterisation with the model and agreement benches, the rtl bench driver, the plots |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest cases, their inputs in tests/cases and the planted faults in tests/faults |
| doc/ | the plan as changed, block notes, the register map, the model, the design review table and the design failures met on the way |
| plots/ | the committed plots |

## CPU time

Each bench runs one ngspice thread a run; the model and agreement benches run two workers. CPU
times of one corner, from the runs named above:

| Bench | CPU a corner | Budget in the plan |
|---|---|---|
| loop (two runs at ss in CI: normal and doubled wire) | 19 to 21 min | 15 min |
| agreement (characterisation, model, transistor run) | 18 to 22 min | 12 min |
| model (characterisation and model) | 11 to 15 min | 6 min |
| delayline | 2.6 to 3.4 min | 5 min |
| sense | 1.2 to 2.5 min | |
| divider | 1.9 to 2.1 min | 1 min |
| rtl (build, 24 cases, Icarus reset test) | under 1 min | 2 min |
| bias | 4 s for three corners | 1 min |

The model and agreement benches spend most of their time on the 48 line runs that build the
delay tables (16 bands at three temperatures), and both are over the plan's budget, as are the
loop and divider benches. The CI run of `make test` on commit 291f625 took 51 minutes of wall time on
8 cores (2192 s for the specification rows, 773 s for the three faults), over the 30 minutes that
the plan aims at. The doubled-wire loop run at ss starts only after the other loop runs, and the
pump fault reruns the model bench at every corner.
