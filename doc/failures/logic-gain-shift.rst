Limit cycle of the gain shift
=============================

With the first gear's gains applied during a run of 16 equal decisions and dropped at the first reversal, the tracking loop in the behavioural model fell into a sustained oscillation after a 0.1% frequency step. At the reversal the integrator has overshot the step by about its size, so the next run follows at once. The integrator is now loaded at the reversal with the mean of its values at the start and the end of the shift, which holds the step without a slip, but a wander of about 45 ps peak remains because a residual above the tracking K_P still starts new runs.
