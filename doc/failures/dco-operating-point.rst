dco: no operating point at the slow corner
===========================================

The DCO bench stopped at the slow corner because no operating point was found, by gmin stepping, source stepping or the transient ramp.
The counter on its own fails the same way with restart low, since its dynamic nodes float while osc is static.
The bench now holds restart high at the operating point and releases it at 1 ns, and sets rshunt to 1 Gohm, which leaks under 0.1% of a dynamic node's charge in a cycle.
