# Lock window: buf0s ahead of buf0

## What failed

buf0 and buf0s are two identical phase buffers on tap 0. In the macro buf0 drives the detector's ref input, a 20 fF receiver and its dummy detector loads, while buf0s drives only clock pins (five sense flops, the late window and the divider). An open-loop deck of horvek_dll at 2.0 GHz (band 10, vctrl preset to 0.5 vdd, detector not armed, schematic) put buf0s rising ahead of buf0 rising by 11.9 ps at tt, 19.3 ps at ss and 7.9 ps at ff. The falling edges led by 11.7, 17.6 and 7.8 ps.

At lock the detector holds phase8 on buf0, and the window pair samples phase8 against buf0s. The window therefore sat earlier by the whole skew, so the macro had that much less late margin and more early margin than the sense bench reported. The bench did not see it, because it had no buf0 and took the margins against buf0s.

## Cause

The phase buffer is sized for a 20 fF receiver, and buf0s has none. Its clock pins come to about what buf0's detector input and dummy loads add, so buf0s was lighter than buf0 by about 19 fF and ran ahead of the reference that the detector locks to.

## Fix

horvek_dll puts a trim capacitor of 19 fF, scaled by cap_scale like the receivers, on buf0s (subcircuit horvek_buf0s_trim). The same probe deck then gives buf0s within 0.3 ps of buf0 at every corner (+0.09 ps at tt, -0.24 ps at ss, +0.15 ps at ff), for about 18 uW more. The trim is one number in one subcircuit, and the sense and divider benches instantiate it, so it can be retuned in one place when the phase buffer or the clock pins change.

The sense bench now has a buf0 with the macro's load and measures the margins from the window samplers' own edges against buf0. Without the trim that bench gives the macro's margins as they were, and with it the margins after the fix (`signoff sim signoff/horvek.toml sense`, schematic, each corner):

| Corner | Old bench, early and late | No trim, early and late | Trim, early and late |
|---|---|---|---|
| tt | 36.1 ps, 42.8 ps | 46.9 ps, 31.9 ps | 31.9 ps, 47.8 ps |
| ss | 50.0 ps, 59.1 ps | 68.1 ps, 41.2 ps | 44.1 ps, 66.6 ps |
| ff | 26.8 ps, 33.7 ps | 34.1 ps, 26.6 ps | 24.1 ps, 36.9 ps |

Every margin stays over 20 ps. The trim slows the buf0s edge, which raises the sense flop's offset (4.2 to 6.1 ps at ff), so the window now has more room on the late side. The smallest margin moved from 26.6 ps late to 24.1 ps early at ff. Centring it needs an early window delay a few picoseconds longer than the late one.

In the divider bench, which carries the same trim, phase8 now trails buf0s by 0.699 of a period for taps placed at 0.7 T at every corner, where it read 0.712 to 0.729 before.
