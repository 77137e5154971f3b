# Behavioural stage delay snapped to the time step

## What failed

In the first version of beh_stage the input switched the charging current over 5 mV around vdd/2. The armed loop settled with the error stuck near -0.6 ps for 18 cycles while vctrl fell by 2 mV, which should have moved the line by 1.3 ps. The error then jumped to -0.06 ps with vctrl unchanged. Against the delay formula the simulated line was off by anything from 0.03 to 1.65 ps from one cycle to the next.

## Cause

The comparator output of the previous stage crosses those 5 mV in about 0.3 ps, which is less than the 0.5 ps maximum time step. Every ramp therefore started on a time point, and because the time points repeat with the reference breakpoints, the line delay moved in steps of the time step rather than with vctrl.

## Fix

The input now steers the current over 40 mV, so the turn-on is spread over several time steps and the trapezoidal rule integrates it. The line then follows the formula smoothly, with a steady excess of about 0.9% of the delay from the comparator and steering slopes. The stage comment gives the reason.
