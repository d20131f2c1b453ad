DCO: the FLL settles three times slower than planned
====================================================

After a 32 LSB fine step at the typical corner and m = 2, the DCO settled to 10% in 279 ns and to 1% in 622 ns, against the plan's first-order lag of 20 to 53 ns. With code holds of five settling times, a valid dco bench schedule would last about 15 us, and the model bench's fit of a lag with dead time was refused.

No parasitic pole sets the tail. It is the FLL's own dominant closed-loop pole, tau = C_int/a + R_p C_int, where a = (K_vco/f) I is the loop's gain with I = 2 V_R/R_u = 253 uA, C_int is 39.8 pF (two slices), and R_p of about 0.5 kohm is a proportional path through the mirror diode (1/gm = 309 ohm, seen by fll_amp's other input) and the slice transmission gates (193 ohm). With K_vco/f of 1.75 to 1.94 per volt inside the loop, this gives 108 to 120 ns against 117 to 128 ns measured, and a jump of about 19% against about 28%. The crossover is about 1.9 MHz. The reservoir node (8.4 ns), the mirror gate node (under 1 ns), the amplifier, vg, V_R and the idle reservoirs are all at least ten times faster. These numbers come from the core alone clocked from a fixed tap8 source (no .ic, about 8 CPU-minutes), an .ac of fll_amp, operating points of M1 and the mirror, and a re-reading of the DCO's development step run.

Part of the measured shape was an artefact. The step was applied while the power-on recovery was still falling by about 0.5% per 100 ns, and the step's baseline was taken over that moving window. With the baseline extrapolated, the step is a 28% jump and a 127 ns exponential. A late drift of about 1% of the step sets the 1% point, and its source is not yet found.

The plan is not consistent here. The ring bench gives K_vco/f of 3.29 per volt at 800 MHz, while the ring inside the DCO gives about 1.8, for a reason not yet found. A lag of 20 to 53 ns over the corners implies about 8 MHz of crossover at the fast corner, while the plan caps it at 5 MHz. A C_int of 17 pF a slice would give about 100 ns at the typical corner and about 5 MHz at the fast corner (estimates). A lag near 40 ns with that cap needs the spread of R_u and C_int taken out of the loop gain, for example an integrator whose gain is a capacitor ratio. This is not mended yet. The step must be measured again from a settled baseline, the loop's K_vco/f measured at every corner, and the loop gains set in the model for the lag that the FLL reaches.

Most of the tail was not the FLL's own pole. Idle trim units went on charging their reservoirs in weak inversion through M1, and the mirror read that decaying current as bank charge (see the note on idle units drifting the settled frequency). With idle units' regulators turned off, a 16 LSB step in development decks of the DCO without its ÷N counter settles to a tenth in 55 ns and to a hundredth in 98 ns at the fast corner, with 2% overshoot. At the typical corner about three quarters of the step arrives within 40 ns and the rest follows with about 100 ns, the integrator's own time constant. The in-loop K_vco/f read from the settled control voltages is about 3.6 per volt at the typical corner, as on the ring bench, so the 1.8 per volt above came from the drift.
