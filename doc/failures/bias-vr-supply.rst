bias: V_R follows the supply
============================

The bias bench read V_R's change as 0.117, 0.096 and 0.174% per 1% of supply at the typical, slow and fast corners, and vg's as 0.101, 0.080 and 0.163% per 1%. The FLL's settled frequency follows part of that change, -19, +93 and -49 ppm per 1% of supply at the three corners on a development deck of the core (failure note on the core's supply residue), as much as the whole supply row allows.

Operating points at the corner supply and 1% above it showed the cause. The beta multiplier's current rose 0.38 to 0.45% per 1%, because the drain of xmp1 sits at xmn1's V_GS and the drain of xmn2 sits one V_SG below vdd, so both drains moved one for one with the supply. The output mirror xmpg, with its drain at vg, added its own channel-length modulation, and the current in xmvr rose 0.44 to 0.77% per 1%. V_R is a V_GS multiplier, so it moves by 0.2 (typical) to 0.4 (fast) of the relative change of that current. The start-up device's leak (75 nA at the fast corner, rising 0.9% per 1%) was a small share.

Every device of the multiplier and its outputs is now cascoded. The cascode gates sit one resistor drop (R_c and R_n) from the mirror gates, a PTAT margin that follows the weak-inversion saturation voltage, so the stack holds at 1.14 V on the slow corner. With plain cascodes V_R still moved 0.008 to 0.018% per 1%. The NMOS cascode of the R_s branch takes that branch's whole supply swing, and an sg13_lv_nmos in weak inversion gains only about 40 there against 200 to 370 for the PMOS cascodes, so an amplifier (xmua) now holds its source. The PMOS mirrors then sat at the edge of saturation, where their output conductance was 1.7 per volt of their current, and R_c was raised from 1.5 to 2.5 R_s to give them about 60 mV more drain voltage, which brought that to 0.3 to 0.5 per volt. The start-up devices now have their sources on R_s, so the loop current holds them off once it runs.

The bias bench now reads V_R's change as 0.0018, 0.0022 and 0.0048% per 1% and vg's as 0.0016, 0.0018 and 0.0045% per 1% at the typical, slow and fast corners (``signoff sim``, schematic). The rows for both are set at 0.006% per 1%.
