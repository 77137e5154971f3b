# Delay line: no operating point with MOS capacitor loads

**What failed.** The first delay stage used nmos gate capacitors (source, drain and bulk on vss) as
its band loads and as the bias decaps. A single stage found its operating point only with warnings,
and a chain of ten stages with the bias generator found none: ngspice reported a singular matrix at
the capacitor devices' internal drain and thermal nodes, gmin and source stepping both failed, and
the transient never started.

**Cause.** Each such device has no DC path at its gate, and the switched load node behind an open
band switch has none either. With hundreds of them the solver's stepping could not find a start.

**Fix.** The band loads are plain capacitors scaled by cap_scale, switched by nmos devices, and the
bias decaps are plain capacitors too; both stand for metal capacitors, which the kit does not have.
Every bench sets `rshunt=1e10`, a 10 GOhm shunt on each node (0.07 nA at 0.7 V, well under the
devices' own leakage), which lets gmin stepping converge. The pump's MOS decaps still give
singular-matrix warnings on the way, but the stepping completes.
