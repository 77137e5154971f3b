# PFD: reset overlap longer than the pump needs

## What failed

The reset overlap of up and dn was 54.5 ps at tt in a run of the pfd bench on the committed detector, against the 39.9 ps that the detector's notes gave. The loop cancels the pump's up and down current mismatch with a phase offset of the overlap times dI/I, so the overlap multiplied every pump mismatch over the seeds.

## Cause

The reset path held two minimum inverters besides the two that drive rst and rstb, put in to keep the detector clear of a dead zone with margin. The dead zone only needs both pump currents at their full values before the pulses end, which the first design never measured.

## Fix

The two minimum inverters are gone, the rst and rstb inverters are 3 and 5 fins, and the slave's clear device is 4 fins. The overlap is 34.2 ps at tt, 45.0 ps at ss and 27.7 ps at ff. The pfd bench now drives real pumps at 0 ps and at 2 ps either way, with vctrl held, and compares the net charge with 2 ps of full current. It reads 101 to 105% at every corner and crossing. At ss the up current's peak only just reaches its full value inside the 45 ps (99.6% in a run that read the up and down currents on their own), so the overlap is close to its floor there.
