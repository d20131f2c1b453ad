fll_step bench: the read of a step ran into the next trim change
================================================================

The first sweep run of the fll_step bench on the mended FLL (fast corner, schematic, circuits of commit c2eb934) measured the steps at m = 1 and 2 and then failed. Each step is read over 31 tap8 edges from 80 ns before it, about 335 ns at the corner's 739 MHz, but the next trim change came 250 ns after the step, so its kick fell inside the last periods of the read at m = 3 (after-step spread 19 times the step). The run also ended 250 ns after the step at m = 4, before its 31st edge, so ngspice's measure failed and the run gave no figure.

The trim now changes 300 ns after each step, the run ends 350 ns after the last one, and the bench voids a read whose last edge comes after the next trim change. The run before the mend read overshoots of 1.4 and 2.0% with 10 to 90% rise times of 60.6 and 67.5 ns at m = 1 and 2. The run after it read all four steps (1.4, 2.0, 1.4 and 2.5%, rise times 60.6 to 71.3 ns) but voided itself again, because the window before the m = 2 step, 220 ns after the trim change, still spread by 0.40 of the step. The trim needs longer to settle than 300 ns at the fast corner, and this is not yet mended.
