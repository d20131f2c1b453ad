Cold start beyond 60 us
=======================

The first complete sequencer took 79.4 us from enable to clk_out at the typical corner and 83.2 us at the slow corner (model, design parameter files, worst of N = 8, 12 and 16). Two causes dominated. The detector's ref flag stays up while the feedback counter is held, so the first fb edge after a restart is compared with a stale ref edge. When that edge comes before the next ref edge, which happens whenever the DCO is a little fast and the restart offset is small, every later fb edge is paired with the ref edge before its own and bb reads slow for the whole count. The fine search at N = 16 ended 32 codes (2.3%) fast, and the first acquisition gear then slewed its integrator at 0.07 code a cycle for 8 to 18 us. Each noise-trim change also restarted the counter, so the trim step held two more acquisitions from the restart offset.

The search now decides from the tap8 count over the window, which the stale flag cannot affect, and from bb only where the count equals 32 N exactly. Trim changes keep the counter running. Acquisition starts in gear 7, trim re-acquisition in gear 5, and a gear ends after three bb reversals. The search and the trim freeze settle for 8 cycles instead of 12, which is three FLL lags at the slow corner.

The attempts below were run in the model on the design parameter files with the logic at each step. Rows marked N = 8 give the worst of the N = 8 starts, which were the slowest in every run.

.. list-table::
   :header-rows: 1

   * - Change
     - Worst cold start
     - Runs
   * - none (first sequencer)
     - 83.2 us, slow N = 8
     - one seed, 9 starts
   * - search from tap8 count and bb
     - 83.9 us, slow N = 8
     - one seed, 9 starts
   * - and counter running through trim changes
     - 65.3 us, slow N = 8
     - one seed, 9 starts
   * - and first gear 6
     - 56.3 us, slow N = 8
     - one seed, 9 starts
   * - and settle of 8 cycles
     - 63.5 us, typical N = 8 (search 45 codes fast)
     - one seed, 9 starts
   * - and first gear 7
     - 55.2 us, N = 8
     - 10 seeds
   * - and three reversals a gear (two gave 61.3 us)
     - 52.6 us, N = 8
     - 12 seeds
   * - and trim gear 5, because gear 4 never re-acquired after a 0.25% trim step (case ``trim_change_in_lock``)
     - 54.5 us, slow N = 8 (gear 6 gave 56.5 us, gear 7 gave 58.4 us)
     - 8 seeds, 72 starts
   * - and a trim freeze of 8 cycles instead of 12
     - 54.4 us, slow N = 8, mean 50.7 us
     - 8 seeds, 72 starts
   * - gears stepped down by two (rejected)
     - 57.7 us, fast N = 8
     - 6 seeds
   * - coarse counts of 16 cycles instead of 32 (rejected, because a stale-flag misread can then reach 6% against band steps of 4% at the top codes)
     - 52.5 us, slow N = 8, mean 48.9 us
     - 8 seeds, 72 starts
   * - acquisition started C_sub / (32 N) codes slower for the one-sided search bias (rejected)
     - 57.1 us, typical N = 16, mean 50.8 against 50.9 us
     - 8 seeds, 72 starts

The kept design meets the specification's 60 us at every corner and N with 5.6 us to spare over 72 starts (mean 50.7 us), and the figure runs give 53.1, 53.4 and 50.2 us at the typical, slow and fast corners. It does not meet the 52 us that would leave the architecture's margin. The remaining excess is in acquisition (5 to 7.9 us against 2 us) and in the two trim re-acquisitions (3 to 4.4 us each), both at the slow corner's latency of about 4.4 reference cycles, where the higher gears swing on their own. The search still ends fast by up to two output periods over a 32-cycle count, because the restart offset is one-sided.
