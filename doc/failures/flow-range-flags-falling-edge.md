# Flow: the range flags reach the register read half a cycle late

## What failed

range_lo and range_hi were constrained like the retimed sense bits, launched by the rising edge of clk_logic. The comparators that drive them evaluate while clk_logic is low, and their output latches change 30 to 65 ps after it falls, so the SDC now launches the two flags on the falling edge. With that, the flow bench (`signoff sim signoff/horvek.toml flow` on the tree of commit 8a1c154, routed layout of the logic, stock flow) misses both setup rows.

| Figure | Flags on the rising edge (CI run of commit 848f58b) | Flags on the falling edge (commit 8a1c154) |
|---|---|---|
| setup_slack_slow_ns | 0.0356 (paddr[5] to prdata[11]) | -0.2907 (range_lo to prdata[5]) |
| hold_slack_slow_ns | 0.0370 (s5 to u_search.nshort_q[0]) | 0.0408 |
| setup_slack_fast_ns | 0.2368 (paddr[5] to prdata[11]) | -0.1983 (range_lo to prdata[5]) |
| hold_slack_fast_ns | 0.0194 (rst_sync_q[0] to rst_sync_q[1]) | 0.0194 |

The same SDC read with OpenSTA on the routed block of the CI run of commit 848f58b, before the resizer could act on it, gave -410.0 ps at the slow corner and -253.5 ps at the fast one on the same path, and -113.1 ps at the slow corner into retry_cnt_q[8]. On the block routed with the new SDC, every path from the flags into the logic's own flops meets (14.7 ps at the slow corner into band[3], 270.3 ps at the fast one), and every path that does not start at a flag keeps 42.8 ps and 242.5 ps. Only the two paths to prdata[5] and prdata[6] (range_hi, -259.5 and -182.2 ps) fail.

## Cause

The SAMPLES register has no flop of its own: the read mux passes the eight macro bits straight to prdata, which keeps 600 ps of the 1667 ps cycle for the bus master. For the six retimed bits that leaves the rest of the cycle. A range flag starts 833.5 ps into the cycle, and with the 300 ps input budget, the input buffer, the read mux and the output buffer (about 180 ps at the slow corner) it arrives near 1318 ps against 1027 ps. The path cannot close for any input budget at the slow corner, because the comparator's own 65 ps and the mux already pass 1027 ps. The old constraint had hidden it, and had also made the resizer add two hold buffers on range_lo for a hold check half a cycle too early.

## Fix

SAMPLES now reads range_lo and range_hi from a copy taken on every rising edge of clk_logic (rtl/horvek_ctrl.sv), so the register read sees the flags one cycle older. The lock and range decisions still take the flags directly, as before, so no rtl case moves (`signoff sim signoff/horvek.toml rtl`: 45 cases, 0 failures, the same 5 known misses). The SDC stays on the falling edge, because that is where the macro launches the flags. A copy that fed the decisions as well would have delayed every range decision by a cycle, and the case of SETTLE raised while locked then read 5 out-of-lock samples before the loss of lock, against 4.
