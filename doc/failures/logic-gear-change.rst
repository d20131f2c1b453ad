Phase excursion after the change to tracking gains
==================================================

In the behavioural loop (benches/loop_behav.sp) the single step from the acquisition gear (K_P x8, K_I x64) to the tracking gains let the phase error drift out to 98 ps and return within 10 ps only about 320 cycles later. The integrator was taken over at an arbitrary point of its limit cycle, which left a frequency error of a few tenths of an LSB against a tracking K_P of 0.06 LSB. The filter now steps through gears 3, 2, 1 and 0 (K_P x2^g, K_I x4^g) and starts each gear from the integrator's mean over the last 16 cycles of the previous one, and with 128 cycles a gear the largest excursion after the changes is 18, 10 and 5 ps. Gears of 64 cycles were too short, because gear 3 had not finished pulling in 300 ps and 1 LSB, and its boxcar mean was taken in mid-transient.
