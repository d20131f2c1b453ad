fll_amp: too little margin at high trim on the fast corner
==========================================================

The fll_step bench at the fast corner (schematic, sweep run of commit c59a7ac) stepped the fine code by 16 LSB at each trim from power-on. The FLL overshot by 1.9, 1.3, 18.0 and 35.9% at m = 1 to 4, its 10 to 90% rise times were 28.0, 19.3, 14.9 and 10.5 ns, and at m = 4 the trim change itself had not settled when the step came, so the bench printed no figure for its rows. At the typical corner the model bench's step rose to 0.92 of its size, dipped to 0.83 within 50 ns and then crept in with a lag of about 95 ns.

Two causes were found in development runs that are not project benches. The first is an AC analysis of the FLL with the bank replaced by its average current f·C·V_S and the ring by its K_vco, the loop broken at vctl. The second is transients of the real bias, swcap_core, sc_phase and fll_amp around a behavioural ring, which cost about a sixth of the DCO's deck.

- The bank takes its charge from the 30 pF reservoir in phi1, and M1 refills it within about 6 ns, so the mirror carries pulses of about twice its mean current. The integrator must pass each pulse to its slices through fll_amp's output, which sank a fixed 200 uA. At m = 4 on the fast corner the output could not sink the pulses of four units, so vctl followed err_n with 114 mV and 161 mV peak-to-peak, and the behavioural transient reproduced the jump to 1.0 and the dip to 0.86. The AC analysis showed 63 to 77 degrees of margin at every m, which is why the slewing and not the loop gain made the overshoot grow with m.
- The crossover at the fast corner was 8.4 to 9.6 MHz in the AC analysis, above the plan's 5 MHz. The unit current V_R/R_u followed rhigh, whose value at the fast corner (bcs, 125 C) is 0.60 of typical and at the slow corner 1.45 of typical, so the crossover spread 3.5 to 1 over the corners with K_vco/f.

The mend has three parts. fll_amp's sink xm6 is now driven from o1 through 2 pF as well as from its bias, a class-AB output whose quiescent current is unchanged. R_u is p+ poly (rppd), whose value spreads from 0.90 to 1.07 of typical over the corners, and M2, R_u's conductance and the mirror copy are 3/4 of M1, R0 and the diode, so the law f = 8/(R0·C) holds while the integrated error is 3/4 of the unit current. The diode is twice as wide as before, which lowers its V_SG for the regulators' headroom at the slow corner.

In the AC analysis of the mended core, with its 4 pF on err_p (failure note on the slow corner's headroom), the crossover is 3.8 to 3.9 MHz at the fast corner with 76 to 80 degrees of margin counting 5 ns of tap8 hold, and 2.5 MHz at the typical corner with about 90 degrees, at m = 1 and 4. The slow corner's operating point did not converge in that analysis. In the behavioural transient of rppd and the class-AB output (before the 3/4 copy) the fast corner's step at m = 4 rose monotonically with no overshoot and the ripple on vctl fell from 114 to 63 mV peak-to-peak. The fll_step bench on the mended circuits gives the rows' figures (datasheet, section 6).
