# Model fit: delay against a ramped vctrl

## What failed

To keep the run count down, the line is characterised on a vctrl ramp, one delay a reference cycle, and each delay is given the vctrl its edge saw. The first version took the mean over the edge's flight of the static vctrl read back from vbn and from vbp. At tt for band 5 (before the bias was rebuilt for junction areas) it gave 536.1 ps at 0.5 vdd against 538.4 ps with vctrl held. Reading the bias from vbn alone or from vbp alone gave 524.9 and 547.7 ps, and a cubic through the ramp's delays missed held-vctrl runs by up to 4 ps near the ends of the window.

## Cause

The bias lines follow vctrl slowly because of their decoupling. vbp covered 63% of a step in about 0.65 ns and vbn, a mirror of it, in about 1.3 ns, so on a ramp of 0.09 vdd a nanosecond the two lines disagree by about 0.05 vdd. How much the rising delay of a stage follows each line is set by the stage, not by an even split. A time average over the flight also weights the slow stages twice, and the delay curve flattens at both ends of the window, which a cubic cannot follow.

## Fix

The static vctrl is read from vbn and vbp at each stage's own transit and averaged over the eight stages. The share of vbn is found once a temperature from one run with vctrl held, in the band the search keeps at 2.0 GHz and where that band reaches T, and is then used for every band (bias_weight_vbn). A natural cubic spline through the ramp's delays gives the table. A second held run at the search tap checks the table (table_check_ps, 0.1 ps at tt). The model bench prints both, and bias_settle_ps for the current bias.
