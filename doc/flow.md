# The logic through the stock flow

The logic (horvek_ctrl and the three blocks under it) is taken from RTL to a routed block by the kit's stock OpenROAD flow (OpenROAD-flow-scripts in $FLOW_HOME), on its asap7 platform with the RVT cells. Nothing in the flow is ours but its configuration: flow/config.mk sets the design, the corners and the floorplan, flow/horvek_ctrl.sdc holds the constraints, and flow/run.sh runs the flow's own make targets one after another. The block is not placed in a chip. We route it so that the logic is known to close timing at both corners with real cells and wires, and so that a constraint slip shows up as a failing row.

## Running it

`bash flow/run.sh FOLDER` runs the whole flow with every output under FOLDER (WORK_HOME), never in the flow's own tree or in the project. It needs FLOW_HOME and runs on 2 cores. The `flow` bench (`signoff sim signoff/horvek.toml flow`, horvek/flow.py) calls it in its own $SIGNOFF_DIR and prints the figures below. The steps are:

1. `make finish` in $FLOW_HOME: Yosys with read_slang, floorplan, placement, clock tree, global and detailed routing, fill and the final report with extraction (OpenRCX).
2. `make run` with flow/corner_timing.tcl, once for the slow and once for the fast corner. Each session reads only that corner's libraries from the platform's own lists (WC_NLDM_LIB_FILES, BC_NLDM_LIB_FILES), then the routed database 6_final.odb, our SDC and the extracted 6_final.spef, with the clock propagated.
3. `make run` with flow/routing.tcl for the detailed router's violation count, the unrouted nets, the cell count and the area.
4. `make run` with flow/image.tcl for a picture of the routed block (logic_routed.png).

Each corner is timed in a session of its own, with only its own libraries loaded, because a session with both corners can mix their clock latencies. The slow and fast libraries of the platform also don't carry the same arcs for every cell, and OpenSTA warns about it when both are read.

The bench fails, with a message, when a flow step fails or when a report, a section of one or a line in it can't be read. The parsers are tested in tests/test_flow.py.

## Corners and repair

| Setting | Value | Why |
|---|---|---|
| CORNER | WC | synthesis maps against the slow libraries (the platform default is the fast one) |
| CORNERS | slow fast | repair sees SS at 0.63 V and 100 C and FF at 0.77 V and 25 C at once |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 20 ps | repair aims past zero so that routing does not undo it |
| CORE_UTILIZATION, PLACE_DENSITY | 40%, 0.60 | a small die with room for the 96 pins |

## Constraints

The SDC is in ps and fF, as the asap7 libraries are. clk_logic is constrained at 600 MHz (1667 ps), the reference at the top of its range (2.4 GHz) divided by 4. The uncertainty is 40 ps for setup and 10 ps for hold, for the divider's jitter and the skew between the macro's clock and the block's. Every cell and net has a 5% derate, early and late (set_timing_derate 0.95 and 1.05).

Every input is driven by a BUFx2 and every output drives 4 fF. The input and output delays are counted from the clock edge at the block's clock pin, because we take the macro's retiming flops, its comparators and the bus master to be clocked near the root of clk_logic.

| Ports | Delay, max / min | Reason |
|---|---|---|
| s2 s3 s5 s8 early late (in) | 300 / 20 ps | clock-to-q of the macro's retiming flops and the route across the macro's edge |
| range_lo range_hi (in) | 300 / 20 ps after the falling edge | the comparators evaluate while clk_logic is low and their latches change 30 to 65 ps after it falls, then the same route |
| psel penable pwrite paddr pwdata (in) | 600 / 20 ps | the bus master decodes the address before psel rises |
| band preset level arm locked search_fail (out) | 400 / 0 ps | wire and settling of the band switches and ladder taps before the next sample, and the arming flop |
| prdata pready (out) | 600 / 20 ps | the master's read mux ahead of its own flops |
| rst_n (in) | false path | it reaches only the asynchronous pins of the reset synchroniser, which retimes the release |

## Results

All figures below come from one run, `signoff sim signoff/horvek.toml flow` on a copy of the tree at commit 610ef8c. They are from the routed layout of the logic, stock flow, with parasitics extracted by OpenRCX.

| Figure | Value | Worst path | Row |
|---|---|---|---|
| drc_violations | 0 | | at most 0 |
| unrouted_nets | 0 | | at most 0 |
| setup_slack_slow_ns | 0.044 | paddr[2] to prdata[30] | at least 0 |
| hold_slack_slow_ns | 0.044 | range_lo to u_lockdet.rng_q[1] | at least 0 |
| setup_slack_fast_ns | 0.243 | paddr[7] to prdata[7] | at least 0 |
| hold_slack_fast_ns | 0.023 | range_lo to u_lockdet.rng_q[1] | at least 0 |
| cells | 1268 | | |
| area_um2 | 148 | | |
| cpu_s | 922 | | |

