FLL: the slice switches and the idle units' err_p capacitors shaped the loop
===========================================================================

With err_p's proportional path removed (failure note on the proportional path through err_p), the linearised FLL step at m = 2 read 216 ns to 1% of the step at tt, 548 ns at slow and 200 ns with 10% overshoot at fast (fll_loop bench deck, schematic, no tap8 hold).

Two devices set the rest. Each integrating slice connects its 20 pF to out through a 4 and 8 um transmission gate, whose resistance sits in series with the capacitor and is a proportional path of its own. At the slow corner, cold and at 1.14 V, the PMOS is barely on, so the resistance rose several times and the loop gain showed a resonant bump near 8 MHz with a gain margin of about 7 dB, and the step rang with a period near 100 ns. Widening the switches four times removed the bump (slow 331 ns) but left the fast corner at 16% overshoot, since the switches' resistance had been adding damping there.

The damping is now a kit resistor, not a switch: each slice has 1.2 kohm of rppd in series with 16 pF, a zero on the mirror gate node's pole, behind 16 and 32 um switches. A grid of 14 to 20 pF and 0.5 to 1.2 kohm on the linearised deck gave this pair as the best balance of tt, slow and fast.

The mirror gate node's pole then showed at m = 1: 16% overshoot at fast, against none at m = 4. err_p carried all four units' 8 pF capacitors whatever the trim, with only the enabled diodes' conductance, so at m = 1 the pole sat near 3 MHz. Each unit's capacitor now sits on its own gate node behind its gate switches, so the pole is the same at every m. The linearised step then read 241 ns at tt and 394 ns at slow, and at fast 130, 142 and 148 ns at m = 1, 2 and 4 with no overshoot.
