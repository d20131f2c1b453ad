FLL: four err_p capacitors on one diode slowed the mirror at m = 1
====================================================================

Each trim unit held err_p up with its own 8 pF capacitor, and the four capacitors stayed on err_p whatever the trim. At m = 1 one diode's conductance then drove all four, so the mirror's pole fell to about 3 MHz, below the FLL's crossover at the fast corner, and the 1.6 kohm zero of the integrating slice could not cancel it. In a development copy of the model bench's fast DCO deck of commit 27d54fb at m = 1 (schematic, read per tap8 period against the mean of the six periods before the step and of the last four), the 16-LSB step went 17.9% beyond its final frequency. The sign-off run of the same commit read the base as unsettled, and about 16% is read from its waveform.

Tried: the capacitor is 16 pF and is switched at its vdd plate by a wide PMOS that sees the whole supply as V_SG, so err_p carries the capacitors of the enabled units only. At m = 2 err_p keeps its 32 pF, and swcap_core's saturation margin at the slow corner read 38.9 mV (block bench run of commit dad46b7, schematic, against 25 mV). The mirror's pole is now the same at every trim. On the same development decks with the switched capacitor, the step at the fast corner read 6.45% and 216 ns to 100 ppm at m = 1, 6.35% and 155 ns at m = 2, and 6.24% and 183 ns at m = 4, where the unchanged decks read 6.03% at m = 2 and 0.38% at m = 4 on the same measure. m = 4 therefore gives up its former damping for m = 1's.

A zero resistor of 1.2 kohm instead of 1.6 kohm with the switched capacitor shortened tt's step from 243 to 222 ns, but took the fast corner to 10.1% at m = 2 and 10.4% at m = 1, so 1.6 kohm stays.

The slow corner rings near 7 MHz after the held preset's release and after the step, and that ringing is not the mirror's. The step itself came within 100 ppm 367 ns after it with 0.48% overshoot on the development deck of commit 27d54fb, but the release at 60 ns still swung the base by about 0.02% at 600 ns, which is why the sign-off refused the base window. Development variants of that deck gave:

===========================================================  ==========================================
Variant at the slow corner                                   Ringing after the release
===========================================================  ==========================================
zero resistor 1.2 or 2.0 kohm                                same period, somewhat less or more
idle slices removed                                          unchanged
regulator gate switches four times wider                     unchanged
class-AB coupling capacitor cut to 0.14 pF                   larger
Miller capacitor 1 pF instead of 2 pF                        damped faster
first-stage tail current doubled                             damped faster, then a slow drift of 0.13%
slice switches two or four times wider                       a limit cycle of several percent
===========================================================  ==========================================

err_n swings by 2 to 4 mV in this mode while the amplifier's reference stays put, so the integrator's virtual ground does not hold at 7 MHz at the slow corner, and the amplifier's bandwidth there is the lever. That redesign is not made. The model bench's base at the slow corner now runs 800 ns instead of 600, so the base window opens after the release's ringing has decayed.

The switched capacitor was taken out again. In the model bench run of commit dad46b7 (``signoff sim``, fast corner) it met the step at m = 1 (236.6 ns, 5.7%) and m = 2 (155.0 ns, 4.8%), but the base at m = 4 did not settle (128 fs a period between the window's halves), where the run of commit 8bc7e1b had met 254.7 ns and 0.14%. m = 1 stays open until m = 4's base settles with it.
