dco bench: windows opened before the FLL settled
================================================

The first bench read the one-LSB step over a window that opened 60 ns after the code change, while the FLL took 69 ns to settle at the typical corner and more than 136 ns at the fast corner.
A one-LSB step moves the output by about 28 ps over such a window, so two mismatch samples read the step with the wrong sign.
The bench now measures the settle time on a 32 LSB step first and fails unless every code is held at least five times that long.
Each window holds 16 whole tap8 periods with interpolated edges, and it counts only when its two halves agree within 1e-4 and vctl stays off both rails.
The fine step is taken from the 32 LSB difference, where one window's error is a small part of the step.

The bench from presets met the same fault after a supply step. In its first runs (commit c4512c7, power-on and supply steps only) a 5% step kicked the frequency by about 13% and settled with a time constant of about 70 ns at tt and 90 to 130 ns at slow, so reads of 440 and 500 ns at tt and 640 ns at slow left windows whose halves differed by 2.9e-4 to 5.6e-4. The reads now wait about eight time constants after a step, six after the first band preset at each fine end and four after the others. In the runs of commit 7b74c22 the slow corner's power-on window at 2.0 us differed by 1.1e-4 between halves, so the slow power-on is now read at 2.2 us, and the typical corner's window after the -5% step, 600 ns after a step that started from the +5% state, differed by 1.5e-4, so both typical steps now start from the power-on's state. Neither change has run at tt or slow.
