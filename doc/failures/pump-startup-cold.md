# Pump: bias loop dead after a fast cold ramp

## What failed

With the pump in the bias bench's supply ramps, its up and down currents stayed at 0.02 to 0.1% of their settled values 0.2 us after a 1 us ramp at ff (0 C) and at ss and 0 C, while the beta-multiplier and the stages had started. At tt the same ramp reached 97%.

## Cause

The pump's bias is a self-biased cascode loop. vcp comes from a feed on vbn, and vbn only rises once the copy stack carries current through its cascode, whose gate is vcp. With no current anywhere vcp sits near vdd and every pmos cascode is off, and when cold the leakage that would open the loop is too small to do it within the ramp.

## Fix

A start-up branch pulls vcp down while the loop is dead. Its node st has a pull-up of three 1-fin gates on vbp and a pull-down of 8 fins on vbn. In the dead state the sink pulls vbp low, the pull-up is fully on and a 2-fin kick device pulls vcp toward vss. Once the nmos reference carries current, vbn holds st low and the kick device is off, and the pull-up then mirrors the pmos reference at about 0.5 uA. A first version with a pull-up of four rvt gates held on also started every corner, but it drew 11 uA at ff for as long as the pump ran.

## A finding on the way

With the pumps on nbias, the 100 us ramp at ff ended in a time-step abort at 35.8 us ("trouble with node nbias"), with and without the start-up branch, and with the branch the 1 us ramp at ff aborted the same way at 0.56 us. ngspice reports this with exit code 0, the measures then read 0 and the bench failed, as it should. The ramps now run with 0.5 ns and 20 ns steps instead of 2 ns and 100 ns, and complete at every corner.
