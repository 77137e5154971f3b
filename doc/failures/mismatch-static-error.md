# Mismatch bench: static phase error over the seeds

**What failed.** With every device of the macro mismatched, the static phase error composed for
each seed reads -22.47 ps at tt for the worst seed (seed 15), against the specification's 8 ps
(run w1 of the mismatch bench's results, `HORVEK_MISMATCH_WORKERS=3 signoff sim
signoff/horvek.toml mismatch --corner tt --at temp=25`, schematic, bench of commit 1f3ff0c). The
sigma over the 20 seeds is 11.1 ps, while the line without shifts reads 0.01 ps. At ss and ff the
worst seeds read about 20 ps as well, and at ff seed 16's pump stalls (see "Mismatch bench: the
pump's bias stalls on seed 16"). A closed loop with seed 15's shifts on every device locked at
-22.12 ps.

**Cause.** The pump. With shifts on the pump's devices alone (`--only 'xpump.*'`, seeds 2, 12, 15,
16 and 17, hand run of the bench of commit 01c99c9 with the tt corner's header and cells,
schematic) the five seeds read -18.7, +14.9, -20.3, +11.7 and +16.5 ps, against -20.0, +14.1,
-21.7, +14.3 and +17.2 ps with every device mismatched in the same bench. The detector alone (`--only 'xpfd.*'`) gives at most 0.97 ps on the same seeds, and the
phase buffers on tap 0 and tap 8 (`--only 'xline.xb[08].*'`) at most 0.45 ps. Seed 15's pump gives
+0.83 fC at zero error, about 16 ps of error at the nominal gain of 51 uA a picosecond. If it all
came from the currents over a reset overlap of about 45 ps, up and down would differ by about a
third, well beyond the 9.3% sigma that the design review found for the output mirrors alone. The
pump's bias stacks (their 2-fin feeds and small cascode gate stacks) are the likely rest, but
their share has not been measured apart.

**Fix.** Pending in the circuits. The pump's reference and bias stacks need to match as the output
stacks do, and the reset overlap, which multiplies every current difference, needs to be as short
as the switches allow ("Horvek architecture", section "Changes for mismatch and the kit's gate"). The
bench now holds the worst seed to 8 ps at tt, ss and ff through the row static_error_mismatch.

On the pump with 1:1 copy and nmos reference stacks, three-gate sources and the shorter detector reset, the worst seed read 5.73 ps at tt and 8.45 ps at ss and 0 C, and the mean's size plus 4 sigma 10.1 ps at tt. The cascode-gate feeds and self-cascode stacks then set most of the spread in pulsed operation (failure note "Pump: static error over the seeds twice the DC prediction"), and with them enlarged the worst seed reads 3.23 ps at tt, 3.91 ps at ss, 2.35 ps at ff and 4.24 ps at ss and 0 C, with mean plus 4 sigma at most 7.77 ps (doc/mismatch.md, runs x1 to x4).
