bias: bias good drops when the FLL starts at the slow corner
============================================================

At the slow corner the DCO's FLL never settled. In the development deck of the DCO without its ÷N counter (supply ramp of 0.2 us, trim 0011, codes near 780 MHz), ok rose at 520 ns, fell again at 560 ns, and did the same at 850 and 940 ns, so fll_amp was disabled within 40 ns of each start and vctl stayed near 0 V with the ring at 195 MHz up to 1.4 us. Each time, the first swing of the FLL kicked V_R from 0.44 V down to 0.34 to 0.37 V and up to 0.51 V through the regulator gates on vg. The copy of the V_R current in xmokn then fell below a quarter of the loop current, okk rose to 0.77 to 1.03 V, and xmrn emptied the ok ramp capacitor at once. The earlier deck, with the idle units' regulators still on vg, started once at about 600 ns but went into a swing of 600 to 920 MHz, and at 1.85 us vctl fell back to 0 V with V_R at 0.28 V (ok was not saved in that run).

The cause is that okk was read at every moment, not only at start-up. At the slow corner okk settles only to about 0.2 V with 100 mV of ripple from the bank's switching, because the loop current that biases xmokp is lower there (the ramp current reads about 1 uA against the planned 2.5 uA), so a V_R transient of 15% is enough to cross the reset threshold.

ok is now latched. A series NMOS on okb opens the reset path of the ramp capacitor once ok is high, a small PMOS on okb holds the capacitor at vdd, and an NMOS on the inverted enable empties it when en falls. The bias-good rows are unchanged in meaning, because ok still rises only after V_R is within 90% of its value.

The start at the slow corner stays late. V_R is within 5% at about 300 ns, and the ramp of about 1 uA into 0.49 pF then takes 250 ns, so ok rises near 520 ns, and fll_amp, whose output stage carries about 20 times its bias current, slews vctl from 0 to 0.6 V in a further 300 ns.

With ok latched, the same deck at the slow corner starts once, at about 640 ns, and its frequency averaged over 50 ns stays within 1% of 770 MHz from 950 ns to the code step at 1.2 us. The frequency of single tap8 periods still swings by about 6% either side at 1.1 us, falling to about 1.2% at 1.4 us. That slowly damped swing is not mended here.
