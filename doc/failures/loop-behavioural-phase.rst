Settling-run phase error read at time points
============================================

The settling deck's fb passes through a zero-crossing bridge, which switches at the first time point past the crossing, and a 10 ps bridge delay. With time steps of up to 100 ps the reported 16.5 ps rms in lock was mostly artefact over a true rms near 2 ps. The lock measurement now reads fb from the deck's continuous phase signal (fb_phase), interpolated where it rises through zero, and reports the mean and the spread of the phase error apart.
