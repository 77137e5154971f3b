# Random-jitter estimate

The noise bench (horvek/noise.py) estimates the random jitter of phase8 against the reference, in the locked loop at 2.0 GHz, integrated from 1 MHz to 1 GHz. This is the figure of the specification's stretch row random_jitter (at most 1.0 ps rms). ngspice has no periodic noise analysis and its devices are silent in transient, so the figure is an estimate. It is built from .noise runs at bias points of the locked cycle and from delay sensitivities read off a kicked transient. It is never the jitter of a noiseless run. Every figure below is from the schematic.

The bench is a command bench with every block in `cell`, as the model bench is, and runs with `signoff sim signoff/horvek.toml noise --corner C`. It finds its own operating point and shares nothing with the other benches.

## Method

### Operating point

We run the band search as the loop bench does (four trials at the 0.58 vdd search tap) and keep the same band. vctrl is then set so that the running line of that band delays one period. The search's own trial of the band is the first point, a run at 0.52 vdd the second, and secant steps follow until the sixth edge through the line reads within 1 ps of 500 ps. The last two points give the delay gain Kdl. These runs carry the detector loads on buf0 and phase8, as the model bench's line runs do.

### Sensitivity of the line

One transient on the running line kicks the two switching nodes of stage 4. These are the first inverter's output (mid, which falls for a rising tap edge) and the tap itself (tap4, which rises). Each kick is a 2 ps current pulse of 0.4 fC, about 3% of the charge a node swings. There is one kick a cycle, at ten fixed offsets from the node's half-swing crossing, from 90 ps before it to 200 ps after it. Every fifth cycle is left alone and the baseline delay is interpolated between those cycles, so a slow drift of the line cancels. The delay shift at phase8 over the charge is the impulse sensitivity Γ(τ) of that node. The run uses a fixed 2.4 ps step (208 steps a cycle, which does not divide the period) and one ngspice thread.

In the tt run of the results below (schematic), Γ of mid peaks at 7.1 ps/fC about 8 ps before mid crosses half swing. Γ of tap4 peaks at -7.3 ps/fC about 20 ps before tap4 crosses, since charge on a rising node speeds it up. A kick 200 ps after the crossing moves phase8 by less than 0.05 ps.

### Noise sources

The stage's devices are taken one bias point at a time. At every kick offset the stage's input, mid and tap4 are held at the voltages of an unkicked cycle, with vbn and vbp held at their running values. .noise then gives the short-circuit noise current of the held node from 100 kHz to 10 GHz. It is read through a current-controlled voltage source of 1 V/A, because ngspice's noise output must be a voltage. An AC run with 1 V on vbn, and then on vbp, gives the node current per volt of each bias line at the same points.

The bias lines are taken from the static line with its own beta-multiplier and bias generator, vctrl held by a noiseless source. Their noise enters every stage through the starving stacks, so the bench adds up the coupling over the transition (s = ∫ Γ g dτ for each line, in seconds per volt) and asks .noise for the noise of s_n vbn + s_p vbp directly. This keeps the correlation between the two lines, which share the beta-multiplier and the diode node of the bias generator. The AC gain from vctrl to the same sum, times eight, is a second reading of Kdl (kdl_isf). It checks the kicked sensitivities against the line runs. The kicks read 8% high at tt, 11% at ss and 19% at ff, so the bias-line share may be overstated by about as much.

The pump is taken with its beta-multiplier and vctrl held at the lock voltage. .noise gives its output noise current with both switches on and with both off, and .op gives the up and down currents. Both currents flow for the detector's reset pulse every cycle in lock. The bench measures that pulse with the real detector driving the real pump, using the model bench's own deck.

