bbpfd arbiter offset from the both-flags gate
=============================================

With a symmetric arbiter the decision still flipped at a lead of -0.35 ps instead of zero.
The NAND that detects both flags high had up on the top transistor of its stack and dn on the bottom one, so the two flags saw different loads and rose at different rates.
The stack was split into two halves with the inputs swapped, and the decision point moved to within 0.001 ps of zero.
