fll_amp: too little margin at high trim on the fast corner
=========================================================

The fll_step bench at the fast corner (schematic, sweep run of commit c59a7ac) stepped the fine code by 16 LSB at each trim from power-on. The FLL overshot by 1.9, 1.3, 18.0 and 35.9% at m = 1 to 4, its 10 to 90% rise times were 28.0, 19.3, 14.9 and 10.5 ns, and at m = 4 the trim change itself had not settled when the step came, so the bench printed no figure for its rows.

Slicing the integrating capacitor per unit holds the integral gain against the trim, but the fast part of the response still speeds up with m. Read as 0.35 over the rise time, the fast path crosses over at 12 to 33 MHz, against the plan's cap of 5 MHz at the fast corner, and at m = 3 and 4 the overshoot shows less than 45 degrees of margin. The cause is not yet found. The proportional path through the mirror diodes and the slice gates and the amplifier's own second pole under a larger load are the first suspects. It is not mended, and the rows ``fll_step_overshoot`` and ``fll_step_crossover`` stay open.
