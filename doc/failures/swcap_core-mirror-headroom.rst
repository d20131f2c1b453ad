swcap_core: the degenerated mirror took the regulators' headroom at the slow corner
===================================================================================

The first degenerated mirror dropped 0.1 V across p+ poly source resistors, with a diode of 1200 um by 1 um in 40 fingers. In a copy of the swcap_core bench at the slow corner, which clocks the bank at its 800 and 400 MHz codes and so runs M1 at 150 to 166 uA per unit rather than the 119 uA of lock, M1 and M2 were out of saturation by 35 to 52 mV. The 0.1 V of the resistors was part of it. The rest was the finger width: at 62.5 uA and the slow corner, a 1200 um diode in 30 um fingers needs a V_SG of 518 mV, and the same device in 5 um fingers 421 mV.

With 5 um fingers the 0.1 V design still left M2 11 mV at the foot of err_p's ripple at the 400 MHz code. The mend is 5 um fingers, 87 mV of degeneration (232 ohm segments) and twice the capacitor on err_p (8 pF per unit). With 4 pF the least margin read 26.4 mV at the 400 MHz code, and with 8 pF the swcap_core bench reads 42.0 mV at the slow corner (signoff sim, schematic, commit aa883ef). The larger capacitor costs the FLL about 10 degrees at m = 1 on the fast corner in the AC estimate of the loop (failure note on the low-pass on err_p).
