swcap_core: narrow gate switches let noise into the larger mirror
=================================================================

With the longer and wider mirror (1200 um and 900 um by 1 um) the 1 um gate switches of each slice stayed as they were. At the slow corner, m = 2, the FLL noise at err_n read 7.1e-23 A^2/Hz (-91.4 dBc/Hz at 1 MHz), 1.5 dB worse than the typical corner, and the split showed the PMOS gate switch at 11% and the bias at 17%, where the smaller mirror had had them at 1.4% and 5%. The switch resistance and the mirror's gate capacitance made the gate node lag at 1 MHz, so the diode no longer held its own gate against the switch's noise and the unequal share of vg.

The gate switches are now 8 um (NMOS) and 16 um (PMOS). The same run then read 4.3e-23 A^2/Hz (-93.6 dBc/Hz).
