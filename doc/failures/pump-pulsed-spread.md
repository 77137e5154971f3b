# Pump: static error over the seeds twice the DC prediction

## What failed

With the three-gate sources the pump's DC spread was 2.8% sigma of dI/I at tt, which with the 34.2 ps reset overlap predicts about 1 ps sigma of static phase error. The mismatch bench with shifts on the pump's devices alone gave 2.17 ps sigma at tt (mean -0.53 ps, worst -4.91 ps at seed 9), and with every device drawn the mean plus four sigma came to 10.1 ps against the specification's 8 ps.

## Cause

The DC script holds the switches on, so it only sees the pairs that set dI/I. In the loop the switches open every cycle, and at each pulse the output source's drain and its stack's inner nodes give up the charge they gained while the switch was open. How much depends on the source's drain voltage, which the cascode gate sets. vcn and vcp came from self-cascode stacks of 4 and 2 fins fed by 6-fin stacks, so they carried several millivolts of spread. In DC that spread cancels, since the reference stacks share the cascode gates, but the reference stacks never switch, so the pulsed charge moves on its own.

We split the pump's devices into groups with `--only` on seeds 2, 9, 14 and 17 (the worst of the pump-only run), circuits of commit 6c83dd0, `HORVEK_MISMATCH_WORKERS=2 signoff sim signoff/horvek.toml mismatch --corner tt --at temp=25` with the bench's command given `--seeds 9 2 17 14` and the globs below, schematic. The nominal static error is -0.59 ps.

| Shifts on | Seed 2 | Seed 9 | Seed 14 | Seed 17 | CPU |
|---|---|---|---|---|---|
| every pump device | -3.37 ps | -4.91 ps | +2.84 ps | -3.45 ps | 1122 s (20 seeds) |
| feeds and self-cascode stacks (`xpump.npfeed*`, `xpump.nnfeed*`, `xpump.nncas_*`, `xpump.npcas_*`) | -1.59 ps | -4.12 ps | +2.10 ps | -3.82 ps | 316 s |
| switches, drivers and gates (`xpump.n*_sw`, `xpump.n*_drv*`, `xpump.n*_nand*`, `xpump.nup_inv*`, `xpump.npre_*`) | -1.25 ps | -1.00 ps | +0.25 ps | -0.98 ps | 363 s |
| cascodes of the output and reference stacks (`xpump.n*_cas[12]`) | -0.49 ps | -0.43 ps | -0.93 ps | -0.33 ps | 315 s |

A sensitivity script outside the tree (pump and beta-multiplier, vctrl held at 0.5607 vdd, equal 34 ps pulses at 2 GHz, one device at a time shifted by one sigma, charge over two cycles, tt, schematic, about 10 CPU-minutes) agrees. The feeds and self-cascode stacks give 0.096 fC sigma of charge a cycle, led by the first gates of the nmos feed (0.041 fC) and of the nmos self-cascode's lower stack (0.032 fC). The output and reference stacks give 0.034 fC, and the copy, the pmos reference and the sink less than 0.004 fC each. At the pump's charge gain of about 52 uA, 0.1 fC is 2 ps.

## Fix

The feeds are now twelve gates of 24 fins, the upper self-cascode stacks eight gates of 16 fins and the lower ones eight gates of 8 fins, four times the gates and fins of before. The currents and the cascode gate voltages stay as they were, and each stack's threshold variance falls to a sixteenth. In the sensitivity script the first gates' sensitivities fall by six to seven times.

The pump-only run over seeds 1 to 20 (same command with `--only xpump.*`, 1237 CPU seconds, schematic) now gives 0.88 ps sigma at tt, mean -0.46 ps, worst -2.00 ps at seed 2. What remains is split about evenly between the output stacks and the switch drive.

With every device of the macro drawn (1325 CPU seconds) the static error at tt is now -0.49 ps mean and 1.19 ps sigma, worst -3.23 ps at seed 2, a mean plus four sigma of 5.26 ps, against 10.1 ps before. The pump, detector and bias benches keep their rows at tt, ss and ff, and the loop bench at tt locks with 0.14 ps of static error and 1.090 mW.
