dco: no operating point at the slow corner
==========================================

The DCO bench stopped at the slow corner because no operating point was found, by gmin stepping, source stepping or the transient ramp.
The counter on its own fails the same way with restart low, since its dynamic nodes float while osc is static.
With restart held high at the operating point and rshunt set to 1 Gohm, which leaks under 0.1% of a dynamic node's charge in a cycle, the plain operating point converges at the slow corner. The transient's own operating point, with the reservoirs, err_n and vgp held by .ic, still does not, and a start from those nodes with uic had not settled after 400 ns, so the slow corner of the DCO bench remains open.
