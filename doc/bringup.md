# Bring-up routine

The bring-up routine is a small piece of C99 that starts the loop from software and tells the caller which band it locked on. sw/horvek.h holds the register map as #defines and the routine's API, and sw/horvek_bringup.c holds the routine. It reaches the block only through three functions that the platform provides, so the same file builds for the SoC's firmware and for the model harness.

## Platform functions

| Function | What the platform must do |
|---|---|
| `uint32_t horvek_reg_read(uint32_t offset)` | read the 32-bit register at that byte offset from the block's base |
| `void horvek_reg_write(uint32_t offset, uint32_t value)` | write the 32-bit register at that offset |
| `void horvek_wait_cycles(uint32_t cycles)` | wait at least that many clk_logic cycles (the reference divided by 4) |

## Operation

`int horvek_bringup(int band, uint32_t poll_limit, uint32_t *polls)` takes HORVEK_BAND_SEARCH (-1) to let the search pick the band, or a band from 0 to 15 to force it. poll_limit is normally HORVEK_POLL_FROM_SETTLE, which lets the routine derive the limit from SETTLE (below). Any other value is taken as the limit itself. The routine goes through these steps:

1. With HORVEK_POLL_FROM_SETTLE, SETTLE is read and the limit set to `horvek_poll_limit(SETTLE)`.
2. One CTRL write with auto_relock, track_enable and soft_reset set, plus force_band and the band field for a forced band. The soft reset restarts the whole sequence, so the routine can be called again at any time.
3. A poll loop that waits HORVEK_POLL_INTERVAL (8) clk_logic cycles through `horvek_wait_cycles` and then reads STATUS, until locked, search_fail or relock_fail is set or poll_limit polls have been made.
4. Once locked, lost_lock is cleared, the routine waits HORVEK_HOLD_CYCLES (64) and reads STATUS again. The loop must still be locked with lost_lock clear.
5. BAND is read and returned.

auto_relock stays on during the poll loop, so a close that does not lock (the 512-cycle limit) or a lost lock restarts the search by itself and the routine just keeps polling. The logic counts those restarts, and the fourth without a held lock stops it with relock_fail, which the routine returns at once. A failed search is tried once more by the logic itself after 768 clk_logic cycles at mid-rail (STATUS then reads neither search_done nor search_fail), so search_fail is final too. A reference outside every band is reported after about 900 clk_logic cycles, and a sense bit stuck out of lock after about 2 450. The number of polls made is written to `*polls` when the pointer is not NULL.

## Return codes

| Value | Name | Meaning |
|---|---|---|
| 0 to 15 | | the band in use, locked and held for HORVEK_HOLD_CYCLES |
| -1 | HORVEK_ERR_SEARCH_FAIL | STATUS.search_fail: the reference is outside every band, or the forced band cannot reach it |
| -2 | HORVEK_ERR_LOST_LOCK | the loop locked but was no longer locked, or had set lost_lock, after the hold |
| -3 | HORVEK_ERR_TIMEOUT | poll_limit polls were made without lock or search_fail |
| -4 | HORVEK_ERR_ARGUMENT | band is not -1 and not 0 to 15; nothing was written |
| -5 | HORVEK_ERR_RELOCK_FAIL | STATUS.relock_fail: the search passed, but the loop restarted four times without holding lock (a sense bit stuck or intermittent, for example) |

## Poll bound

The routine waits HORVEK_POLL_INTERVAL (8) clk_logic cycles through the platform's `horvek_wait_cycles` before every STATUS read, and reads STATUS at most poll_limit times. The limit is worked out in clk_logic cycles. `horvek_bound_cycles(settle)` gives the logic's bound from a soft reset to search_fail or relock_fail when lock never comes ("Horvek registers and control sequence", section Bound), 14 133 + 25 SETTLE cycles, and `horvek_poll_limit(settle)` adds an eighth to it and divides by the 8-cycle wait, rounding up. A poll is counted as its wait alone, although the read adds at least the two cycles of an APB access, so the polls cover the bound on a bus of any speed.

| SETTLE | Bound in clk_logic cycles | Poll limit | Cycles the polls wait at least |
|---|---|---|---|
| 0 | 14 133 | 1988 | 15 904 |
| 32 (reset value) | 14 933 | 2100 | 16 800 |
| 4096 | 116 533 | 16 388 | 131 104 |

In the model a poll takes 10 clk_logic cycles (40 reference cycles), and a normal lock from the search takes 11 polls. The limit grows with SETTLE because every close waits the settle count before it is judged. With the early bit stuck at 1 the logic stops in relock_fail after four restarts, 2444 clk_logic cycles after the call at SETTLE = 32 and 18 704 at 4096 (244 and 1870 polls), inside the stuck-bit figure of 2356 + 4 SETTLE and well inside the limit. A fixed limit of 1000 polls runs out first at SETTLE = 4096.

## Calling it

The routine must not be called within two clk_logic cycles of rst_n rising. The logic's reset synchroniser still holds the registers in reset then, and the CTRL write would be lost (the routine would still return a band, the one the search picks after reset, whatever band was forced). The harness calls it four clk_logic cycles after rst_n rises.