Every spectrum is split into a white floor, its lowest value up to 1 GHz, and the flicker part above it. Above 1 GHz the capacitances inside the cascodes and stacks roll off the short-circuit current (at tt the pump's falls five times by 10 GHz), which says nothing about the sources.

### From sources to phase8

For one stage and one edge, white noise of one-sided density S_w(τ) gives the variance σ² = ½ Σ ∫ Γ² S_w dτ, summed over both nodes. It is independent from edge to edge, so it spreads evenly up to half the reference frequency, as a density of 2σ²T. Flicker changes little within a cycle, so its amplitudes add over the transition before squaring, [∫ Γ √S_f dτ]². The charge the pump adds each cycle has the density τ_on² S_f + τ_on T S_w for the on time, and the same with T - τ_on for the off time.

The loop is taken as first-order in discrete time, with the loop gain per cycle g = Icp Kdl / C from the pump's .op, the line runs and the filter capacitor as netlisted. A delay disturbance on the line sees the error response E = (z - 1)/(z - 1 + g). A charge q on the filter moves the line by Kdl q / C and then sees 1/(z - 1 + g), a low-pass. Stages 1 to 8 lie between the taps that the detector compares and are shaped by E. Stage 0 lies in front of both, so the loop never sees its noise and it reaches phase8 unshaped. The bias noise reaches the eight stages as the edge passes each of them, k/8 of a period after tap 0, which averages a fast wobble a little. The three spectra of phase8 are integrated from 1 MHz to 1 GHz, half the reference frequency, by Simpson's rule over log frequency, where a flicker spectrum is flat.

## Results

From `signoff sim signoff/horvek.toml noise --corner C` on the tree of commit dd77d9b, before the nbias filter (schematic, an estimate):

| Corner | Band | vctrl | Kdl, line runs | Kdl, kicks | Loop gain g | Bandwidth | Line | Bias lines | Pump | Random jitter | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 8 | 0.542 vdd | 1.38 ps/mV | 1.50 ps/mV | 0.200 | 71.1 MHz | 0.63 ps | 1.55 ps | 0.29 ps | 1.69 ps | 220 s |
| ss | 6 | 0.529 vdd | 0.86 ps/mV | 0.96 ps/mV | 0.116 | 39.4 MHz | 0.65 ps | 1.15 ps | 0.22 ps | 1.34 ps | 199 s |
| ff | 12 | 0.568 vdd | 1.30 ps/mV | 1.55 ps/mV | 0.245 | 89.5 MHz | 0.56 ps | 1.49 ps | 0.28 ps | 1.62 ps | 229 s |

The estimate misses the stretch row at every corner. The bias lines give most of it, because their noise moves all nine stages in the edge's path together and the loop removes it only below its bandwidth. The failure note "Random jitter: bias-line noise common to every stage" has the breakdown and the fixes that would close it. Without the bias lines the stages and pump would give 0.69 ps at tt. Flicker noise plays a small part. At tt the stage node currents have their flicker corner below 1 MHz, and over 99% of the bias-line noise between 10 and 100 MHz is thermal.

plots/phase_noise_tt.png shows the phase noise of phase8 by source at tt from the same run. The pump dominates below about 7 MHz and the bias lines from there up, with a peak near the loop bandwidth. The stages come level with the bias lines only at the top of the band.

The bias generator now filters nbias at about 2 MHz. With that filter the same bench read 1.478 ps at tt, 1.191 ps at ss and 1.411 ps at ff, the bias lines 1.307, 0.973 and 1.265 ps of it, and the stages and pump as above (`signoff sim signoff/horvek.toml noise --corner C` on a copy of the tree with the filter, schematic, an estimate). The note "Random jitter: an RC filter on nbias in the bias generator" in doc/failures gives the runs and what leads now.

At ss the CI run of commit 12e12de read 104 ps, because one held bias point (the input at 0.6147 V) solved to an operating point with 26 MA through the source on the first inverter's output. The bench now solves every held point first and checks the current its sources carry. A point over 10 mA has its input moved by 1 mV, a thousandth of the edge, which gives the physical point (90 uA), and a point still over the limit fails the bench. With that check the ss run reads 1.191 ps, with one point moved (`signoff sim signoff/horvek.toml noise --corner ss`, schematic, an estimate).

## Checks

Two hand runs at tt repeat the bench with its band and set point fixed (schematic, the tt run's own header and cells). With kicks of 0.2 fC instead of 0.4 fC, rj_rms_ps reads 1.687 ps against 1.693 ps and the peak of Γ for mid 6.99 ps/fC against 7.12 ps/fC, so the kicks are small enough to be linear. With a 1.2 ps step in the kicked run, rj_rms_ps reads 1.692 ps, stage_white_fs 199.6 fs (199.7 fs) and kdl_isf_ps_per_mv 1.497 (1.498), at about twice the CPU time of that run.

tests/test_noise.py checks the measurement code against known answers. Examples are a synthetic delay shift with a drifting baseline, white noise through a first-order high-pass and a 1/f spectrum on a grid of five points a decade integrated over the band, the loop's responses at DC and half the reference frequency, and the charge and timing of the kick pulses. A missing kick, a missing or garbled .noise output and a spectrum that does not cover the band all fail.

## Assumptions

- The bias points are quasi-static. The held nodes take the voltages of the running line, but the internal nodes of the starving stacks settle to their DC values rather than following the transient.
- Stage 4 stands for every stage, because every tap carries the same load.
- Within one node's transition the flicker of its devices is taken as one source, which overstates it where two devices take turns.
- The input buffer, the phase buffers, the detector and the reference source are left out, and so is the noise of the bias lines above 1 GHz, which their decoupling rolls off.
- The bias noise is taken at the static line's operating point, and the running line's pull on vbn and vbp is ignored.
- The loop is first-order and ignores the lag of the bias lines behind vctrl (bias_settle_ps of the model bench), which the model bench fits as bias_tau.

## Bench figures

| Figure | Meaning |
|---|---|
| rj_rms_ps | random jitter of phase8 from 1 MHz to 1 GHz, an estimate (row random_jitter) |
| rj_line_ps, rj_bias_ps, rj_pump_ps | the share of the stage devices, the bias lines and the pump |
| band, vctrl_frac, vctrl_v | operating point, and line_delay_ps the delay read in the kicked run's unkicked cycles |
| kdl_ps_per_mv, kdl_isf_ps_per_mv | delay gain from the line runs and from the kicked sensitivities |
| pump_ua, reset_pulse_ps, filter_c_ff | mean of the up and down currents at lock, the on time of both and the filter capacitor |
| gain_per_cycle, bandwidth_mhz | loop gain per cycle and the -3 dB frequency of the first-order loop, -ln(1 - g) Fref / 2π |
| bias_vbn_v, bias_vbp_v | bias lines of the running line |
| stage_white_fs | rms jitter one stage adds to an edge from white noise |
| isf_mid_peak_ps_per_fc, isf_out_peak_ps_per_fc | largest sensitivity of each node, with its offset from the crossing in isf_*_peak_at_ps |
| cpu_s | CPU seconds of the bench and all its ngspice runs |

The bench also writes noise_spectra.csv into its run folder, the one-sided density of phase8's time deviation from each source on a log grid. `python3 -m horvek.noise plot FILE` makes the plot from that file.
