# Delay line: range, overlap and delay gain

**What failed.** The first sizing (starving devices at half the diode's fins, 0.7 fF fixed load a
node) put band 0 at 580 ps at tt, too slow to reach 2.4 GHz at ss. Speeding it up with a strong
control leg (8 fins over 5k, about 30% of the stage current at mid-window) met the range but gave a
delay gain of 2.26, 1.57 and 0.99 ps/mV at the window's slow edge, middle and fast edge at tt. That
is a loop gain g of 0.39 at mid-window with 50 uA into 200 fF, over the 0.375 that the bandwidth
limit allows, and a spread of plus and minus 40% across the window.

**Cause.** The delay of a starved inverter goes as 1/I, so the gain goes as D squared times the
control transconductance; a wide control range spreads it by the square of the span. The bit 0 load
cannot be smaller than the switch and its 0.15 fF wire, so a small fixed load makes the band 0 to 1
step large.

**Fix.** 4-fin starving devices at 1:1 with the bias diodes, 0.35 fF fixed load a node, and a
control leg of 8 fins over 9k (18% of the stage current at the slow edge, 30% at mid-window and 41% at the fast edge, from a DC sweep of the bias generator). The
delay-line bench then gives a span of 1.24 at tt and Kdl of 1.11, 0.93 and 0.71 ps/mV (plus and minus
22%). Band overlap is 51% at tt but only 12.9% at ss, where the control leg has less headroom; the
row (10%) is met, the plan's 20% is not.
