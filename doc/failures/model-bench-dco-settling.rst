DCO code steps too short to settle
==================================

The first plan of the model bench gave every coarse, fine and dsm bit its own 80 ns segment in one DCO transient.
A probe at the typical corner, with a 64 LSB fine step at 150 ns, showed that the FLL does not answer as a first-order lag.
The period rang at about 105 ns and decayed with a time constant near 46 ns, and it was still 3 ps from its final value 150 ns after the step.
At about 35 CPU-minutes a simulated microsecond, segments long enough to settle for all 15 bits would take about 100 CPU-minutes a corner.
The bench now runs 200 ns segments for fine bit 8 and coarse bit 0 only, checks each for settling, and scales the other bits from them by their cell counts.
The lag is fitted to the rise up to its first pass of 90%, and the overshoot is printed beside it.

A separate operating point of the whole DCO after the ring's vctl change took over 10 CPU-minutes and failed.
The transient now starts from the .ic values alone, with a 1 Gohm shunt on every node as in the dco bench.
