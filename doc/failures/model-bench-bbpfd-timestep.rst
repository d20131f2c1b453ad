Skew sweep stopped on a too small time step
===========================================

The first skew sweep of the model bench ran with a 10 ps maximum step and stopped at 70 ns with "Timestep too small" on the load supply, in the cycle with fb 5 ps ahead of ref.
The bbpfd block bench runs the same detector and load with a 20 ps maximum step, and the sweep at that step runs through all 52 cycles.
The decision delays near the switch point are taken from edges interpolated at the threshold, so the coarser step does not limit them.
