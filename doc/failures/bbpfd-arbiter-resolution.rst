bbpfd arbiter decided too late for a 1 ps lead
==============================================

The first bbpfd, a cross-coupled NAND arbiter with filtered grants sampled by a flip-flop on the delayed reset, gave the wrong bb for a 1 ps lead at the typical corner.
The NAND pair regenerates slowly about its mid-rail point (about 40 ps a time constant at tt and 120 ps at ss, -40 C), so the grant arrived after the sampling edge.
The grants were replaced by a sense amplifier on the two arbiter nodes, clocked by the both-flags edge, which resolves leads far below 1 ps and leaves the flags set until it has decided.
