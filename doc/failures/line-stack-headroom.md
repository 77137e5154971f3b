# Delay line: stacked starving devices out of headroom at ss

## What failed

The starving devices became series stacks for matching. Three 8-fin nmos and three 16-fin pmos lvt devices in series meet sigma(dI/I) of 1.5 to 2.3% over the corners in a DC run with 150 seeds, but they need about 0.5 V of gate drive at 50 uA at ss. In the stage the stacks then left saturation before the output reached mid-swing, and a band spanned only 1.11 at tt and 1.06 at ss over the control window, against at least 1.2 for the band overlap (running line, band 0, schematic). In the bias generator the control pair's drain on vbp sat at 0.17 V at ss, below vctrl less a threshold, so the pair ran in triode.

## Cause

With 0.665 V at ss, a pmos stack, its switch, the output at mid-swing, the nmos switch and the nmos stack share the supply. A three-device stack at the stage current has an overdrive near 0.25 V, which the stage cannot give both stacks. The pmos stack's gate voltage is also what the bias diode must produce, so vbp fell to about 0.16 V.

## Fix

Each stack is two devices (16-fin pmos, 12-fin nmos) and the stage's switches are 6-fin slvt, so the switch drop is smaller. The two legs of the bias sum in a 32-fin pmos diode whose drain sits near 0.4 V, and copies of it feed the vbn stack diode and, through a 16-fin nmos diode, the vbp stack diode. Band 0 then spans 1.39 at tt and 1.23 at ss in a hand run of the running line (pair at 8 and 16 fins, before the tilt in "Delay line: delay gain falls toward the fast edge"). The price is matching: two-device stacks give sigma(dI/I) of 2.4 to 3.0% in a DC run over 150 seeds, over the 2.5% planned (see "Delay line: matching of the starved stage").

The stage was later made three times as wide at three times the current for matching, which keeps the current density and so this headroom (see "Delay line: matching of the starved stage").
