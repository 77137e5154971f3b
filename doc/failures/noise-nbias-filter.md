# Random jitter: an RC filter on nbias in the bias generator

## What failed

The random-jitter estimate missed the stretch row random_jitter (at most 1.0 ps rms from 1 MHz to 1 GHz) at every corner, and the bias lines gave most of it (see "Random jitter: bias-line noise common to every stage"). The first fix tried is a low-pass on nbias inside the bias generator, in front of the fixed leg (Nf) and the two half tails (Nt1, Nt2). It takes out the beta-multiplier's share, but the estimate still misses the row at every corner, by 0.48 ps at tt, 0.19 ps at ss and 0.41 ps at ff.

| Corner | Random jitter before | Bias lines before | Random jitter, 40k filter | Bias lines, 40k filter | Random jitter, 400k filter | Stages | Pump |
|---|---|---|---|---|---|---|---|
| tt | 1.69 ps | 1.55 ps | 1.48 ps | 1.31 ps | 1.48 ps | 0.63 ps | 0.29 ps |
| ss | 1.34 ps | 1.15 ps | 1.19 ps | 0.97 ps | 1.19 ps | 0.65 ps | 0.22 ps |
| ff | 1.62 ps | 1.49 ps | 1.41 ps | 1.26 ps | 1.40 ps | 0.56 ps | 0.28 ps |

Every figure is from `signoff sim signoff/horvek.toml noise --corner C` (schematic, an estimate). The tt figures come from runs on one tree with the same stage netlist, which differ only in the bias generator. The ss and ff figures before are the ones in "Random-jitter estimate", section Results, and the 40k runs found the same band and nearly the same loop gain there (0.117 against 0.116 at ss, 0.245 at both ff runs). The stage and pump columns are from the 40k runs. The 400k run at ff found a higher delay gain at its lock point (1.39 against 1.30 ps/mV, loop gain 0.260), so its figure also compares two operating points.

## Cause

The beta-multiplier's noise holds only 29% of the bias-line power that the bench counts at tt. We reran the bias deck of the tt run with ngspice's per-device noise and weighted each device's spectrum by the loop's error response over 1 MHz to 1 GHz, as the bench does (hand run, schematic). Of the 1.55 ps, the beta-multiplier gives 0.83 ps and the bias generator's own devices 1.30 ps. Between 10 and 100 MHz, without the weighting, the beta-multiplier does hold 74% of the power, as the earlier hand run found. Its noise on nbias is flat at about 17 nV/sqrt(Hz) up to 30 MHz and falls to 10 nV/sqrt(Hz) at 100 MHz, because of nbias's own capacitance. The loop passes the bias noise unshaped above its bandwidth, so most of the weighted power lies between 100 MHz and 1 GHz. There the folding diode and the mirrors of the bias generator take over, whose noise reaches the stacks through the decaps' pole of a few hundred megahertz.

With the 40k filter the beta-multiplier's share falls to 0.03 ps. At tt, in the same breakdown, the bias generator's devices are left:

| Device | Role | Share of the bias-line power |
|---|---|---|
| Np0 | PMOS diode that sums both legs | 37% |
| Nf | fixed leg | 20% |
| Nns, Np2, Nns2 | fold into the vbp stack | 24% |
| Nc1, Nt1, Rdeg | control pair | 10% |
| Np1, Nnd1, Nnd2, Npd1, Npd2 | copy into vbn and both stack diodes | 8% |
| Rnb | the filter's own resistor | 0.2% (0.06 ps) |

## Fix

The filter is a series resistor from the nbias port to a local node nbf, which carries the gates of Nf, Nt1 and Nt2, and a capacitor from nbf to vss:

| Element | Value at tt | Reason |
|---|---|---|
| Rnb | 40k (res_scale) | pole near 2 MHz, and a leakage drop of a few tens of microvolts |
| Cnb | 1.75 pF (cap_scale) | with about 0.25 pF of gate on the three 800 nm mirrors, 2.0 pF on nbf |

An AC run of the bias generator with its beta-multiplier (hand run, schematic) reads 0.26 pF of mirror gate on nbf at tt, 0.22 pF at ss and 0.32 pF at ff. The pole lies at 2.0 MHz at tt, 1.5 MHz at ss and 2.6 MHz at ff, far under the loop bandwidth of 39 to 96 MHz.

