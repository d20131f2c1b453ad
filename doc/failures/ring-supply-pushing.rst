Ring pushed 1% per 1% at the slow corner with a rail-referenced bias
====================================================================

With vgp taken from a PMOS diode at vdd, the ring still pushed 0.97% per 1% of supply at the slow corner near 830 MHz with rsel 3, against 4.65% for the first cut at the typical corner.
At -40 C and 1.14 V the ring at 800 MHz is limited more by its inverters and keepers than by the starve current, and the replica that copies the current to vgn sees its drain voltage move with vdd. With vgp and vgn held ideal at the same operating point the ring alone gave 0.73% per 1%.
A rhigh of ten times the degeneration now feeds the degeneration from vdd (xrcomp), which lowers the starve current slightly as the supply rises. The pushing is 0.63% per 1% at 800 MHz and 0.39% at 400 MHz at the slow corner, and -0.53% to +0.11% at the other corners.
