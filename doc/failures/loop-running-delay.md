# Closed loop: band pick from a single edge

**What failed.** The loop bench first picked its band from the delay of the first edge through an
idle line. At tt it kept band 5, whose single-edge delay at the fast edge is 496 ps, just under T.
In the closed loop the same band opened at 473 ps: a running line is about 5% faster than a line
that sees its first edge.

**Cause.** In a line that runs at 2 GHz the bias lines and the starving devices' source nodes carry
the disturbance of the previous edges, and the band loads do not fully discharge between edges.

**Fix.** Each search trial now runs the line at the reference frequency and reads the sixth edge,
as the sense flops would read a running line. The delay-line bench still reports single-edge
delays for its range rows, where the running line's shorter delay only adds margin at 2.4 GHz.