The first version had Rnb at 400k, a pole at 0.2 MHz. It took the same noise out (table above), but the bias bench failed with it. After the 1 us supply ramp the stage current read 8.4 uA at ss (130 uA once settled) and 10.6 uA at tt, so ss read started = 0, and at tt the 100 us ramp stopped with "Timestep too small" on nbias (`signoff sim signoff/horvek.toml bias --corner tt,ss,ff`, schematic). The filter's time constant, 0.8 us at tt and 1 us at ss, held the mirrors back while the beta-multiplier had already started. With 40k the time constant is 80 ns, and the same bench reads started = 1 at tt, ss and ff, with 154, 142 and 184 uA of stage current after the 1 us ramp and 136, 131 and 166 uA after the 100 us ramp.

The gate current of the 288 mirror fins flows through Rnb. An operating point of the same hand deck, with Rnb at its value and then at 1 ohm, gives the drop and its effect on the fixed leg's current (Nf's drain current) and on the stage current (read in a copy of the vbn stack):

| Case | Drop, 40k | Fixed leg, 40k | Stage current, 40k | Drop, 400k | Fixed leg, 400k |
|---|---|---|---|---|---|
| tt, 25 C | 6.8 uV | -0.010% | -0.009% | 68 uV | -0.10% |
| ss, 105 C | 18.7 uV | -0.021% | -0.018% | 187 uV | -0.21% |
| ff, 0 C | 3.9 uV | -0.006% | -0.006% | 39 uV | -0.06% |
| ff, 105 C, 0.735 V | 10.0 uV | -0.012% | -0.010% | 100 uV | -0.12% |

The drop includes the current of the simulator's rshunt (1e10 ohm) on nbf, about 36 pA, so the leakage alone moves the current a little less. Every case stays well inside 0.5%.

Rnb's own thermal noise is 26 nV/sqrt(Hz) on nbf below the pole (kT/C is 45 uV rms on 2 pF). Above the pole it falls as 1/f, to 4.6 nV/sqrt(Hz) at 10 MHz and 0.5 nV/sqrt(Hz) at 100 MHz, where the unfiltered nbias carries 16 and 10 nV/sqrt(Hz). After the loop's weighting it gives 0.06 ps at tt, against the 0.83 ps that the filter removes.

The filter also takes the supply ripple that the beta-multiplier passes to nbias off the fixed leg and the tails. The loop bench at tt, run with the 400k version, reads less ripple jitter, and its other figures barely move:

| Figure | Before | 400k filter |
|---|---|---|
| locked | 1 | 1 |
| static_error_ps | 0.104 | 0.020 |
| jitter_pp_ps | 5.738 | 3.395 |
| power_mw | 1.0443 | 1.0441 |
| vctrl_at_lock_frac | 0.5419 | 0.5430 |

Both are `signoff sim signoff/horvek.toml loop --corner tt` on one tree, band 8 (schematic). The loop bench has not been run with the 40k filter, whose attenuation at 50 MHz is about 25 rather than 250.

The delay-line bench at tt (`signoff sim signoff/horvek.toml delayline --corner tt`, schematic) barely moves with either filter:

| Figure | Before | 40k filter | 400k filter |
|---|---|---|---|
| line_min_ps | 273.93 | 273.94 | 274.07 |
| line_max_ps | 955.42 | 955.51 | 956.39 |
| overlap_min_pct | 75.46 | 75.46 | 75.47 |

Its reruns at tt with fast passives (res_scale 0.8, cap_scale 0.9) and with doubled wire loads moved by under 0.1% with either filter.

## Next step

The row needs the bias generator's own noise to fall too. Without any bias-line noise the stages and the pump would still give 0.69 ps at tt. If the noise of Np0 and Nf were gone entirely, the device table above leaves 0.85 ps of bias-line jitter and 1.10 ps in all at tt, so the fixed leg's path alone is not enough. Taking out the fold into vbp as well leaves 0.57 ps and 0.89 ps in all. These two figures come from scaling the tt breakdown, not from a run.

We propose (not built) to give the fixed share of both stack diodes its own path from nbf, filtered again after any fold, and to keep only the control pair's share in the fast path through Np0. The vbp stack's fixed share can be sunk by a long NMOS mirror on nbf straight from the vbp diode, with no fold at all. The vctrl path to vbn and vbp, and therefore bias_settle_ps and the agreement row, would stay as they are, while the devices that set 80% of the current and most of the noise would be filtered. More decap on vbn and vbp would also cut the noise above 100 MHz, but it lowers the pole that the loop sees through vctrl.
