# Junction areas

The ASAP7 model cards give BSIM-CMG no source or drain junction geometry, so the model takes it from each instance (ASEJ, ADEJ, PSEJ and PDEJ). A device line without them has only its overlap capacitance on the drain. Every device line in circuits/ and benches/ therefore gives all four, from its fin count alone.

## Rule

We treat each source and each drain as its own diffusion region, as wide as the fins and as long as one gate pitch less the gate length. With the kit's fin pitch of 27 nm and gate pitch of 54 nm (ASAP7 PDK Design Rule Manual, section 3.3, rule FIN.S.1, and section 3.4, rule GATE.S.1) and a 20 nm gate, a device of nfin fins gets:

| Instance parameter | Value |
|---|---|
| asej, adej | nfin x 27 nm x 34 nm = nfin x 0.918e-15 m2 |
| psej, pdej | 2 x (nfin x 27 nm + 34 nm) |

For example, a 4-fin device gets asej = adej = 3.672e-15 and psej = pdej = 284n. The rule ignores the drawn length, so the 40, 80 and 100 nm devices carry the same diffusion as a 20 nm device of the same width. Shared diffusion between series devices is not credited, which errs on the slow side.

The values are written out as numbers on each line. tests/test_junctions.py reads every device line in circuits/ and benches/ (decks and the line fixture) and fails on a missing or inconsistent value.

## Effect

An AC probe at 1 GHz on a 4-fin nmos_lvt with its drain at 0.35 V and gate and source grounded reads 0.045 fF without junctions and 0.175 fF with the rule's values (tt, schematic). tests/test_junctions.py repeats this probe with the junction values of a stage device as netlisted, so a parameter that the model silently ignored would fail there.

The added capacitance slowed the line by about a third, so the stage current was raised to keep band 0 under 416.7 ps at ss (see the failure note "Delay line: junction areas slow band 0 past 2.4 GHz at ss").
