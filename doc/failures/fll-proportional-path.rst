FLL: a proportional path through err_p slowed the closed loop
=============================================================

A +16 LSB fine step of the quiet core came within 100 ppm of its final frequency only after about 400 ns at tt and 700 ns at slow, with about three quarters of the step in the first 64 ns and the rest through a mode of about 85 ns (140 ns at slow). The mode lay in the loop, not in fll_amp: a clamped ideal amplifier in its place kept it.

The node is err_p and the device is the mirror diode xmpd. err_p is the diode's drain, so it moves by the bank's current over the degenerated diode's 0.8 mS, and it fed fll_amp's non-inverting input (xm2) directly. The integrator holds inn at inp, so err_p reached vctl with unit gain beside the integrated error current. With that proportional gain L_p, the closed loop of an integrator K/s and a static plant is a jump of L_p/(1 + L_p) followed by one pole at K/(1 + L_p), so the settling time constant was (1 + L_p)/K instead of 1/K.

The linearised loop (fll_loop bench deck, the bank as a behavioural conductance with the ring's measured relative gain, a 1.02% conductance step) reproduced it at tt: 0.74 of the step at 76 ns and 0.99 only at 386 ns, 0.94 at 216 ns against 0.94 at 204 ns in the transistor DCO. The same deck with inp behind a 2 us low-pass reached 0.99 at 216 ns. The .ac loop gain hid it: the crossover of 2.6 MHz had 89 degrees of phase, because L_p of about 0.4 lifts the phase only a few degrees while it moves the closed-loop pole from K to K/1.4.

fll_amp now takes inp through 200 kohm and 10 pF to vdd, which passes only err_p's mean. A bypass shorts the low-pass while the amplifier is off and for about 1.4 us after it starts (an rppd and MIM delay), because the copy reads about 0.17% per mV of drain offset and a lagging reference at start-up would have held the FLL off frequency for microseconds. A first timer that discharged its capacitor with about 50 nA from ib opened after 0.8, 2.1 and over 3 us at fast, tt and slow. The bypass opens on a settled err_p, and its charge moves inp by a fraction of a millivolt.

An earlier attempt filtered err_p at 200 ns (failure note on the low-pass on err_p). A filter near the crossover adds gain in phase with the integrator, so it raised the crossover and cut the margin. At 2 us the filtered path is a doublet near 80 kHz whose residue is about L_p/(K tau)^2, a few ppm of a 1% step.