The macro also needs rst_n held for 2 us after the supply is up, while the bias pair's 0.5 vdd reference settles. A release that breaks the hold is outside the operating conditions, but the logic still promises this for it: the routine returns a band on which the loop has locked and held lock, and that band reaches T with vctrl inside the comparator window. This is checked in the model for releases at the instant the supply is up (the reference at 0 V) and with the reference at half its value, at 1.6, 2.0 and 2.4 GHz. The band need not be the one a settled start keeps. The search sees a fast line, so it may keep a slower band, and range tracking moves the loop over as the reference settles. At 2.0 GHz with the reference from 0 V the routine returns band 9, where a settled start keeps band 7, and at 1.6 GHz band 14 against 12. A search that fails while the reference is low is tried once more by the logic (see the failure note "Logic: a search during the bias reference's settling ends in search_fail at 1.6 GHz").

## Running it on the model

`make -C model` builds sw/*.c with gcc as C99 and links them into build/model/horvek_harness. The harness implements the platform functions on its bench, so each register access runs the model and the Verilated logic until its APB transfer has completed, and each wait runs four reference cycles a clk_logic cycle.

```
build/model/horvek_harness --params model/params_tt.txt --freq-ghz 2.0 --bringup [--force BAND] [--polls N] [--settle N] [--stuck-early]
```

It prints result (the return value), band (the band pins at the return), locked, search_fail, relock_fail, polls, cycles (reference cycles from the call to the return), and vctrl and error_ps at the return. Without `--polls` the routine derives its limit from SETTLE. `--settle N` writes SETTLE before the call, `--stuck-early` holds the early bit at 1 as the logic reads it, `--step-ghz F --step-cycle N` moves the reference to F GHz from reference cycle N, and `--reference-start R0` starts the bias reference at R0 times 0.5 vdd (see "Loop model", section Line).

## Results

tests/test_bringup.py runs the routine against the model on model/params_tt.txt (tt fit of the schematic) and checks every band against the model's own `--from-reset` search at the same frequency. It also checks the bound and the poll limit against the figures above, and runs the stuck early bit at SETTLE = 32 and 4096, where relock_fail must come within the limit and the polls must have waited their 8 cycles each. The figures below come from the same harness runs as the tests make them (model runs on the fit of commit 90caa39 and the logic, harness and routine of commit e4c6ebd). The whole file runs in under 1 s once the harness is built.

| Run | Reference | Options | Result | Polls | Cycles |
|---|---|---|---|---|---|
| search | 1.6 GHz | | 12 | 11 | 736 |
| search | 2.0 GHz | | 7 | 11 | 736 |
| search | 2.4 GHz | | 6 | 11 | 736 |
| forced band | 2.0 GHz | `--force 6` | 6 | 9 | 656 |
| forced band | 2.0 GHz | `--force 5` | 5 | 9 | 656 |
| forced band out of reach | 1.6 GHz | `--force 0` | -1 | 84 | 3376 |
| reference too fast | 4.0 GHz | | -1 | 91 | 3656 |
| reference too slow | 1.0 GHz | | -1 | 91 | 3656 |
| early bit stuck at 1 | 2.0 GHz | `--stuck-early` | -5 | 244 | 9776 |
| early bit stuck, forced band | 2.0 GHz | `--stuck-early --force 6` | -5 | 235 | 9416 |
| early bit stuck, long settle count | 2.0 GHz | `--stuck-early --settle 4096` | -5 | 1870 | 74816 |
| the same with a fixed limit | 2.0 GHz | `--stuck-early --settle 4096 --polls 1000` | -3 | 1000 | 40008 |
| long settle count | 2.0 GHz | `--settle 4096` | 7 | 418 | 17016 |
| poll limit just enough | 2.0 GHz | `--polls 11` | 7 | 11 | 728 |
| poll limit one short | 2.0 GHz | `--polls 10` | -3 | 10 | 408 |
| no polls | 2.0 GHz | `--polls 0` | -3 | 0 | 8 |
| bad band | 2.0 GHz | `--force 16` | -4 | 0 | 0 |
| early release | 1.6, 2.0, 2.4 GHz | `--reference-start 0` | 14, 9, 7 | 11, 15, 22 | 736, 896, 1176 |
| early release, reference at half | 1.6, 2.0, 2.4 GHz | `--reference-start 0.5` | 14, 9, 7 | 11, 15, 11 | 736, 896, 736 |
| settled reference | 1.6, 2.0, 2.4 GHz | `--reference-start 1` | 12, 7, 6 | 11 | 736 |

The failures of the search include the logic's own retry (768 clk_logic cycles, 3072 reference cycles). Every band that a run returned was locked at the return. Each early release returned a band locked with vctrl between 0.374 and 0.409 V, inside the comparator window of 0.276 to 0.418 V, and an error of 1.5 ps at most. With an explicit limit the routine reads no SETTLE, so those runs are 8 reference cycles shorter. The case of a reference stepped during the hold (tests/test_bringup.py, test_lock_lost_during_the_hold) returns -2, and a step after the return leaves the band returned. At 4.0 and 1.0 GHz no band reaches T anywhere on the model's vctrl table (`--query-vctrl` fails for all 16 bands).
