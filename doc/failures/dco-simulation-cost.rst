DCO: the transient costs far more than its aim
==============================================

The transistor DCO cost about 1958 CPU-s a simulated us in its first cut, against an aim of 850. CPU time was measured on single-threaded ngspice-45 at the typical corner with trap integration, reltol 1e-3 and a 20 ps maximum step. Device evaluation took 90 to 93% of every transient, every point was accepted at about four Newton iterations, and every device is evaluated at every iteration whether it switches or not, so the cost follows the number of devices times the number of time points. The table splits the first circuits' DCO with its FLL open.

.. list-table::
   :header-rows: 1

   * - Circuit
     - CPU-s a simulated us
     - Share
   * - ring
     - 143
     - 7%
   * - ring and div2
     - 182
     - 9%
   * - ring, div2 and counter
     - 1336
     - 68%
   * - with sc_phase, swcap_core and bias
     - 1958
     - 100%

The ÷N counter held most of the cost, so the free-running ÷4 that clocks tap8 moved out of it into its own block, tapdiv, and the DCO no longer holds the counter. A deck that powers the DCO up from a 50 ns supply ramp at tt and runs 0.4 us at coarse 2, fine 216, trim 0011 and rsel 3 read 1854 CPU-s a simulated us for the DCO of commit 3bf3332, with the counter inside, and 1059 for the DCO with tapdiv, 43% less.

Solver options did not cut it. In closed loop over 0.3 us from a settled state, against a reference with reltol 1e-5 and a 5 ps step (726.78 MHz), reltol 1e-4 read 0.22% low and the default 0.34% low, reltol 2e-3 matched the default within 5 ppm at the same cost, and a 100 ps step read 2.1% low. No setting that saves time held 0.05%, so the DCO benches keep the default tolerances and their absolute frequencies carry about 0.3% of numerical error.

The quiet core and the cascoded bias then raised the cost again. The cost deck read 1322.5, 1381.2 and 1441.5 CPU-s a simulated us at commits b975009, ff2d494 and 2f3d9fc, each with seven other simulations sharing the eight cores. The grounded off cells, their shared inverters and the R_u keepers added 38 transistors, about 8% of the DCO's 478, and the last run read 4% above the one before under the same kind of load. Merging each fine bit's switches into one instance would take out about 100 transistors, but it moved both carries by more than a tenth of their margins in a mismatch sample (failure note "swcap_core: fine switches merged into one instance a bit move the carries"), so it was not made.

The DCO stays at about 1300 to 1450 CPU-s a simulated us on that machine. The benches carry the cost by shorter schedules instead: segments from the whole state of the one before, and the fine step, carries and mismatch rows on the core bench, which has no ring.
