# Horvek registers and control sequence

The logic (rtl/horvek_ctrl.sv and the three blocks under it) runs on clk_logic, the reference divided by 4 (500 MHz at 2.0 GHz, 400 to 600 MHz over 1.6 to 2.4 GHz). It holds six 32-bit registers on an APB subset, searches the band, closes the loop, watches lock and steps the band when vctrl reaches a window edge. Every count below is in clk_logic cycles, and one sample is one clk_logic cycle.

## Bus

The register port is a 32-bit APB subset synchronous to clk_logic: psel, penable, pwrite, paddr[7:0], pwdata[31:0], prdata[31:0] and pready. There is no pslverr and no pstrb.

- pready is tied high, so every access is two cycles: a setup phase (psel = 1, penable = 0) and an access phase (psel = 1, penable = 1) with no wait state.
- A write takes effect on the rising clk_logic edge that ends the access phase. A register read in the next access already shows it.
- prdata is combinational: it carries the addressed register whenever psel = 1 and pwrite = 0 (setup and access phase), and 0 otherwise. The master takes it at the end of the access phase as usual. STATUS and SAMPLES are as of the last clk_logic edge: SAMPLES holds the bits that the logic judged on that edge, and STATUS what it made of them.
- paddr[1:0] are ignored (word registers); bits above each register's fields read 0 and ignore writes. Offsets other than the six below read 0 and ignore writes.
- rst_n resets every register asynchronously; a two-flop synchroniser releases it on clk_logic, so the logic leaves reset on the second clk_logic edge after rst_n rises.

## Register map

| Offset | Name | Access | Reset value | Summary |
|---|---|---|---|---|
| 0x00 | CTRL | R/W | 0x0000_000A | soft reset, auto relock, forced band, tracking |
| 0x04 | STATUS | R, W1C | 0x0000_0000 | lock, search and event flags |
| 0x08 | BAND | R | 0x0000_0008 | band in use |
| 0x0C | SETTLE | R/W | 0x0000_0020 | settle count after each loop closure |
| 0x10 | SAMPLES | R | 0x0000_0000 | sense bits of the last clk_logic edge |
| 0x14 | ID | R | 0x4856_4B01 | fixed identifier ("HVK", version 01) |

### CTRL (0x00)

| Bits | Field | Access | Reset | Meaning |
|---|---|---|---|---|
| 0 | soft_reset | W, self-clearing | 0 | Writing 1 restarts the sequence from the top (the mid-rail hold, then the search) on the next clk_logic edge, and clears every STATUS bit. Reads 0. The other CTRL bits of the same write take effect first, so one write can set force_band and restart. CTRL and SETTLE keep their values. |
| 1 | auto_relock | R/W | 1 | 1: a loss of lock (below) restarts the whole sequence (hold, search, close), and the fourth restart without a held lock stops in FAIL with relock_fail. 0: the logic stops in HOLD with lost_lock set. With auto_relock, a failed search (or a range step past band 0 or 15 before lock) is tried once more after 768 cycles at mid-rail, and only a second failure sets search_fail. A lock, a soft reset and rst_n re-arm that one retry. |
| 2 | force_band | R/W | 0 | 1: the next sequence skips the search and uses forced_band, with both band checks (below) and every lock check kept. Taken when the search would start, so a change takes effect at the next soft reset or relock. |
| 3 | track_enable | R/W | 1 | 1: while locked, a range flag steps the band by one and closes the loop again. 0: the band is held while locked, and a range flag counts as a sample out of lock. Steps before lock do not depend on this bit. |
| 7:4 | forced_band | R/W | 0 | Band used when force_band = 1. |
| 31:8 | - | - | 0 | Read 0. |

auto_relock and track_enable are on at reset, as a user of clocking IP expects: the loop comes up, locks and follows temperature with no software.

### STATUS (0x04)

