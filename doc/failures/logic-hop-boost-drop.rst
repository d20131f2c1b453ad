Temperature ramp: the hop's residue is pulled in boost cycles and lock is lost
==============================================================================

With c_f 20% low and the tracking gains set for the quiet core's noise (K_P 131, K_I 65 at the typical corner), the temperature ramp hops once, but the hop leaves the fine code about 8 LSB short of its settled value (fine 146 after the hop against about 154), because the hop size learnt from the adjacent band is 303 LSB.
The integrator alone would pull 8 LSB in about 5800 reference cycles, so the bb run grows beyond twice the in-lock limit and K_I is boosted.
The boosted ramp reaches the frequency, but the reversal drops the raised part, so the fine code falls back to 146 and the phase error swings to about -7 ns and back every 11 us, and lock is declared lost about 52 us after the hop (logic bench case ``temperature_ramp_cf_low``, seed 1, model cases on the design parameter files).
Before the gains were raised the case failed earlier, with 15.8 ps rms in lock after clk_out was enabled.
The case stays in the logic bench as a miss. A mend needs the hop's residue to reach the integrator, for example by keeping part of the boost at the reversal or by a finer hop-size search, and it has not been made.
