swcap_core: simulation too slow with a gated driver per bit
===========================================================

With a NAND and inverter gating phi1 for every bit of every trim unit, the core held about 600 transistors and a transient took about 560 CPU seconds per simulated microsecond on its own.
Almost all of them were drivers that switch every tap8 cycle.
Each bit now has one static code switch between its capacitors and a shared bus, and one phi1 switch and one phi2 switch per unit connect the bus to S and to ground, which leaves 154 transistors in the core.
