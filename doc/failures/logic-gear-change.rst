Phase excursion after the change to tracking gains
==================================================

In the behavioural loop (benches/loop_behav.sp) the phase error had settled into a limit cycle of about 53 ps peak to peak and 22 to 31 reference cycles period in the acquisition gear, but after the change to tracking gains it drifted out to 98 ps and came back within 10 ps only about 320 cycles later. Over half such a cycle the integrator moves by 64 K_I (0.030 LSB) a cycle, so at the change it can hold a frequency error of a few tenths of an LSB, more than the tracking K_P of 0.06 LSB can hold, and the tracking integrator needs hundreds of cycles to remove it. This is not fixed yet. A middle gear or loading the integrator's average at the change would bound the error, and the choice belongs with the gains that the loop model sets.
