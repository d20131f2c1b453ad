Loop deck stuck in its operating point
======================================

The first closed-loop deck ran for more than ten CPU-minutes without reaching time zero. Gmin and source stepping failed on the whole analog top with the co-simulated logic, and ngspice fell back to its default transient search for an operating point, 10 us long, in which the ring oscillates throughout. The deck now asks for a 2 ns power-up instead (``optran 1 1 1 10p 2n 0``), which takes under a minute.
