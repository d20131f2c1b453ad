dco bench: windows opened before the FLL settled
================================================

The first bench read the one-LSB step over a window that opened 60 ns after the code change, while the FLL took 69 ns to settle at the typical corner and more than 136 ns at the fast corner.
A one-LSB step moves the output by about 28 ps over such a window, so two mismatch samples read the step with the wrong sign.
The bench now measures the settle time on a 32 LSB step first and fails unless every code is held at least five times that long.
Each window holds 16 whole tap8 periods with interpolated edges, and it counts only when its two halves agree within 1e-4 and vctl stays off both rails.
The fine step is taken from the 32 LSB difference, where one window's error is a small part of the step.
