# Behavioural reference loop

The behavioural reference loop closes the Horvek DLL on ideal blocks, so that we can see the loop lock with the intended gain before the transistor blocks are swapped in. It is a reference model and not part of the product. It is built from B-sources and XSPICE digital models, which no cell under circuits/ may contain, and its numbers come from the Horvek architecture (The loop, and the budget rows for loop gain, delay gain and bands).

## Model

The decks live in benches/behavioural. The blocks are in beh_blocks.inc and the phase-error measurement in beh_phase_error.inc, which both decks include.

| Block | Subcircuit | Behaviour |
|---|---|---|
| Reference clock | beh_refclk | 2.0 GHz, 0 to vdd, 15 ps linear edges |
| Delay stage | beh_stage | a current set by vctrl charges 10 fF towards the rail picked by the input, and a comparator at vdd/2 restores the edge |
| Delay line | beh_line | eight stages from tap 0 to tap 8 |
| PFD | beh_pfd | three-state, two D flops reset through an AND gate, 40 ps reset pulse, arming flop |
| Unarmed PFD | beh_pfd_unarmed | the same detector without the arming flop |
| Charge pump | beh_pump | 50 uA up and down, off while preset is asserted, preset switch of 1 kOhm to 0.6 vdd |
| Filter | deck | 200 fF to ground |

The supply is 0.7 V. Because each stage delay is (vdd/2) C / I, the line delay follows the control through the stage current, as in the starved inverters. We set the current so that the line delay inside the control window (0.4 to 0.6 vdd) is

D(vctrl) = Dmid (1 - k (vctrl - vdd/2) / vdd)

with Dmid = 473 ps and k = 0.888. The delay gain is Kdl = Dmid k / vdd = 0.60 ps/mV, and beh_line takes Dmid and Kdl as its parameters dmid and kdl. The band runs from 431 ps at 0.6 vdd to 515 ps at 0.4 vdd, a span of 1.195 to 1, and T = 500 ps lies inside it at vctrl = 0.305 V. Outside the window the trim saturates smoothly at 1.5 times its window value (410 to 536 ps), because the control leg only trims the stage current and the line never stops. The pump currents fold back within about 50 mV of either rail.

The loop gain per cycle is g = Icp Kdl / C = 50 uA x 0.60 ps/mV / 200 fF = 0.150, so the phase error should shrink by 15% every reference cycle. From an opening error e0 the error should come within 2 ps after ln(|e0| / 2 ps) / -ln(1 - g) cycles, which is 21.4 cycles for e0 = -65 ps.

The finite comparator and steering slopes add about 0.9% to every stage delay. The simulated line is therefore 435 ps at the fast edge rather than 431 ps, and it locks at 0.313 V. Kdl and g move by the same 0.9%, which is well inside the budget.

## Sequence

vctrl is held at the fast edge (0.6 vdd) by the preset switch with the pump off, so the line starts shorter than T, as the logic closes the loop. arm is asserted at 0.75 ns and preset is released at 1.8 ns. The release falls between two pump pulses, so the first cycle after release is a whole one. The run ends at 60 ns, which leaves 116 measured cycles after release.

The phase error of a cycle is the tap 8 rising edge at vdd/2 minus the tap 0 edge that entered the line, plus T. T is measured between the first two tap 0 edges. A negative error means that the line is too short. The deck prints the following figures.

| Figure | Meaning |
|---|---|
| locked | 1 if the error stays within 2 ps over each of the last 10 cycles and every edge was measured |
| static_error_ps | mean error over the last 16 cycles |
| opening_error_ps | error of the first tap 8 edge after release (cycle 0) |
| lock_cycles | cycles after cycle 0 until the error enters 2 ps and stays there, printed only when locked |
| g_measured | 1 - e1 / e0, from cycle 0 and cycle 1 |
| vctrl_final | vctrl at the end of the run |
| measure_failures | tap 0 or tap 8 edges that could not be found, which must be 0 |
| cycles_measured | cycles from release to the end of the run |

## Running

```
ngspice -b benches/behavioural/loop_behavioural.sp
ngspice -b benches/behavioural/loop_behavioural_unarmed.sp
```

Both decks run with plain ngspice 45 and its XSPICE code models. They need no device models, run on one thread, and write no files. The armed deck takes 21 s of CPU and the unarmed deck 15 s. The maximum time step is 0.5 ps.

## Results

| Figure | Armed | Unarmed |
|---|---|---|
| locked | 1 | 0 |
| static_error_ps | -0.215 | -86.1 |
| opening_error_ps | -64.98 | -72.55 |
| g_measured | 0.1499 | -0.185 |
| lock_cycles | 21 | not printed |
| vctrl_final (V) | 0.3130 | 0.6985 |
| measure_failures | 0 | 0 |
| cycles_measured | 116 | 56 |

These figures are from the behavioural reference model, run as `ngspice -b benches/behavioural/loop_behavioural.sp` and `ngspice -b benches/behavioural/loop_behavioural_unarmed.sp`, ngspice 45 with the behavioural blocks above.

The armed loop decays as designed. The first five errors after release are -64.98, -55.24, -46.88, -39.71 and -33.81 ps, a ratio of 0.847 to 0.851 per cycle, and the error enters 2 ps 21 cycles after release against the 21.4 predicted.

## Unarmed detector

The unarmed deck runs the same sequence for 30 ns with beh_pfd_unarmed, for the case in the Horvek design review, R2. Without the arming flop the detector pairs every reference edge with its own copy 435 ps later, so it pumps up for most of each cycle. vctrl reaches 0.667 V about 1.3 ns (under three cycles) after release and ends at 0.698 V, where the line is at its shortest (414 ps) and the error stays at -86 ps. The error grows after release rather than decays, so g_measured is negative, and the loop never locks.

## Limits

adc_bridge switches at the first time point past its threshold, so the detector resolves one maximum time step. Pump pulses come in 0.5 ps steps and the detector has a dead zone of about that size. The static error of -0.2 ps lies inside it. With a 0.25 ps step the armed deck gives a static error of -0.11 ps, g_measured of 0.1506 and lock_cycles of 22, at twice the CPU time. The model also leaves out pump mismatch, feedthrough, leakage, the phase buffers, supply ripple and noise. These belong to the transistor loop deck.
