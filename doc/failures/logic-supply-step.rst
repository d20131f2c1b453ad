Loss of lock after a supply step in lock
========================================

A 1% supply step at the typical corner with N = 16 made one bb run of 271 cycles while tracking slewed the phase back. The in-lock run limit was a 6-bit field (at most 63 cycles), so the run exceeded it in two consecutive 256-cycle windows and loss of lock was declared, which sent the filter back to acquisition gains. Raising K_I during the run did not prevent it. With the boost left in the integrator the loop overshot into a second run of 189 cycles.

The in-lock run limit field now counts in units of two cycles, and its reset value of 112 cycles is set from the modelled runs in lock with noise (longest run 63 to 108 cycles over 100,000 locked cycles). Loss of lock needs a new run beyond the limit in each of two consecutive windows, or a run that fills the 10-bit run counter (1023 cycles), so one run across a window boundary counts once. The K_I boost starts at twice the limit and its ramp is dropped at the reversal. The +1% step of the logic bench case ``supply_step_in_lock`` now holds lock with no slip, and so did steps of -1% and +2% run once in the model at the same corner (tests ``lock_detect`` and ``boxcar_load`` cover the rules).

The temperature ramp case still fails. After the band hop the frequency is about a code off, runs of 400 to 500 cycles repeat for about 40 us while the plain K_I pulls it in, and loss of lock is declared 42 us after the hop. Keeping all of the boost ramp on a second boosted run in the same direction overshot by 4.7 ns, and keeping half of it still ended in loss of lock at the same time, so neither was kept. Returning the filter to gear 2 at every hop passed the case only because the lock detector does not run outside tracking: the run grew to 1700 cycles and the phase to 3.8 ns, because gear 2 raises K_I by 8 against the boost's 16, so it was not kept either.