| Bits | Field | Access | Reset | Meaning |
|---|---|---|---|---|
| 0 | locked | R | 0 | The loop is in lock: after the settle count, 8 samples in a row read in lock; cleared by 4 samples in a row out of lock, by a band step and by any restart. Same as the locked pin. |
| 1 | search_done | R | 0 | The band has been decided (search passed its checks, or the forced band passed them). Cleared at every restart. |
| 2 | search_fail | R | 0 | The reference is out of reach (below); the logic has stopped in FAIL. Same as the search_fail pin. Cleared only by soft reset or rst_n. |
| 3 | lost_lock | R, W1C | 0 | Sticky: lock was lost, or the wait for lock ran out, or a CLOSE ended long, or a harmonic was seen, or a band step past band 0 or 15 was needed while locked. |
| 4 | harmonic_seen | R, W1C | 0 | Sticky: after the settle count the loop ran on a line far too long, s2 = 1 (over 2 T) on one sample or s3 = 1 (over 1.33 T) on 8 samples in a row, whatever early and late read. The logic then restarts, or stops in HOLD, as for a loss of lock (section RUN). |
| 5 | range_step_seen | R, W1C | 0 | Sticky: the band has been stepped by a range flag at least once. |
| 6 | relock_fail | R | 0 | The fourth restart without a held lock (below) has stopped the logic in FAIL. It has no pin, so software reads STATUS to tell it from a slow relock. Cleared only by soft reset or rst_n. |
| 31:7 | - | - | 0 | Read 0. |

Writing 1 to bits 3, 4 or 5 clears them; writing 0 leaves them. An event in the same cycle as the clearing write wins, so no event is lost. Writes to bits 0 to 2 and 6 are ignored. A soft reset clears all seven bits.

### BAND (0x08)

| Bits | Field | Access | Reset | Meaning |
|---|---|---|---|---|
| 3:0 | band | R | 8 | The band on the band[3:0] pins now: a search trial during the search, then the band in use. After a search_fail it is the band that failed (0: reference too fast, 15: too slow, or the forced band). |
| 31:4 | - | - | 0 | Read 0. |

### SETTLE (0x0C)

| Bits | Field | Access | Reset | Meaning |
|---|---|---|---|---|
| 15:0 | settle | R/W | 32 | clk_logic cycles after each release of the preset during which samples are not judged (no lock count, no harmonic check, no range step). 0 judges lock from the first cycle. Range flags wait at least 16 cycles whatever this value is (section RUN). |
| 31:16 | - | - | 0 | Read 0. |

The lock detector takes its own copy of SETTLE at each release of the preset (the step from ARM to RUN) and counts against that copy until the next release. A write therefore takes effect at the next band step, relock or soft reset, and never while the loop runs. A write in the same cycle as the release is taken at the following release. The copy resets to 32 with the register. For example, SETTLE raised from 32 to 4096 while locked leaves the running lock checks alone, and a loss of lock 4 samples later is flagged at once. The relock after it then waits 4096 cycles before it is judged.

### SAMPLES (0x10)

