swcap_core: regulators out of saturation at the slow corner
===========================================================

With the 1.25 pF capacitors on the regulator gates (failure note on the FLL's ring through vg), the swcap_core bench's least saturation margin at the slow corner was -55 mV against 25 mV. M1 and M2 lost it at the foot of the ripple on err_p, which the bank's charge pulses swung by 260 to 290 mV peak-to-peak at the slow corner, while the PMOS mirror kept about 300 mV of margin.

A wider mirror diode lowers its V_SG and with it the ripple, and with the 3/4 mirror, p+ poly R_u and twice the diode width (failure note on fll_amp's margin) the margin at the slow corner was -32 mV. A 4 pF capacitor from err_p to vdd in each unit then holds err_p through the pulses, and the margin became 82.8 mV in a copy of the swcap_core bench at the slow corner. The capacitor sits on err_p, the node that takes M1's current, and not behind the mirror's gate switches, so the diode and the copy see the same gate voltage and their mean currents stay equal. It adds a pole of the mirror at about 30 MHz at m = 1, which costs the FLL about 7 degrees at its crossover.

The swcap_core bench on the mended core reads 209.7, 82.3 and 126.4 mV at the typical, slow and fast corners (signoff sim, schematic).