The cell count leaves out the 1464 fill and 128 tap cells. It holds 117 flops, 129 tie cells and 233 buffers that the resizer added, most of them for hold. The area is that of the standard cells, 49% of the core. The bench read 922 CPU seconds on a loaded machine, and 1311 in the first run at 2000 ps, where the detailed router alone took 922. Both are well over the 8 CPU minutes planned for this bench (failure note "Flow: detailed routing takes most of the CPU budget"). On commit 06658f9 the same bench read 387 CPU s with 2 threads and 382 CPU s with one, with the same slack (36 ps setup and 37 ps hold at the slow corner, 237 ps and 19 ps at the fast one), and a denser floorplan gave no saving (same note).

On the logic with the harmonic check of s3 over 8 samples (`signoff sim signoff/horvek.toml flow`, commit 6e0cd92) the bench reads no routing violation and no unrouted net, setup and hold slack of 63 ps and 46 ps at the slow corner and 253 ps and 22 ps at the fast one, 1517 cells in 179 um2, and 337 CPU s.

The worst setup path at both corners runs from the bus address to prdata, which is combinational through the read mux. The first run, at 2000 ps, kept 335 ps of setup slack at the slow corner on that path. At 1667 ps the resizer sized it up and it keeps 44 ps.

These figures were made with range_lo and range_hi on the rising edge. On the falling edge, where the comparators launch them (commit 8a1c154), both setup rows failed: the read mux took the flags straight to prdata, which read -290.7 ps at the slow corner and -198.4 ps at the fast one (failure note "Flow: the range flags reach the register read half a cycle late"). SAMPLES now reads the two flags through a flop. With the falling-edge constraint and that flop (`signoff sim signoff/horvek.toml flow`, the tree of the commit that adds the flop, routed layout) the bench reads no routing violation and no unrouted net, setup and hold slack of 31.4 ps and 51.2 ps at the slow corner and 251.2 ps and 25.3 ps at the fast one, 1492 cells in 177 um2, and 351 CPU s.

SAMPLES now takes all eight bits into one register, and the range flags count toward a band step only with the window pair's agreement and 16 cycles after the release (`signoff sim signoff/horvek.toml flow` on commit 810e3f1, routed layout of the logic, stock flow). The bench reads no routing violation and no unrouted net, setup and hold slack of 36.0 ps and 42.3 ps at the slow corner and 248.8 ps and 22.1 ps at the fast one, 1550 cells in 182 um2, and 354 CPU s. No path from a range flag reaches prdata any more. The worst setup path at the slow corner starts at range_lo on the falling edge and runs through the range decode into the arm flop, and at the fast corner it runs from paddr[7] to prdata[3]. The worst hold paths end at u_regs.range_step_q (slow corner, from pwdata[5]) and at u_regs.samples_q[0] (fast corner, from s3).

## Picture

![Routed horvek_ctrl](../plots/logic_routed.png)

plots/logic_routed.png is generated by flow/image.tcl, a step of flow/run.sh, with the OpenROAD viewer's save_image on the routed database of the run named under Results, with the supply nets and fill cells hidden. It is a picture of the routed layout of the logic from the stock flow.

## The planted slip

tests/faults/flow_constraint_slip.patch gives HOLD_SLACK_MARGIN in flow/config.mk the wrong sign (-20 ps in place of 20 ps), as if it were a slack threshold. The resizer then stops repairing hold once the worst hold slack is above -20 ps. In signoff's own fault run (`signoff run signoff/horvek.toml --only faults` on a copy of the tree with the flow bench and this fault entry, while the SDC still had the 2000 ps period), the routed block kept hold slack of -14.3 ps at the slow corner and -7.4 ps at the fast one (routed layout of the logic, stock flow), so the hold_slow and hold_fast rows fail. The fault entry names hold_slow, which fails by the wider margin. Setup and routing stayed clean, and the flow took 872 CPU s. The same run then started its clean comparison, which reruns every bench of the configuration, and it was stopped there, so it gave no verdict on the fault. The CI run judges the fault again at 1667 ps.

A period slip was tried first and dropped. With the 500 ps reference period, the bus paths can't fit in a cycle and the resizer did not finish (failure note "Flow: an impossible clock period keeps the resizer busy").
