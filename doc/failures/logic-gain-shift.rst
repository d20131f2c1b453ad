Limit cycle of the gain shift
=============================

With the first gear's gains applied during a run of 16 equal decisions and dropped at the first reversal, the tracking loop in the behavioural model fell into a sustained oscillation after a 0.1% frequency step. At the reversal the integrator has overshot the step by about its size, so the next run follows at once. The integrator is now loaded at the reversal with the mean of its values at the start and the end of the shift, which holds the step without a slip, but a wander of about 45 ps peak remains because a residual above the tracking K_P still starts new runs.

This design has been replaced. Tracking now has no gain shift, and raised gains belong to the acquisition gears and to a declared loss of lock. A bb run beyond twice the in-lock run limit (224 cycles at reset) raises K_I alone by 2^boost with K_P unchanged. The raised part ramps in a register of its own and is dropped at the reversal, because a supply step is mostly phase and a ramp left in the integrator overshot into a second run of 189 cycles and a loss of lock (test ``boxcar_load``, logic bench case ``supply_step_in_lock``).
