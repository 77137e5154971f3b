# Mismatch bench: the beta-multiplier of seed 3 at a quarter of its current

## What failed

With the stacked stage and the bias whose control leg's tail comes from the beta-multiplier, the full mismatch run at tt stopped at seed 3. Its line did not pass two edges within 2.1 ns in band 6 at the search tap, and buf0 never rose.

## Cause

Seed 3's operating point has 21.5 mV across the beta-multiplier's 7.5k resistor, against 80.2 mV for seed 1, so the reference current is about 27% of nominal. Its shifts are +21.6 mV on the 2-fin diode and -13.5 mV on the 8-fin device, about 35 mV against a drop of about 80 mV across the resistor. The beta-multiplier's current sets both legs of the new bias generator, so the stages starve with it. With the first bias, whose control leg did not depend on the beta-multiplier, the same seed only lost 38% of the stage current.

## Fix

The pair's offset acts on the current through the drop across the resistor, and a DC run of the beta-multiplier with a 1 mV step on one device at a time gives about 3% a millivolt on the diode at every size we tried. The pmos mirror's ratio error moves the current about as much as the pair's offset. The current's sigma therefore only falls as the square root of the fins, and at 20 nm a few percent would need about a hundred times the fins and the current. We kept the 1:4 ratio and made every device of the core long instead, so that many fins still run at the density that gives a drop of about 74 mV:

| Core | Resistor | Reference current | Drop | Current sigma (tt, ss, ff) |
|---|---|---|---|---|
| 2 and 8 fins, pmos 4 fins, all 20 nm | 7.5k | 10.4 uA | 74 mV | 47%, 44%, 48% |
| 128 and 512 fins, pmos 256 fins, all 800 nm | 1.78k | 42 uA | 74 mV | 5.9%, 5.2%, 6.5% |

The sigma is the linear sum over the four core devices of the sensitivity times 15 mV/sqrt(nfin) (hand run, schematic). It overstates the old core, whose current is far from linear in the offset. The mismatch bench draws the same sigma at 800 nm as at 20 nm, which errs on the safe side.

The current is four times the old one, so every mirror on nbias is 3/4 of the diode's fins at its 800 nm gate to keep its current: the bias generator's fixed leg and half tails are 96 fins each, and the pump's reference sink is 32 fins. The pump's currents at tt moved by -0.43% (`signoff sim signoff/horvek.toml pump --corner tt`, 49.24 against 49.46 uA up at 0.4 vdd), and the bias bench starts at tt, ss and ff. The reference tracks the corners a little differently from the old one, so a mirror's current reads +1% at tt, +5.5% at ss and -5.6% at ff against the old core (same DC run).

With the new core every seed of the mismatch bench runs, in bands 6 to 11 at tt, 5 to 8 at ss and 8 to 15 at ff with the present stage (see "Delay line: matching of the starved stage").
