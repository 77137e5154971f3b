# Agreement run: a 25 ps start cannot be armed directly

## What failed

The agreement run was first to start the transistor loop with vctrl set by `.ic` to where the model puts the line 25 ps long, armed and with the pump on, and to compare the error's decay with the model started the same way. Neither sign of the step gives a decay there. With the line 25 ps long the first tap 8 edge after arming comes just after a reference edge, so the detector pairs it with the following one and holds dn on for almost a period, about 120 mV of vctrl. With the line 25 ps short the first reference edge comes too soon after the enabling edge. A detector bench at tt with leads of 25.5, 35.5 and 45.5 ps took the reference edge only at 45.5 ps, and at the others dn stayed on for 578 and 588 ps.

## Cause

The first tap 8 edge after arming both enables the detector and sets dn, and the up flop can take a reference edge only once enable has risen and its master has set. That takes 35 to 45 ps at tt. The logic never meets this, because it arms while preset still holds the pump off.

## Fix

The agreement run closes the loop as the logic does: the detector is armed while preset holds vctrl on the search tap, and preset is released once the detector has paired a few edges. The reference period is chosen so that the model's line at the search tap is 25 ps shorter than a period, which makes the tap the model's lock voltage offset by 25 ps of delay, and the model starts there at the same period. The bandwidth runs of the model start from a line 4 ps short for the same reason.
