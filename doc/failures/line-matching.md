# Delay line: matching of the starved stage

## What failed

The phase_spacing row allows 5 ps and the duty rows 47% to 53%, over the mismatch bench's 20 seeds with threshold shifts of 15 mV/sqrt(nfin) on every device. For that the plan asks for a starved inverter whose delay sigma is under 0.7 ps. The first two stages missed both rows.

The stacked stage of attempt 2 reads 1.24 ps at tt in a hand run. Stages 1 to 8 of the line were given their own threshold shifts (`delvtrand`, one seeded set of values a run, 12 seeds) with the bias and the buffers left nominal. The line ran at 500 ps with band 6 and vctrl at 0.5 vdd, and every inverter's delay was read on the third rising and falling edge. The sigma is taken over the seeds for each inverter and edge and pooled. These are estimates from a hand run on the schematic, not from the mismatch bench.

| Devices with mismatch | Inverter sigma | Stage sigma | Worst spacing error over 12 seeds |
|---|---|---|---|
| all | 1.24 ps | 2.00 ps | 4.04 ps |
| starving stacks only | 0.99 ps | 1.65 ps | 4.09 ps |
| input switches only | 0.62 ps | 0.91 ps | 2.91 ps |

The spacing error here is taken against the line's own mean spacing, not against 62.5 ps, and leaves out the phase buffers.

## Cause

A rising and a falling edge of each tap go through different starving devices, so the duty error of every stage adds up along the line and the worst duty cycles sit at phases 7 and 8. The stacks carry about two thirds of the variance and the switches the rest.

More fins at the same stage current do not help. A DC run of one nmos stack fed from a copy of its own diode at 103 uA (hand run, schematic, tt, drain at 0.2 V, sensitivity to a 1 mV step on each device times 15 mV/sqrt(nfin)) gives sigma(dI/I) of 2.0% with 12-fin devices, 2.4% with 24 fins, 2.7% with 36 and 2.4% with 48. The wider stack sits closer to weak inversion, so its gm/I rises at least as fast as its threshold sigma falls. Fewer fins raise the overdrive, which the stacks cannot spare at ss (see "Delay line: stacked starving devices out of headroom at ss"). The delay sigma therefore only falls when the current, the fins and the loads of the stage grow together, as 1/sqrt(k) for a factor k, and the power grows as k.

## Attempts

| Attempt | Corner | spacing_error_ps | duty_min_pct | duty_max_pct | spacing_sigma_ps | Bands | Fixture power |
|---|---|---|---|---|---|---|---|
| 1 | tt | 6.64 | 46.40 | 56.25 | 2.20 | 5 to 13 | 0.427 mW |
| 1 | ss | 7.06 | 46.34 | 53.55 | 2.10 | 2 to 7 | not recorded |
| 2, beta-multiplier nominal | tt | 6.44 | 46.18 | 54.28 | 2.27 | 3 to 7 | not recorded |
| 3, twice the stage | tt | 4.27 | 47.02 | 52.88 | 1.52 | 5 to 10 | 0.791 mW |
| 3, twice the stage | ss | 3.85 | 47.21 | 51.11 | 1.46 | 4 to 6 | 0.697 mW |
| 3, twice the stage | ff | 4.28 | 47.39 | 53.18 | 1.47 | 7 to 14 | 0.947 mW |
| 3, three times the stage, the design | tt | 4.12 | 47.32 | 51.74 | 1.40 | 6 to 11 | 0.950 mW |
| 3, three times the stage, the design | ss | 3.81 | 47.56 | 50.21 | 1.39 | 5 to 8 | 0.849 mW |
| 3, three times the stage, the design | ff | 3.87 | 47.87 | 52.13 | 1.38 | 8 to 15 | 1.215 mW |

Figures from the mismatch bench (`signoff sim signoff/horvek.toml mismatch --corner C`, schematic), except attempt 2, which is a hand run of the same bench with `--only 'xline.*'`. With every device shifted, attempt 2 stopped at seed 3 (see "Mismatch bench: the beta-multiplier of seed 3 at a quarter of its current"). Attempt 1 gave no figures at ff (see "Mismatch bench: fast seeds at ff out of the line's reach"). The fixture power is the bench's nominal_power_mw, the line fixture on the nominal line at 2.0 GHz.

1. Attempt 1 kept the stage of the first netlist, with single 6-fin starving devices and 3-fin switches. Its stages alone gave a spacing sigma of 1.64 ps and its 3-fin buffer inputs 1.23 ps.
2. Attempt 2 made each starving device a series stack. Three lvt devices in series (8-fin nmos, 16-fin pmos) gave sigma(dI/I) of 1.5 to 2.3% in a DC run over 150 seeds, but band 0 spanned only 1.11 at tt and 1.06 at ss, so the stacks were cut to two devices. Two devices at 6 and 8 fins gave 2.4 to 2.9% and a band 0 span of 1.13 at tt. Two devices at 12 and 16 fins with 6-fin slvt switches were kept and give the table above.
3. Attempt 3 widens the stage of attempt 2 and its current by a factor k, so the current density and the stacks' headroom stay as they were. The bias copies k times its sum into the stack diodes, which stay at 1:1 with the stage, and the band loads grow with the stage. The phase buffer's input inverter and the line's tap loads are 6 fins, and the beta-multiplier was resized at the same time (see "Mismatch bench: the beta-multiplier of seed 3 at a quarter of its current"), so every seed runs. At k = 2 (24-fin nmos and 32-fin pmos stacks, 12-fin switches, band unit 0.44 fF) ff missed duty_high by 0.18%. The design is k = 3: 36-fin nmos and 48-fin pmos stacks, 18-fin slvt switches, and band loads at 3.75 times those of attempt 2 (unit 0.825 fF, fixed load 2.25 fF). With the loads at only three times, the tap loads and wires, which do not grow, left the line 15% faster at its slow end (845.5 ps at tt) and 576.2 ps at ss with fast passives, below the 625 ps of line_reaches_1g6.

The design on the delayline bench (`signoff sim signoff/horvek.toml delayline --corner C`, running line, schematic):

| Corner | line_min_ps | line_max_ps | overlap_min_pct | Band at 2.0 GHz | Kdl at 2.0 GHz |
|---|---|---|---|---|---|
| tt | 273.5 | 955.3 | 75.6 | 9 | 1.27 ps/mV |
| ss | 315.3 | 984.6 | 58.1 | 7 | 0.86 ps/mV |
| ff | 233.3 | 826.2 | 79.4 | 13 | 1.43 ps/mV |

## Status

Met at tt, ss and ff with the design of attempt 3, though with little margin. The lowest duty cycle at tt is 47.32% (seed 11, phase 8), 0.32% inside the row, and the nominal line itself sits at 49.64% to 50.07%. The worst spacing, 4.12 ps at tt, leaves 0.9 ps. The stretch row phase_spacing_3ps is missed at every corner.

The price is power and area. The fixture draws 0.95 mW at tt against 0.43 mW for attempt 1, and the loop's power row (1.2 mW at tt) has to be read again on the loop bench with this stage. Going further costs about 0.16 mW of fixture power at tt for each further step of k, and the delay sigma only falls as 1/sqrt(k), so k = 4 would buy about 13% in sigma for a loop near the 1.2 mW row. At ff with k = 3 the fastest seeds already need band 15, the slowest band.
