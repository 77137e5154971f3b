# Loop bench: the settling cross-check compared the wrong thing

## What failed

At ss with fast passives and every wire load doubled (res_scale 0.8, cap_scale 0.9, cwire 0.3 fF) the loop bench stopped with "the run settled at cycle 23, the record at edge 21" and gave no figure, while the loop had locked.

## Cause

The deck decides in the run when the loop has settled: the error, read once a cycle, moves less than 0.25 ps for four cycles in a row. The bench then found the same point again in the written record and required the two to lie within a cycle of each other. At this crossing the loop settles slowly (0.87 of the error a cycle in the first review of the loop, F2), so the change per cycle sits near the 0.25 ps tolerance for several cycles. Where every change is that close to the tolerance, reads of the same waveform that differ far below a picosecond (the run pairs each check's last phase8 edge with the buf0 edge it finds, the record pairs every edge after the release with its nearest reference edge) can put the first quiet cycle one or two cycles apart, and the check refused a loop that had settled in both. The index of the first quiet cycle is not what the static figure depends on.

## Fix

The bench now checks what the static figure needs: from the phase8 edge that the run read at its last settle check, through the 16 cycles of the static window, the recorded error must stay within 3 ps peak to peak, the bench's own bound for a settled loop. The check still stops the bench when the record and the run disagree in substance, that is when the record has no edge near the run's last check, misses edges in the window, or still moves by 3 ps or more. tests/test_loopbench.py has a known-answer case for each, including a slow decay read two cycles later than the record's first quiet edge.

With the check, the bench at that crossing (`signoff sim signoff/horvek.toml loop --corner ss --at res_scale=0.8 --at cap_scale=0.9 --at cwire=0.3e-15`, schematic of commit a5080e8, which also drives the control inputs through the logic's drivers) locks in band 10 from an opening error of -32.57 ps, settles after 24 checks and reads a static error of 4.54 ps with 0.68 ps of wander, ripple jitter of 9.71 ps and 1.287 mW. The record moves 0.78 ps from the edge that the run read last to the end of the window. In this run the record's first quiet edge fell on the run's own, so the old check would have passed it too, and the synthetic case in the tests stands for the run that it refused.