| Bits | Field | Access | Meaning |
|---|---|---|---|
| 0 | s3 | R | tap 3 sense bit |
| 1 | s5 | R | tap 5 sense bit |
| 2 | s8 | R | tap 8 sense bit |
| 3 | early | R | window pair: tap 8 early |
| 4 | late | R | window pair: tap 8 late |
| 5 | range_lo | R | vctrl below 0.4 vdd |
| 6 | range_hi | R | vctrl above 0.6 vdd |
| 7 | s2 | R | tap 2 sense bit (added after review finding S2; bits 6:0 are as the architecture's table) |
| 31:8 | - | - | Read 0. |

SAMPLES is one 8-bit register of the logic. On every rising clk_logic edge it takes the eight bits that the logic itself sees on that edge: the macro's retiming flops (bits 0 to 4 and 7) and the range comparators, which latch while clk_logic is low (bits 5 and 6). A read therefore shows the bits of one edge, the last before the read, and never mixes two. The macro's own outputs may have moved on since, because the retiming flops and the comparators change within the cycle. The register resets to 0 with the rest of the logic, so SAMPLES reads 0 while rst_n is low and until the first clk_logic edge after the reset synchroniser releases. The lock, range and harmonic decisions take the bits directly on the same edge, not from this register.

Judge lock by STATUS.locked (or the locked pin), never by SAMPLES. One read is one sample, where the lock detector asks for 8 in a row after the settle count, and a read of in-lock bits says nothing about the samples around it. SAMPLES is for looking at a loop that will not lock. The decode, valid for a line delay D under 2.67 T: short = ~s2 & ~s3 & (~s5 | s8) (D under T); in lock = ~s2 & ~s3 & s5 & ~early & ~late & ~range_lo & ~range_hi.

### ID (0x14)

| Bits | Field | Access | Value |
|---|---|---|---|
| 31:0 | id | R | 0x4856_4B01: 0x48 0x56 0x4B is "HVK", 0x01 the version of this map |

## Control sequence

The outputs band[3:0], preset, level[1:0] and arm come straight from flops. level: 0 is 0.4 vdd, 1 is 0.5 vdd, 2 is 0.64 vdd (the closing tap, 0.04 vdd above the range_hi threshold), 3 is 0.58 vdd (the search tap). preset = 1 ties vctrl to that tap and holds the pump off.

| Step | Cycles | band | preset | level | arm | What happens |
|---|---|---|---|---|---|---|
| Reset | while rst_n = 0, and 2 after | 8 | 1 | 1 | 0 | reset synchroniser |
| INIT | 8 | 8 | 1 | 1 | 0 | vctrl held at mid-rail, pump off |
| SEARCH | 4 trials of 12, plus 12 for an edge check | trial | 1 | 3 (0 for the slow check) | 0 | see below |
| CLOSE | 8 | result | 1 | 2 | 0 | vctrl preset to the fast edge with the search band; the last 4 samples must read short |
| ARM | 1 | result | 1 | 2 | 1 | PFD armed; it waits for the next tap 8 edge |
| RUN | until an event | result | 0 | 2 | 1 | pump on; settle count, then lock and range checks |
| HOLD | terminal | kept | 0 | 2 | 1 | stopped after a loss of lock or a harmonic with auto_relock = 0; the loop stays closed, locked stays 0 |
| FAIL | terminal | failing band | 1 | 1 | 0 | stopped after search_fail or relock_fail; vctrl parked at mid-rail, pump off |
| RETRY | 768 | failing band | 1 | 1 | 0 | first failure with auto_relock: vctrl at mid-rail, pump off, then INIT again |

Search. Each trial loads a band, waits 4 cycles, takes 8 samples and reads short when at least 5 of the 8 read short (a 4 to 4 tie reads long). The SAR tries band 8, then sets or clears each lower bit: bit 3 is kept if band 8 reads short, and so on down to bit 0, so the result is the slowest band that still reads short at 0.58 vdd. Then:

- Result 0: band 0 is tried once more at level 3 (the SAR never loads band 0 itself). If it reads long, search_fail: the reference is too fast for band 0. Level 3 is used, not 2, so that band 0 is kept only under the same rule as every other band (it reaches T with 0.02 vdd of control to spare, finding S1).
- Result 15: band 15 is tried at level 0 (0.4 vdd). If it reads short, search_fail: the reference is too slow even for band 15 at the slow edge.
- Forced band: no SAR. The forced band must read short at level 3 and long at level 0, else search_fail. The two checks cost 24 cycles.

A search without edge check takes 48 cycles; with one, 60. From rst_n rising, a normal run at the reset value of SETTLE reaches locked in about 2 + 8 + 48 + 9 + 32 + 8 = 107 cycles (214 ns at 2.0 GHz) plus the loop's own settling.

CLOSE. If any of the last 4 samples of CLOSE reads long, the line is still longer than T at the closing tap and the armed detector would pair tap 8 with the wrong reference edge. That is a loss of lock: lost_lock is set, and with auto_relock the sequence restarts with a full search. This happens after a large reference step, where one band step is not enough.

RUN. The first SETTLE cycles (the copy taken at this release) are not judged. After them:

- locked is set after 8 in-lock samples in a row. If it is not set within 512 cycles after the settle count, that counts as a loss of lock.
- While locked, 4 samples in a row out of lock clear locked: a loss of lock.
- A range flag on 2 samples in a row steps the band: range_lo (vctrl at the slow edge, line too fast) steps it up by one, range_hi down by one. A flag counts only while the window pair agrees with it: range_lo while s3 = 0 and late = 0, range_hi while early = 0. A sample on which no flag counts clears the run, so the 2 samples are always consecutive. Range flags are judged from the later of the settle count and 16 cycles after the release, even with SETTLE at 0. While locked a step needs track_enable; before lock it always happens. Each step clears locked, sets range_step_seen and goes back to CLOSE, so the loop closes again from the fast edge, armed, and SETTLE runs again. A step takes priority over a loss of lock in the same cycle.
- A step past band 15 or below band 0 while locked is a loss of lock. Before lock it is a search failure (the reference is beyond the last band), retried once as any failed search.
- At most 4 steps are taken between two locks. The count of steps before lock starts again at every search and at every lock, so each attempt (a search and the closes after it) can take four. A fifth step request before lock is a search failure, so a band pair that can never lock cannot ping-pong forever.
- s2 = 1 on a single sample, or s3 = 1 on 8 samples in a row, is a harmonic, whatever early and late read. It sets harmonic_seen and counts as a loss of lock at once, without waiting for the 512-cycle limit. Neither bit reads in a good lock (s3 = 1 is a line over 1.33 T), and a loop that was pulled long stops short of 2 T on the macro, with tap 8 early and s2 at 0 (failure note "Harmonic bench: the detector's inputs stop on a line near twice the period"), so the window pair can't be used to recognise it. A harmonic takes priority over a band step, a loss of lock and a time-out in the same cycle.
- A loss of lock sets lost_lock. With auto_relock = 1 the sequence restarts at INIT (search_done and locked cleared, sticky bits kept); with auto_relock = 0 it stops in HOLD.

The harmonic check runs only here, after the settle count. The search is never judged for it, because a reference near 4 GHz puts a trial band at 2 T (band 8 at the search tap is 2.04 T at 4.0 GHz on the tt fit), and such a reference must end in search_fail with harmonic_seen clear. A locked loop that is pulled long loses lock on its fourth sample out of lock, before s3 has read 8, so it sets lost_lock alone unless s2 reads 1.

The range flags follow the control voltage, and the window pair tells us whether the line agrees. A real range_lo comes with vctrl gone to the slow edge to lengthen a line that is still short or in the window. A loop pulled long also rails at its slow end and reads range_lo, but with tap 8 late, and with s3 as well when its slow rail is over 1.33 T. A slower band would only lengthen that line, so the close ends by its wait (or by the harmonic check) and the restart closes again from the fast edge. For example, band 6 forced at 2.0 GHz and pulled long pins at 1.24 T with late set, and locks on band 6 after the restart. A real range_hi comes with the line long or in the window, and a reference step large enough to leave the line over 1.33 T at its fast rail reads s3 as well, which does not block it. The closing tap itself reads range_hi with the line short (tap 8 early), and vctrl takes a sample or two to leave it (2 samples at 2.4 GHz on the tt fit), so the flags wait 16 cycles from the release even when SETTLE is shorter. Note that from about 1.5 T less the early window (37 ps on the tt fit), tap 8 wraps round and reads early, so range_hi stops counting there and the loss of lock or the harmonic check ends the close instead.

HOLD keeps the loop closed with the pump running (preset 0, arm 1, level 2), so vctrl goes on following the detector, but nothing is judged there. locked stays 0, no band step is taken, and the harmonic check does not act, so a loop that drifts onto a harmonic in HOLD sets no further flag. Only a soft reset or rst_n leaves HOLD.

### Restarts without lock

With auto_relock = 1 the logic counts the restarts that come without a held lock in between: a wait for lock that runs out, a CLOSE whose last samples read long, a harmonic, and a loss of lock (a band step past band 0 or 15 while locked included). The count clears once locked has held for 1024 cycles in a row, and at a soft reset and rst_n. A lock that comes and goes faster than that (an intermittent sense bit) leaves the count as it is. The fourth restart without a held lock does not restart. The logic stops in FAIL instead, with vctrl parked at mid-rail and the pump off, and sets relock_fail. Band steps before lock are not restarts, and a failed search keeps its own single retry, so the two failures name different causes:

| Case | Ends in |
|---|---|
| Reference outside every band, forced band that can't reach T | search_fail, after the retry |
| Pump that never pulls vctrl into the window (dead, or reversed, with tap 8 early at the closing tap) | relock_fail, after four restarts |
| Range steps before lock that run past band 0 or 15, or past four in one attempt | search_fail, after the retry |
| Search passes but lock never comes (a sense bit stuck out of lock) | relock_fail, after four restarts |
| Loop pulled long at every close (a harmonic each time) | relock_fail, after four restarts |
| Lock that comes and goes, never held for 1024 cycles | relock_fail, after four restarts |
| Restarts without lock, then a search that fails twice | search_fail |

With auto_relock = 0 nothing is counted. The first loss of lock, harmonic or wait that runs out stops the sequence in HOLD with lost_lock set.

### Bound

Every step of the sequence is a fixed count except RUN, which ends in lock, a band step, a harmonic or the wait limit. The longest steps are:

| Step | Cycles at most |
|---|---|
| INIT | 8 |
| SEARCH with its edge check | 60 (24 for a forced band) |
| CLOSE and ARM | 9 |
| RUN without lock | SETTLE + 512 |
| RETRY | 768 |

The bound is counted from the first INIT cycle of a sequence to the clk_logic edge that sets search_fail or relock_fail. After a soft reset, INIT begins on the clk_logic edge after the one that ends the CTRL write, and after rst_n on the second clk_logic edge after rst_n rises.

A restart without band steps takes at most 589 + SETTLE cycles. A sense bit stuck out of lock takes no band step, and every attempt runs out its wait, so it reaches relock_fail after four of them, within 2356 + 4 SETTLE cycles (2484 at the reset value of SETTLE, 5.0 us at 2.0 GHz). If one of those searches fails on the way, its retry adds the failed search and the wait at mid-rail, 68 + 768 = 836 cycles, which makes 3192 + 4 SETTLE.

Band steps before lock are not restarts, and their count starts again at every search, so each attempt can take four. Each adds a CLOSE, an ARM and a RUN, and one attempt from INIT takes at most 68 + 5 (521 + SETTLE) cycles. A sequence in which locked never sets makes at most five attempts (four that end in a restart and one failed search that is retried) and one retry wait. It reaches search_fail or relock_fail within 14 133 + 25 SETTLE cycles: 14 933 at the reset value of SETTLE (29.9 us at 2.0 GHz, 37.3 us at 1.6 GHz) and 116 533 for SETTLE = 4096. A loss of lock after a held lock is itself the first restart, so from there the sequence stops at least one attempt sooner. benches/rtl_bound_tb.sv drives the logic in Icarus down the longest of these paths, with every attempt's band steps taken on the last two samples before its wait runs out, and reads exactly 14 133, 14 933 and 116 533 cycles for SETTLE = 0, 32 and 4096. For the stuck bit it reads 2484 cycles at SETTLE = 32, 3320 with one failed search on the way, and 18 740 at 4096 (tests/test_rtlbench.py, logic of commit 08a266b).

The bound holds only while locked never sets. A lock, however short, renews the retry of a failed search and the count of band steps, and only the restart count carries over it. A part whose lock comes and goes still reaches relock_fail at its fourth restart without a held lock, but each restart can follow its own searches, retry and band steps, so the time to get there has no fixed bound. A band step taken while locked is not a restart at all, and a loop that locks, steps its band and locks again is never stopped by the logic (range_step_seen shows it).

## Bringing it up

After rst_n the logic runs by itself: poll STATUS until locked (bit 0), search_fail (bit 2) or relock_fail (bit 6), or, with auto_relock = 0, lost_lock (bit 3). A few hundred clk_logic cycles are enough for a normal lock. A polling limit must cover the bound above for the SETTLE in use, in clk_logic cycles, so read SETTLE back, derive the bound from it and count the cycles that the polls wait, not the polls. To use a fixed band, write CTRL = forced_band << 4 | 0x0E | 0x1 (force_band, auto_relock, track_enable and soft_reset in one write). To lengthen the settle time, write SETTLE first and then soft reset. Read SAMPLES for the raw bits when the loop will not lock: in lock they read s2 s3 s5 = 0 0 1 with early, late, range_lo and range_hi all 0. Lock itself is STATUS.locked, not a read of SAMPLES.
