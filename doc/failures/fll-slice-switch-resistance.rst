FLL: the slice switches and the mirror's pole at m = 1 shaped the loop
======================================================================

With err_p's proportional path removed (failure note on the proportional path through err_p), the linearised FLL step at m = 2 read 216 ns to 1% of the step at tt, 548 ns at slow and 200 ns with 10% overshoot at fast (fll_loop bench deck, schematic, no tap8 hold).

Each integrating slice connects its 20 pF to out through a 4 and 8 um transmission gate, whose resistance sits in series with the capacitor and is a proportional path of its own. At the slow corner, cold and at 1.14 V, the PMOS is barely on, so the resistance rose several times, the loop gain showed a resonant bump near 8 MHz with a gain margin of about 7 dB, and the step rang with a period near 100 ns. Widening the switches four times removed the bump (slow 331 ns) but left the fast corner at 16% overshoot, since the switches' resistance had been adding damping there. The damping is now a kit resistor in series with each slice's capacitor, behind 16 and 32 um switches.

The mirror gate node's pole then set the fast corner at m = 1: 16% overshoot there with 1.2 kohm and 16 pF, against 5% at m = 2. err_p carries all four units' 8 pF capacitors whatever the trim, with only the enabled diodes' conductance, so at m = 1 its pole sits near 3 MHz. Moving each unit's capacitor behind its gate switches made the pole the same at every m (130, 142 and 148 ns at fast and m = 1, 2 and 4, no overshoot), but the bank's charge pulses then reached err_p through the switches, and the swcap_core bench's saturation margin at the slow corner fell from 38.7 mV to -47 mV. Gate switches four times wider left 7.9 mV, and the capacitor on its own wide switch to err_p -7.3 mV, against a row of 25 mV. The capacitors stay on err_p.

A grid on the linearised deck with the capacitors on err_p (step to 1% of a 1% step at tt, slow, and fast at m = 1) chose the slice:

==========  ========  ======  ========  ==============
C_int       xrz       tt      slow      fast, m = 1
==========  ========  ======  ========  ==============
16 pF       1.2 kohm  191 ns  375 ns    296 ns, 16.5%
16 pF       1.5 kohm  229 ns  391 ns    267 ns, 12.9%
16 pF       2.0 kohm  273 ns  432 ns    176 ns, 7.7%
17 pF       1.7 kohm  271 ns  434 ns    194 ns, 8.4%
18 pF       1.5 kohm  277 ns  450 ns    207 ns, 8.2%
20 pF       1.2 kohm  295 ns  481 ns    229 ns, 7.8%
==========  ========  ======  ========  ==============

16 pF and 2 kohm is used. The fast corner at m = 2 read 162 ns with no overshoot. The zero slows tt and slow by its proportional share, and the loop gain's spread over the corners (about 1.65 from tt to fast) leaves tt about 10% inside its 300 ns.
