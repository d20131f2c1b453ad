swcap_core: coarse cells do not finish charging in phi1 at the slow corner
==========================================================================

The core bench's slow corner read a supply residue of -1345 ppm per 1% for a +5% step (sign-off run of commit 8a0ea35), more than three times the typical corner's. The frequency fell as the supply rose, and the 800 MHz code settled 1.3% above the law's 800 MHz, where the typical corner landed within 0.3%.

A development copy of the bench's deck at the slow corner saved the bus, the reservoir S and the plates of a coarse and a fine cell. Phi1 lasts about 4.5 ns at 800 MHz. At its end the coarse cell's plate was still 15 mV (3.6%) below S, the bus 3.4 mV below and a fine cell 2.5 mV below. The coarse switch, 2/0.13 um with its gate at vdd and its source near V_S, has little overdrive at 1.14 V and -40 C once body effect has raised its threshold, and the last part of its swing runs near weak inversion. The charge drawn per cycle is then short by the part of the swing that the cell did not finish, and that shortfall shrinks as the supply rises, so the settled frequency falls with the supply.

The coarse switches are now 8/0.13 um. Their extra bus junctions (about 0.22 pF over the 31 cells, read from the shift of the 800 MHz code at tt) are taken out of the C_fix capacitor. A wide switch that is on also adds its channel and plate-side junction to its cell. The core bench's first runs on the wider switches read the 800 MHz code at 802.4, 819.5 and about 785 MHz at tt, slow and fast, and the 400 MHz code at 393.9, 400.6 and about 388 MHz, so that the fast corner's 400 MHz code settled just outside the bench's 3% bracket. Solved from the two codes at each corner, a coarse cell was 13 to 27 fF above its 0.60 pF, so each cell is now 19.45 um square instead of 19.9, and C_fix takes back 45 fF. On a development deck of the 800 MHz code at two rates and two supplies (20 ps step), the residue moved from -1346 to -407 ppm per 1% at the slow corner (+5%) and from -284 to -150 at the typical corner (+5%).

The wider switches leak more when off. At 125 C an off cell's floating plate charged through its switch for microseconds after power-on and after each code change, with a time constant of about 570 ns, and the fast corner's error current drifted by about 0.4 nA a nanosecond a microsecond after power-on. An off coarse cell's plate is now held at ground by a 0.5 um NMOS driven from the inverted code bit. The same development deck at the fast corner then settled within 2 nA by 600 ns after power-on and stayed flat, and the residue read -203 ppm per 1% (-5%).
