swcap_core: the settled frequency falls as the supply rises
===========================================================

The core bench's first run at the typical corner (100 ps step, commit c85f086, on the bias and comparison before their cascodes and degeneration) read the 800 MHz code (coarse 2, fine 110, trim 0011) at 797.27 MHz, 796.38 MHz after a +5% supply step (225 ppm per 1%) and 799.48 MHz after a -5% step (554 ppm per 1%). Both windows had settled. The frequency falls as the supply rises, with the codes fixed and err_n held at err_p, so the shift comes from the core and its bias, not from fll_amp or the ring. A 20 ps reference run later showed that the 100 ps step moves this figure by up to 75 ppm per 1%, so the core bench now runs at 20 ps.

A development deck outside the project measured the core's supply residue. It holds bias, sc_phase and swcap_core at trim 0011, drives tap8 at 100 MHz from a pulse source through 200 ohm and two inverters sized like tapdiv's output, and holds err_n at err_p through a measuring source, as the swcap_core bench does. The codes land near 800 MHz at each corner (coarse 2 fine 116 at tt, coarse 1 fine 148 at slow, coarse 3 fine 140 at fast). The error current is averaged over blocks of four tap8 periods once settled, before and after a 5% supply step, and a second run at 101 MHz gives its slope, which converts it into a shift of the settled frequency. With the bias on a separate quiet supply, the same step measures the core's own share.

The table gives the residue on the cascoded bias, in ppm of the settled frequency per 1% of supply.

.. list-table::
   :header-rows: 1

   * - Corner and step
     - Whole residue
     - Core's own share
   * - tt, +5%
     - -104
     - -101
   * - tt, -5%
     - -181
     - -180
   * - slow, +5%
     - -414
     - -414
   * - fast, -5%
     - -192
     - -177

The fast corner's core share was read 200 ns after its step, while the whole run still crept by about 15 nA until 700 ns, so the two fast figures differ mostly by settling. The core's own share is therefore three to ten times the 40 ppm per 1% that the supply row allows.

With the earlier bias, whose vg rose 0.075 to 0.17% per 1% of supply, the whole residue read -123 and -192 at tt, -321 at slow and -241 at fast (slopes from the cascoded bias's runs). Taking R_u's voltage to move with vg, the frequency follows it by about -0.01 of its relative change at tt, -0.02 at fast and +0.07 at slow, far from the 0.3 of the first cut, so at the slow corner the earlier bias hid about 90 ppm per 1% of the core's share.

Further runs at tt stepped one part of the core's supply at a time, with the rest and the bias on the quiet supply. The drivers of phi2, whose swing is the gate drive of the emptying switch xempty, account for about -109 ppm per 1%. The drivers of phi1 with sc_phase and the tap8 driver account for -17, the reservoir keepers fed from vdd for +7, and the rest of the units (mirror, regulator drains, gate switches) for +5. The parts add up to -114 against -101 for the whole step. When xempty turns off at the end of phi2, part of its channel charge and its gate overlap leave electrons on the bus, which S must refill in the next phi1 on top of the bank's charge. That charge grows with the gate swing. The measured share is 0.13 fC a unit per 1% of supply, about 11 fF for each volt of swing, against roughly 35 fF of gate capacitance in the 16/0.13 um switch. At the slow corner, stepping the rest of the units alone gave +88 ppm per 1%, so the phase drivers and keepers there account for about -500 by difference. The run that stepped the phase drivers alone failed at its operating point there, and the split was not run at the fast corner.

The proposed mend is a dummy NMOS on the bus of each unit, with source and drain on the bus and its gate on p2b, the NAND output that rises as p2u falls, so that it takes back from the bus the charge that xempty leaves there. By the tt figure it is about 4/0.13 um, a quarter of xempty, and its width must be set on the core bench at all three corners, because the share of the channel charge that reaches the bus depends on the edge and the overdrive. It adds about 8 fF to C_fix. It is not applied, because swcap_core is being changed in another design step.

The dummy was then tried on the quiet core (a development copy of the core, width 4 um, its gate driven by an inverter from p2u so that its channel forms only after xempty has opened). Its core bench runs at tt and fast (20 ps step) voided on the bench's settle check like the runs without it (failure note on the core bench's settling), so no figure passed a row. Read from the same waveforms without the settle check, the residue was -231 ppm per 1% (+5%) and -393 (-5%) at tt and -431 (-5%) at fast, against -294, -458 and -309 without the dummy in the sign-off run of commit 8a0ea35 read the same way. The dummy took about 60 ppm per 1% off at tt and added about 120 at the fast corner, so it is not a mend and was not kept. Two attempts are now recorded on this row: the cascoded bias, which removed V_R's share, and this dummy.


The third attempt went after the slow corner, whose residue of -1345 ppm per 1% was the worst. Its cause was the coarse cells' unfinished charge at the end of phi1, not charge injection (failure note on the coarse cells' settling). With 8 um coarse switches, grounded off cells and the idle R_u keeper, a development deck of the 800 MHz code at two rates and two supplies (20 ps step, every window settled) read -150 ppm per 1% at tt (+5%), -407 at slow (+5%, before the grounded cells) and -203 at fast (-5%, reltol 1e-4 with at most 200 ps a step). This is the best figure so far at every corner, and it is kept. On the core bench, after the coarse cells were trimmed, it reads 147 (+5%) and 223 (-5%) ppm per 1% at tt, 390 at slow and 186 at fast, and 142 to 233 in the five mismatch samples (runs of commit 6ee431a, schematic). The typical corner's remainder is about the charge that xempty leaves on the bus, which the first split measured at -109 ppm per 1%. The row is still missed by four to ten times after three recorded attempts, so it stays open with its best figures until the rest of the specification is built.
