FLL: the slice switches and the mirror's pole at m = 1 shaped the loop
======================================================================

With err_p's proportional path removed (failure note on the proportional path through err_p), the linearised FLL step at m = 2 read 216 ns to 1% of the step at tt, 548 ns at slow and 200 ns with 10% overshoot at fast (fll_loop bench deck, schematic, no tap8 hold).

Each integrating slice connects its 20 pF to out through a 4 and 8 um transmission gate, whose resistance sits in series with the capacitor and is a proportional path of its own. At the slow corner, cold and at 1.14 V, the PMOS is barely on, so the resistance rose several times, the loop gain showed a resonant bump near 8 MHz with a gain margin of about 7 dB, and the step rang with a period near 100 ns. Widening the switches four times removed the bump (slow 331 ns) but left the fast corner at 16% overshoot, since the switches' resistance had been adding damping there. The damping is now a kit resistor in series with each slice's capacitor, behind 16 and 32 um switches.

The mirror gate node's pole then set the fast corner at m = 1: 16% overshoot there with 1.2 kohm and 16 pF, against 5% at m = 2. err_p carries all four units' 8 pF capacitors whatever the trim, with only the enabled diodes' conductance, so at m = 1 its pole sits near 3 MHz. Moving each unit's capacitor behind its gate switches made the pole the same at every m (130, 142 and 148 ns at fast and m = 1, 2 and 4, no overshoot), but the bank's charge pulses then reached err_p through the switches, and the swcap_core bench's saturation margin at the slow corner fell from 38.7 mV to -47 mV. Gate switches four times wider left 7.9 mV, and the capacitor on its own wide switch to err_p -7.3 mV, against a row of 25 mV. The capacitors stay on err_p.

A first grid on the linearised deck with the capacitors on err_p (step to 1% of a 1% step) chose 16 pF and 2 kohm behind 16 and 32 um switches: 273 ns at tt, 432 ns at slow, 176 ns with 7.7% overshoot at fast and m = 1. That grid held the ring's control near 0.55 V at every corner. At the slow corner the ring needs about 0.69 V for 800 MHz (fll_loop bench's ring ladder), and there the same loop fell into a limit cycle of about 1 us, with err_n 100 mV off inn's reference, whatever the zero resistor (0 to 2 kohm) or C_int (16 to 32 pF). The old slice (20 pF behind 4 and 8 um switches) was stable there, and so were 8 and 16 um switches. A second grid, each corner at its own control (tt 0.553 V, slow 0.692 V, fast 0.435 V), gave:

=====================  ======  ============  ============  ==============
Slice                  tt      slow          fast, m = 2   fast, m = 1
=====================  ======  ============  ============  ==============
16 pF, 1.2 kohm, 8/16  231 ns  466 ns        135 ns, 5.1%  289 ns, 16.5%
16 pF, 1.6 kohm, 8/16  267 ns  460 ns, 1.7%  151 ns, 0.9%  186 ns, 11.8%
16 pF, 2.0 kohm, 8/16  299 ns  624 ns, 5.8%  159 ns        168 ns, 7.9%
18 pF, none, 8/16      264 ns  418 ns        281 ns, 20%   583 ns, 31%
=====================  ======  ============  ============  ==============

16 pF and 1.6 kohm behind 8 and 16 um switches is used. No slice of the grid meets the m = 1 overshoot at the fast corner together with the slow corner's settling, because the zero that damps m = 1 at fast slows and then destabilises slow, and the loop gain spreads about 1.65 times from tt to fast.
