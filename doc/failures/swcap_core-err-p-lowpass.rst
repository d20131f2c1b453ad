swcap_core: a low-pass on err_p raised the FLL's crossover
==========================================================

fll_amp holds err_n at err_p, so the diode voltage reaches vctl directly as well as through the integrated error current. The degenerated diode moves four times as far per unit of bank current as the weak-inversion diode before it, and a 100 kohm and 2 pF low-pass between the diode node and the err_p port was tried, so that fll_amp would see only the diode's mean.

An AC estimate of the loop (bias, swcap_core and fll_amp on transistors, the bank as R0 plus a conductance step of 3.6 per volt of vctl for the ring's K_vco/f, broken at vctl) gave the opposite. At the fast corner and m = 1 the crossover rose from 2.86 MHz with err_p taken at the diode to 3.41 MHz with the low-pass (50 kohm, 1 pF), and the phase at crossover fell from -93 to -109 degrees. The direct path through err_p takes gain from the loop near its crossover, so it is kept, and err_p is the diode node again.

The low-pass also did not settle within the swcap_core bench's 400 ns of clocking, so err_n sat at a stale voltage in that bench.
