# Junction areas

The ASAP7 model cards give BSIM-CMG no source or drain junction geometry, so the model takes it from each instance (ASEJ, ADEJ, PSEJ and PDEJ). A device line without them has only its overlap capacitance on the drain. Every device line in circuits/ and benches/ therefore gives all four, from its fin count alone.

## Rule

We treat each source and each drain as its own diffusion region, as wide as the fins and as long as one gate pitch less the gate length. With the kit's fin pitch of 27 nm and gate pitch of 54 nm (ASAP7 PDK Design Rule Manual, section 3.3, rule FIN.S.1, and section 3.4, rule GATE.S.1) and a 20 nm gate, a device of nfin fins gets:

| Instance parameter | Value |
|---|---|
| asej, adej | nfin x 27 nm x 34 nm = nfin x 0.918e-15 m2 |
| psej, pdej | 2 x (nfin x 27 nm + 34 nm) |

For example, a 4-fin device gets asej = adej = 3.672e-15 and psej = pdej = 284n. Shared diffusion between series devices is not credited, which errs on the slow side.

The values are written out as numbers on each line. tests/test_junctions.py reads every device line in circuits/ and benches/ (decks, the line fixture and the behavioural decks) and fails on a missing or inconsistent value.

## Gate length and stacks

The kit draws one gate length. Its design rules make every gate exactly 20 nm on a 54 nm pitch (ASAP7 PDK Design Rule Manual, section 3.4), and the model cards are fitted at 21 nm, so every device line has l=20n. Where a longer gate is wanted, we place a series stack of 20 nm gates with the same fin count, one device line a gate, each sharing its source with the next gate's drain.

A stack's device lines follow the rule above like any other line, so each gate carries its own source and drain region. A shared node between two gates of a stack is one diffusion region in a drawn stack, but it gets the rule's area from both lines, which doubles its junction capacitance. We keep this because the shared nodes of a current-source stack barely move, and it errs on the slow side for the few stacks whose nodes switch, such as the sampler's keeper. Every shared node also gets its own {cwire} capacitor, as every local net does.

For example, the beta-multiplier's diode is eight 128-fin gates (Nn1_1 to Nn1_8) between nbias and vss, with the shared nodes n1_1 to n1_7. Each line has asej = adej = 1.175e-13 and psej = pdej = 6980n, and each of n1_1 to n1_7 has a {cwire} capacitor.

tests/test_junctions.py fails on any device line in circuits/ and benches/ (decks, the line fixture and the behavioural decks) whose l is not 20n, or that has no l.

## Effect

An AC probe at 1 GHz on a 4-fin nmos_lvt with its drain at 0.35 V and gate and source grounded reads 0.045 fF without junctions and 0.175 fF with the rule's values (tt, schematic). tests/test_junctions.py repeats this probe with the junction values of a stage device as netlisted, so a parameter that the model silently ignored would fail there.

The added capacitance slowed the line by about a third, so the stage current was raised to keep band 0 under 416.7 ps at ss (see the failure note "Delay line: junction areas slow band 0 past 2.4 GHz at ss").
