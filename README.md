# Horvek

Horvek is an eight-phase delay-locked loop for the link receivers of a network-on-chip, on the
ASAP7 predictive FinFET kit at 0.7 V. It takes the 2.0 GHz fabric clock (1.6 to 2.4 GHz) and gives
eight buffered phases 62.5 ps apart for mesochronous sampling. The line is current-starved, with
sixteen bands of switched loads for range and a split bias for the fine control: a fixed leg from
a beta-multiplier carries most of the stage current (82% at the slow edge of the control window,
70% at mid-window) and a source-degenerated leg on vctrl trims the rest. The fixed leg keeps the
line running at any vctrl, and the degeneration holds the delay gain within about 22% of its
mid-window value across the window at tt (0.71 to 1.11 ps/mV); at ss the gain is about half that. A 500 MHz logic block will calibrate it (not built yet).

```
 ref ─► inbuf ─► stage0 ─tap0─► stage1 ─tap1─► … ─► stage8 ─tap8─► stage9 (dummy load)
                 (dummy)   │                            │
                         buf0 ─► PFD ref (armed)      buf8 ─► phase8, PFD fb
                         buf0s ─► sense clock         buf1..7 ─► phase1..7
   BMR ─ nbias ─► bias gen ◄─ vctrl ─► vbn, vbp ─► every stage
       └─ nbias ─► pump (cascoded) ─► vctrl ─ filter C
                   preset ladder 0.4 / 0.5 / 0.58 / 0.6 vdd ─► preset switch
                   comparator ladder 0.4 / 0.6 vdd ─► range comparators
   sense flops on buf0s: taps 2, 3, 5, 8 and the lock window pair; div4 on the falling edge
   retiming flops on clk_logic ─► s2 s3 s5 s8 early late range_lo range_hi ─► logic
   logic (clk_logic): sequencer, search, lock and range tracking, registers (not built yet)
        ─► band[3:0], preset, level[1:0], arm
```

## Results

Every figure below is from the schematic (transistors of the kit, plain R and C scaled by the
corner, 0.15 fF on every local net); nothing is drawn and no model is fitted yet. The loop, delay
line, bias and divider figures are from the CI run of `make test` (`signoff run
signoff/horvek.toml`) on the commit that added this table; the pump and PFD figures are from
`signoff sim signoff/horvek.toml pump --corner C` and `... pfd --corner C`. The bench that made each
figure is named in the last column.

| Figure | Specification | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Loop locks from the fast edge, armed | locks | yes | yes | yes | loop |
| Static phase error, phase 8 against the buffered reference | at most 8 ps | 0.17 ps | 0.82 ps | 0.53 ps | loop |
| Jitter, 10 mV pk-pk 50 MHz supply ripple | at most 12 ps pk-pk | 8.3 ps | 11.6 ps | 5.8 ps | loop |
| Power, analog blocks, divider and buffers into 20 fF | at most 1.2 mW at tt | 0.393 mW | 0.359 mW | 0.472 mW | loop |
| Opening phase error at release | | -27 ps | -18 ps | -13 ps | loop |
| Band kept by the search at 2.0 GHz | | 5 | 3 | 9 | loop |
| Shortest line (band 0, 0.6 vdd) | at most 416.7 ps | 306.6 ps | 364.4 ps | 249.1 ps | delayline |
| Longest line (band 15, 0.4 vdd) | at least 625 ps | 1198 ps | 1351 ps | 933 ps | delayline |
| Smallest overlap of adjacent bands | at least 10% | 51.2% | 12.9% | 57.1% | delayline |
| Kdl at 0.4, 0.5, 0.6 vdd, band for 2.0 GHz | | 1.11, 0.93, 0.71 ps/mV | 0.60, 0.53, 0.41 ps/mV | 1.25, 1.01, 0.75 ps/mV | delayline |
| Bias starts on 1 us and 100 us ramps | starts | yes | yes | yes | bias |
| Divider, sense bits and retiming at 1.6, 2.0, 2.4 GHz | works | yes | yes | yes | divider |
| Lock window delay w (buf0s to the window output) | 10 to 30 ps | 18.1 ps | 24.0 ps | 14.7 ps | divider |
| Pump up/down mismatch over 0.4 to 0.6 vdd | | 2.0% | 2.8% | 2.1% | pump |
| PFD reset pulse | | 40 ps | 53 ps | 32 ps | pfd |

The tt loop run at 2.0 GHz settles in about 14 cycles from an opening error of -27 ps, and every
transistor sense bit reads in lock (s2 s3 s5 = 0 0 1, early = late = 0, no range flag) with vctrl
at 0.54 vdd; at ss and ff vctrl locks at 0.53 and 0.57 vdd. The ss ripple jitter (11.6 ps) meets
its row with little margin. The delay-line figures are single-edge delays with the line idle before the edge; a
line running at 2 GHz is about 5% faster.

![Tuning curves at tt](plots/tuning_tt.png)
![Lock transient at tt](plots/lock_tt.png)

Both plots come from tt runs of the schematic: the tuning curves from the `tuning` bench and the
lock transient from the `loop` bench of the same CI run (ripple window shaded). `make plots` makes them again with
horvek/plots.py, from the runs in build/ or by running the two benches.

Rows that are not met or not built yet are listed, with their reasons, in signoff/pending, which
`make test` prints. The mismatch rows, the model rows, the noise estimate, the logic, the flow,
the register map, the bring-up code and the datasheet are not built yet.

## Using it

Two commands, from the project's root:

| Command | What it does |
|---|---|
| `make` | the closed loop at tt: picks the band, locks the transistor macro and prints its figures |
| `make test` | what CI runs: pytest, then `signoff run signoff/horvek.toml` whole, then signoff/pending |

`make delayline CORNER=ss` (or bias, divider, pump, pfd, tuning, harmonic) runs one bench at one
corner, and `make behavioural` runs the behavioural reference loop.

The project needs `signoff`, the sign-off tool installed on this machine, with ngspice 45 and the
ASAP7 kit under PDK_ROOT. Its last line is the verdict, and only SIGNOFF PASS is signed off; while
rows stand in signoff/pending the verdict is SIGNOFF OPEN. Python 3.11 with numpy and pytest runs
the measurement code and its tests, and matplotlib draws the plots.

## Layout of the project

| Folder | What it holds |
|---|---|
| circuits/ | one SPICE subcircuit a block; horvek_line and horvek_dll are the levels above |
| benches/ | ngspice decks of the benches; benches/behavioural holds the behavioural reference loop |
| horvek/ | Python: waveform measurements, the loop bench driver, the plots |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest cases, their inputs in tests/cases and the planted faults in tests/faults |
| doc/ | block notes, the design review table and the design failures met on the way |
| plots/ | the committed plots |

## CPU time

Each bench runs one ngspice thread a corner. CPU times of one corner, from the runs above:

| Bench | CPU a corner |
|---|---|
| loop | 13 to 14 min |
| delayline | 3.0 min (tt) |
| divider | 7 to 10 min |
| bias | 3 s |
| pump (no row) | 1 min |
| pfd (no row) | 1.7 min |
| tuning (no row, plots only) | under 8 min |

`make test` took 18 minutes of wall time in CI on 8 cores (1093 s, of which 943 s for the
sign-off run's specification rows and 143 s for its fault run). The loop bench stays within the
15 CPU minutes a corner that the plan gives it; the divider bench runs the whole line and takes
7 to 10 minutes against the plan's 1 minute.
