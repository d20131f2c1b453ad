DCO: supply residue, fine step and lowest band at the fast corner
=================================================================

The first dco bench sweep runs (schematic, circuits of commit c59a7ac) met the start, FLL sign, carries and the 800 MHz end at the typical and fast corners, but missed three rows at the fast corner and left two windows unsettled at the typical corner.

At the fast corner a +5% supply step moved the settled frequency by -0.20% and a -5% step by +0.30%, a residue of 605 ppm per 1% of supply against 40. A higher supply lowers the frequency with the codes frozen and the FLL closed, which is the sign that the charge injection of the bank's switches gives (architecture, hazards), but this is not yet shown. The fine step read 26.1% from its design value against 20%, and the 385 MHz code settled at 402.0 MHz, because the code chosen from the law lands above its target at that corner and the weights do not add up within 1% (superposition error 5.3%). At the typical corner the window after the -5% step and the middle band's window drifted by 3.1e-4 and 1.8e-4 between their halves, so their figures are void, and the shortest hold was 4.15 times the 145 ns settling against 5.

None of these is mended yet. The FLL's fast path, which overshoots and dips (failure note on fll_amp's margin), is the first suspect for the unsettled windows and the longer settling. The residue needs the supply step repeated with the bank's switches sized for less charge, and the code choice needs the fitted reservoir term of the law.
