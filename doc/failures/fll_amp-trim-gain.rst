fll_amp: loop gain grows with the trim
======================================

The error current grows with the number of enabled trim units while the first cut integrated it on one fixed 20 pF capacitor, so the crossover rose from about 4.5 MHz at m = 2 to an estimated 16 MHz at m = 4, near the reservoir pole.
The integrating capacitor is now four 20 pF slices, each switched to out by a transmission gate on its own trim bit, so the crossover does not depend on m.
An idle slice floats at its out side and keeps its charge, so enabling it kicks vctl toward the voltage of inn, which the FLL recovers after a trim change.
