# Bring-up routine

The bring-up routine is a small piece of C99 that starts the loop from software and tells the caller which band it locked on. sw/horvek.h holds the register map as #defines and the routine's API, and sw/horvek_bringup.c holds the routine. It reaches the block only through three functions that the platform provides, so the same file builds for the SoC's firmware and for the model harness.

## Platform functions

| Function | What the platform must do |
|---|---|
| `uint32_t horvek_reg_read(uint32_t offset)` | read the 32-bit register at that byte offset from the block's base |
| `void horvek_reg_write(uint32_t offset, uint32_t value)` | write the 32-bit register at that offset |
| `void horvek_wait_cycles(uint32_t cycles)` | wait at least that many clk_logic cycles (the reference divided by 4) |

## Operation

`int horvek_bringup(int band, uint32_t poll_limit, uint32_t *polls)` takes HORVEK_BAND_SEARCH (-1) to let the search pick the band, or a band from 0 to 15 to force it. It goes through these steps:

1. One CTRL write with auto_relock, track_enable and soft_reset set, plus force_band and the band field for a forced band. The soft reset restarts the whole sequence, so the routine can be called again at any time.
2. A poll loop that waits HORVEK_POLL_INTERVAL (8) clk_logic cycles and then reads STATUS, until locked or search_fail is set or poll_limit polls have been made.
3. Once locked, lost_lock is cleared, the routine waits HORVEK_HOLD_CYCLES (64) and reads STATUS again. The loop must still be locked with lost_lock clear.
4. BAND is read and returned.

auto_relock stays on during the poll loop, so a close that does not lock (the 512-cycle limit) or a lost lock restarts the search by itself and the routine just keeps polling. A failed search is tried once more by the logic itself after 768 clk_logic cycles at mid-rail (STATUS then reads neither search_done nor search_fail), so search_fail is final and is returned at once. A reference outside every band is reported after about 1 000 clk_logic cycles, well inside the default poll limit. The number of polls made is written to `*polls` when the pointer is not NULL.

## Return codes

| Value | Name | Meaning |
|---|---|---|
| 0 to 15 | | the band in use, locked and held for HORVEK_HOLD_CYCLES |
| -1 | HORVEK_ERR_SEARCH_FAIL | STATUS.search_fail: the reference is outside every band, or the forced band cannot reach it |
| -2 | HORVEK_ERR_LOST_LOCK | the loop locked but was no longer locked, or had set lost_lock, after the hold |
| -3 | HORVEK_ERR_TIMEOUT | poll_limit polls were made without lock or search_fail |
| -4 | HORVEK_ERR_ARGUMENT | band is not -1 and not 0 to 15; nothing was written |

## Poll bound

The routine reads STATUS at most poll_limit times and then returns. Each poll is the 8-cycle wait plus one APB read of 2 clk_logic cycles, so in the model a poll takes 10 clk_logic cycles (40 reference cycles). HORVEK_POLL_LIMIT is 1000, which gives up after about 10 000 clk_logic cycles (20 us at 2.0 GHz). That leaves room for several full relocks, each of which is about 600 clk_logic cycles. A normal lock from the search takes 11 polls.

## Calling it

The routine must not be called within two clk_logic cycles of rst_n rising. The logic's reset synchroniser still holds the registers in reset then, and the CTRL write would be lost (the routine would still return a band, the one the search picks after reset, whatever band was forced). The harness calls it four clk_logic cycles after rst_n rises.

The macro also needs rst_n held for 2 us after the supply is up, while the bias pair's 0.5 vdd reference settles. After an earlier release the search sees a fast line. At 2.0 GHz, with the reference released from 0 V, the routine returns band 11, and range tracking later moves the loop to band 9, the band a settled start keeps. At 1.6 GHz the search fails and the routine returns HORVEK_ERR_SEARCH_FAIL (see the failure note "Logic: a search during the bias reference's settling ends in search_fail at 1.6 GHz").

## Running it on the model

`make -C model` builds sw/*.c with gcc as C99 and links them into build/model/horvek_harness. The harness implements the platform functions on its bench, so each register access runs the model and the Verilated logic until its APB transfer has completed, and each wait runs four reference cycles a clk_logic cycle.

```
build/model/horvek_harness --params model/params_tt.txt --freq-ghz 2.0 --bringup [--force BAND] [--polls N]
```

It prints result (the return value), band (the band pins at the return), locked, search_fail, polls and cycles (reference cycles from the call to the return). `--step-ghz F --step-cycle N` moves the reference to F GHz from reference cycle N, and `--reference-start R0` starts the bias reference at R0 times 0.5 vdd (see "Loop model", section Line).

## Results

tests/test_bringup.py runs the routine against the model on model/params_tt.txt (tt fit of the schematic) and checks every band against the model's own `--from-reset` search at the same frequency. The figures below come from the same harness runs as the tests make them (model runs). The whole file ran in 1.7 s once the harness was built.

| Run | Reference | Options | Result | Polls | Cycles |
|---|---|---|---|---|---|
| search | 1.6 GHz | | 13 | 11 | 728 |
| search | 2.0 GHz | | 9 | 11 | 728 |
| search | 2.4 GHz | | 6 | 11 | 728 |
| forced band | 2.0 GHz | `--force 8` | 8 | 9 | 648 |
| forced band | 2.0 GHz | `--force 7` | 7 | 9 | 648 |
| forced band out of reach | 1.6 GHz | `--force 0` | -1 | 84 | 3368 |
| reference too fast | 4.0 GHz | | -1 | 91 | 3648 |
| reference too slow | 1.0 GHz | | -1 | 91 | 3648 |
| poll limit just enough | 2.0 GHz | `--polls 11` | 9 | 11 | 728 |
| poll limit one short | 2.0 GHz | `--polls 10` | -3 | 10 | 408 |
| no polls | 2.0 GHz | `--polls 0` | -3 | 0 | 8 |
| reference stepped in the hold | 1.6 GHz | `--step-ghz 2.0 --step-cycle 632` | -2 | 11 | 720 |
| reference stepped after the return | 1.6 GHz | `--step-ghz 2.0 --step-cycle 768` | 13 | 11 | 728 |
| bad band | 2.0 GHz | `--force 16` | -4 | 0 | 0 |
| early release | 2.0 GHz | `--reference-start 0` | 11 | 11 | 728 |
| settled reference | 2.0 GHz | `--reference-start 1` | 9 | 11 | 728 |

The three failures include the logic's own retry of the failed search (768 clk_logic cycles, 3072 reference cycles). Every band that a run returned was locked at the return. At 4.0 and 1.0 GHz no band reaches T anywhere on the model's vctrl table (`--query-vctrl` fails for all 16 bands). Note that 3.2 GHz is not outside every band at tt, where band 1 locks on it.
