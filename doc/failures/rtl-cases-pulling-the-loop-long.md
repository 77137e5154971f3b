# rtl cases: pulling the model's loop long after a close

## What failed

The first set-ups of the rtl cases for a loop pulled long did not pull it long, or did not hold it where the macro would (model around the Verilated logic of commit d6c24ee, tt fit of commit 90caa39):

- A quarter-period phase step of the reference at 1.6 GHz as the detector was armed left the line at 1.00 T, and the loop locked on band 12.
- A search at 1.3 GHz (band 15 kept) with the reference stepped to 1.6 GHz at the arming drove vctrl to its fast rail instead of its slow one.
- With the pump held off once the line passed 1.9 T at 2.4 GHz, the line ran on to 1.94 T, where early read 0 and the older logic's condition set harmonic_seen, so the case could not tell the two logics apart.

## Cause

The armed three-state detector pairs tap 8's first edge with the next reference edge after it. A line shorter than T then pairs correctly, and a phase step makes one wrong pairing during ARM, while the preset still holds the pump off, after which the detector pairs correctly again. Band 15 at the closing tap is only 31 ps over T at 1.6 GHz, less than the 35 ps reset pulse, so the next feedback edge fell in the reset and the pairing came right again. The pull moves the line by about 0.15 T a cycle, and the bias lag carries it on for a cycle after the pump stops.

## Fix

The reference steps as the detector is armed to a period shorter than the closing line by more than the reset pulse: from 1.6 to 2.4 GHz for the line held short of 2 T, and from 1.6 to 2.0 GHz and back to 1.6 GHz once the line passes 1.4 T for the slow rail. The harness holds the pump off past 1.75 T, standing in for the latches that stop the detector on the macro, and the line stops at 1.82 T with tap 8 about 75 ps early. Each case checks the line, s3, early and s2 as the first close ended, so a set-up that stops pulling the line long fails.
