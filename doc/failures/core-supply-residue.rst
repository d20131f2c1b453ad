Core bench: supply residue of the 800 MHz code
==============================================

The core bench's first run at the typical corner (schematic, commit c85f086) read the settled frequency of the 800 MHz code (coarse 2, fine 110, trim 0011) at 797.27 MHz. A +5% supply step moved it to 796.38 MHz (225 ppm per 1% of supply) and a -5% step to 799.48 MHz (554 ppm per 1%), against the row's 40 ppm per 1%. Both windows had settled (halves within 3e-7 of the frequency). The frequency falls as the supply rises, with the codes fixed and err_n held at err_p, so the shift comes from the core and its bias, not from fll_amp or the ring.

The size matches the 500 to 600 ppm per 1% that the first dco runs showed at the fast corner, which the architecture traces to V_R's own supply sensitivity times the share of V_R that the regulators do not cancel, with the charge injection of the bank's switches as the other candidate (architecture, hazards). Neither has been separated on this bench yet. The residue is not mended, and the row stays in the pending list with its best figure.
