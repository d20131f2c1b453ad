DCO code steps too short to settle
==================================

The first plan of the model bench gave every coarse, fine and dsm bit its own 80 ns segment in one DCO transient.
A run at the typical corner showed that the FLL does not answer a code step as a first-order lag.
After fine bit 8 was added, the period crossed the step within two tap8 periods, overshot it by 35 to 46% and rang at about 10 MHz.
It was still 3 ps from its final value 200 ns after the step, and after a 5% supply step it was still ringing by 8 ps at 200 ns.
At about 38 CPU-minutes a simulated microsecond, segments long enough to settle for all 15 bits would take over 100 CPU-minutes a corner.
The bench now runs 200 ns segments for fine bit 8 and coarse bit 0 only and checks each for settling.
With the compensated ring the supply step still moved 0.07 ps a period at 400 ns, so it now has a 600 ns segment.
The other bits are scaled from the two measured ones by their cell counts.
The lag is fitted on single tap8 periods up to the first pass of 95% of the step, and the overshoot is printed beside it.

A separate operating point of the whole DCO after the ring's vctl change took over 10 CPU-minutes and failed.
The transient now starts from the .ic values alone, with a 1 Gohm shunt on every node as in the dco bench.
