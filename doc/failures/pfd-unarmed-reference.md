# PFD testbench: the unarmed reference instance

The pfd testbench needs a plain three-state detector beside the armed one, to show the wrong pairing of a loop closed with the line shorter than T. It has to be the same subcircuit, so the plain instance is the detector with its arming flop already set.

## What failed

The first version held arm high from time 0 on the plain instance and started the fb source only when the loop was closed. It gave the right pairing, exactly like the armed instance, because its arming flop still waited for the first fb edge and ignored every ref edge before it. Holding arm high does not make the detector plain.

The second version added one fb pulse and then one ref pulse before closing, to set the arming flop and clear both outputs, with arm still high from time 0. At tt it worked. At ss the operating point left the flops undefined, the reset from that start released only after about 130 ps, and it swallowed the fb pulse at 100 ps. The ref pulse then set up and left it high until the first fb edge of the run, so the plain instance again showed the right pairing, for the wrong reason.

## Fix

The plain instances now see arm low for the first 50 ps, which clears every flop from a defined state, then an fb pulse at 200 ps and a ref pulse at 400 ps. Both are well clear of the start at every corner, and the first event after closing is a ref edge. The testbench gives the wrong pairing in the first cycle at tt, ss and ff, and the closing pulse is 461 to 481 ps wide.

## A finding on the way

At D = 430 ps the plain detector pairs wrongly only in the first cycle. After each fb edge it takes about 100 ps (tt) before it can accept a ref edge, and the next ref edge arrives 70 ps after fb, so it is skipped and the detector falls into the right pairing. The testbench therefore also closes the loop at D = 360 ps, where the wrong pairing holds in every cycle. The arming flop is still needed at 430 ps, because the one wrong cycle already moves vctrl across most of the control window.
