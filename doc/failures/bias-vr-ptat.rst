bias: V_R follows temperature
=============================

V_R was the PTAT multiplier current times rhigh, so it rose from 0.36 V at -40 C to 0.52 V at 125 C, and with it the unit current V_R/R_u and the FLL crossover, which spread 4.4:1 from the slow to the fast corner.
A diode sink strong enough to cancel the rise clamped V_R near the diode's V_GS of 0.27 V instead.
V_R is now a V_GS multiplier, an NMOS at a current density whose V_GS is nearly flat in temperature, scaled by 1.38 with two rhigh resistors.
V_R drifts 3.5% over temperature at the typical process and 0.40 to 0.44 V over the corners, and the unit current follows R alone to within that.
