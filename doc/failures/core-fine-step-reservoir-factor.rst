Core: fine step read against a reservoir factor that the core does not have
===========================================================================

The dco bench's sweep runs on the circuits of commit c59a7ac read the fine step 11.5% from its design value at the typical corner and 26.1% at the fast corner, against a row of 20%. The design value was evaluated as β = (c_f/C_sub)·(1 − 8/(f·R0·C_S)) at the code in use (architecture, section 3.3), with the corner's R0 and C_S from a kit resistor and capacitor. The present core was clocked open loop from a tap8 source through a real driver and sc_phase, with err_n held at err_p through a measuring source, and each code's settled frequency was taken from the zero of the error current at two tap8 rates (101 and 99 MHz). These runs read 12.1% at tt, 11.0% at slow and 17.1% at fast against the same expression.

The cause is the expression's reservoir factor. It comes from the law f = 8/(R0·C_sub) + 8/(R0·C_S), and the core does not follow that law. Its settled frequency lies within 0.6% (tt), 1.0% (slow) and 0.8% (fast) of 8/(R0·C_sub), where R0 is 3/4 of R_u and C_sub is the charge drawn per cycle over the bus swing. With the reservoir term the law would give 896.9 MHz at tt and 907.1 MHz at fast, where the core settles at 818.3 and 813.0 MHz. At a fixed tap8 rate the bus does share charge with S much as k predicts, but M1 restores S with a time constant close to the tap8 period, so the charge per cycle also falls as the rate rises (by 0.098 of the relative rate change at tt and 0.114 at fast). Because the mirror fixes M1's mean current, the settled point trades these two, and the step comes out as c_f/C_sub. The factor then sets the design value 10.2% low at tt, 8.6% low at slow and 12.5% low at fast. It falls with R0·C_S, so the fast corner is the worst. With the first cut's rhigh R_u, whose R0 fell to 1.92 kΩ at the fast corner, the factor was about 0.81, which accounts for about 23 of the 26.1 points measured there.

The fine cell's parasitic share adds about 1.4 points at the fast corner. The effective capacitance per fine LSB, from the charge per cycle at codes 16 LSB either side, is 2.500 fF at tt, so the cell's design value of 2.5 fF holds there. At the fast corner it is 2.312 fF, 0.925 of nominal, while the MIM moves by 0.897 and C_sub by 0.912. The MIM's perimeter term (0.19 fF of the cell, which the kit does not move with the corner) and the switch's junctions and overlap (0.30 fF) make about 19% of the cell, against about 10% of C_sub, so the cell follows the corner less than the bank does. The share reads −0.1% at tt, −0.3% at slow and +1.4% at fast. The rest of the error, 0.7 to 1.7%, is the regulator's own dependence of the bus voltage on the code and rate.

No circuit is changed. The cell's share moves the step by at most 1.4%, and the smallest switch and the smallest MIM are already in use. A fine step measured on this core must be compared with β = c_f/C_sub at the centre code of the ±16 LSB pair, with the design values c_f = 2.5 fF and C_sub = 1.67 pF + coarse·0.60 pF + fine·2.5 fF, that is β = 1/(668 + 240·coarse + fine). No corner scale is applied, because a common scale cancels in the ratio and the switch and bus parasitics do not scale. The reservoir factor is left out, because the core has no reservoir term. This design value is higher than the old one, and the row's 20% is unchanged. Against it the core reads 0.6% at tt, 1.4% at slow and 2.5% at fast.

The runs below were made with a development deck of the core clocked from a tap8 source (schematic, m = 2, trim 0011), with codes chosen to hold 800 MHz. The core bench has since replaced that deck, which was removed from the repository after commit 672c1ce. The tt and fast runs are at commit bfead47 with 40 tap8 periods after power-on, 24 a code and windows of 8. The slow run is at commit c97a589 with 96, 40 and 16, because at the slow corner the error current rings for about 25 periods after a code step and settles about 80 periods after power-on.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - code (coarse, fine)
     - 1, 316
     - 1, 136
     - 2, 326
   * - settled frequency at the centre code (MHz)
     - 818.3
     - 815.5
     - 813.0
   * - fine step β, from fine ± 16
     - 8.218e-4
     - 9.716e-4
     - 6.954e-4
   * - reservoir factor 1 − 8/(f·R0·C_S)
     - 0.898
     - 0.914
     - 0.875
   * - error against the old expression (%)
     - 12.1
     - 11.0
     - 17.1
   * - error against c_f/C_sub (%)
     - 0.6
     - 1.4
     - 2.5
   * - effective capacitance per fine LSB (fF)
     - 2.500
     - 2.706
     - 2.312
   * - 2.5 fF times the corner's MIM scale (fF)
     - 2.488
     - 2.735
     - 2.242
   * - effective C_sub against its design value
     - 1.001
     - 1.085
     - 0.912
   * - k_eff, bus at the end of phi1 over S at its start
     - 0.948
     - 0.951
     - 0.941
   * - k = C_S/(C_S + C_sub) at the corner
     - 0.907
     - 0.921
     - 0.889
   * - f·R0·C_sub/8 at the centre code
     - 1.006
     - 1.010
     - 1.008

Every window settled to 0.5% of the step, which is the deck's check. An earlier slow run with 64 periods after power-on missed it on the centre code's first window (halves 0.040 µA apart against 0.025 µA), with the same fine step. Runs of the same codes with the earlier deck at tt and fast (commit 1c70662) read 12.1% and 17.1% as well, and a fast run at coarse 3, fine 78 read 17.4% against the old expression.
