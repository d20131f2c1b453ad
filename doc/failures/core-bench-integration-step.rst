Core bench: a coarse integration step moves the supply residue
==============================================================

The core bench's first runs used a 100 ps maximum step, and a 20 ps reference run showed that this moved the supply residue by up to 75 ppm per 1% of supply (failure note "swcap_core: the settled frequency falls as the supply rises"), a large share of the row's 40. The step was then chosen on a development deck of the bench's transient that reads only the 800 MHz code at its two rates, before and after a +5% supply step, on the core of commit 8a0ea35 (schematic). A fixed 10 ps step is the reference. The table gives its readings at tt.

.. list-table::
   :header-rows: 1

   * - Integration (tt)
     - 800 MHz code (MHz)
     - Residue, +5% (ppm per 1%)
     - Difference in residue
   * - fixed 10 ps (reference)
     - 797.753
     - -282.4
     -
   * - fixed 20 ps
     - 797.790
     - -283.5
     - 1.1
   * - fixed 40 ps
     - 797.800
     - -252.3
     - 30.1
   * - fixed 60 ps
     - 797.716
     - -224.7
     - 57.7
   * - reltol 1e-4, at most 100 ps
     - 797.756
     - -284.8
     - 2.4
   * - reltol 1e-4, at most 200 ps
     - 797.756
     - -283.9
     - 1.5

Fixed steps of 40 ps and more move the residue by a large part of the row, while reltol 1e-4 with at most 200 ps stays within 1.5 ppm per 1% of the reference. At the slow corner the same deck read 810.207 MHz and -1345.6 ppm per 1% with a fixed 20 ps step and 810.219 MHz and -1349.0 with reltol 1e-4 and at most 100 ps. The bench now runs with reltol 1e-4 and at most 200 ps. On the mended core the same deck at tt cost 929 CPU-s with a fixed 20 ps step and 680 CPU-s with the bench's setting, both run at once on the same load.
