dco bench: a run costs more than the sign-off allows
====================================================

The dco bench was planned as segments times each corner's settling, from the architecture's time constants and its own first runs of commit c4512c7 (power-on and supply steps only: 2288 CPU-s for 2.24 us at tt and 2518 for 2.64 us at slow, eight runs sharing the machine). Every segment of the later runs took exactly one time point a maximum step (78,129 points for 1.88 us at 24.1 ps at fast), so a segment costs its length over its step. The runs of 7b74c22 cost 31.8 ms a time point at tt, 26.4 at slow and 29.6 at fast with eight runs sharing the machine. The table gives the plan after the power-on was split and the band segments reordered, in simulated us and thousands of time points, and its CPU at those rates.

.. list-table::
   :header-rows: 1

   * - Segment (us, thousand points)
     - tt
     - slow
     - fast
   * - power-on at the 830 MHz code, split
     - 1.30, 45.4
     - 2.20, 71.3
     - 1.30, 48.2
   * - supply steps
     - 0.58 up and 0.58 down, 48.3
     - 1.00 up, 41.6
     - 0.58 down, 24.1
   * - bottom segment
     - 0.53, 10.2
     - 0.84, 14.8
     - 0.53, 9.7
   * - four pair segments
     - 1.61, 38.4
     - 2.53, 57.0
     - 1.65, 35.4
   * - DCO in all
     - 4.60, 142.3
     - 6.57, 184.8
     - 4.07, 117.6
   * - CPU-minutes with the ring reading
     - 71.2
     - 76.3
     - 54.6

Only the fast corner fits the 60 CPU-minutes a run that the sign-off then allowed. Three cuts were made.

- KLU takes 9% off. It ran 80 ns of the fast corner's power-on in 69.9 CPU-s against 76.8 for the default solver, with tap8, vctl, osc, err_p and S of unit 0 within 0.2 uV. The fast run of f88165e cost 28.4 ms a time point with KLU, 5% more than the rate of the plan, and 3536 CPU-s in all (ring reading 120, node list 4, transient 3412), 58.9 CPU-minutes.
- The power-on is split. Until the FLL starts, the ring runs at 184 to 201 MHz with vctl at ground, so the first 200 ns (fast), 300 ns (tt) or 700 ns (slow) take the step of a 260 MHz ring, and the bench fails if any eight ring periods before that split ran faster. Without the split the power-on costs 8.5, 20.0 and 5.7 thousand points more. A run with every read scaled to a quarter (commit 0a1404c, ``DCO_SCALE=0.25`` at fast, transient 711 CPU-s) gave the ring periods of the continuous 24.1 ps run within 0.2% over the first 200 ns at a 76.9 ps step (205.2, 189.4, 183.4 and 181.0 MHz against 205.6, 189.6, 183.5 and 181.2 MHz), and its window at 325 ns, in the FLL's overshoot, read 1415.44 MHz with vctl at 1.0569 V against 1415.38 MHz and 1.0568 V in the continuous run of f88165e. That run stopped before its figures on an awk variable named after a reserved function, which commit 55f312e renames. The same scaled run on 55f312e (transient 675 CPU-s, ring reading 90) went through to its figures, with failing values for every row, as a scaled run's windows do not settle.
- Segments start from the whole state of the one before (failure note "dco bench: no operating point from a window's preset").

The rest cannot be cut inside one bench. A run could not be split into two bench entries while every locked row of the bench read a figure of the bench ``dco``. The next-least pair costs 19.2 thousand points at tt and 28.5 at slow, about 9 and 11 CPU-minutes, and the law puts its overlap within 0.6 points of the least pair's (58.4 and 59.0% at tt), but reading the least pair alone would still leave tt at about 62 and slow at about 65 CPU-minutes. Band segments shorter than four time constants are no option, because a window at four time constants in the fast run of f88165e already differed by 7.5e-5 between halves. A mismatch sample needs a state of its own to take presets from, because benches share no results. The plan for one was a split power-on at the least pair's lower band top, the upper band's bottom from its state and both supply steps from the lower band's top: about 1.3 us of power-on, 0.4 us of band and 1.2 us of steps, some 60 thousand points or 31 CPU-minutes a sample, 155 for the five. Taking the steps at the 830 MHz code from a preset segment adds about 21 CPU-minutes a sample. No sample has run.

The fix is in the plan (architecture, section 5): the whole-DCO rows are split over two benches, dco (power-on at the 800 MHz code, supply step and FLL step) and bands (power-on at the least pair's code and the band segments), the locked range_low and band_overlap now read bands, and the mismatch rows of overlap and supply step read the core bench, so the dco bench runs no sample. The bands bench is not built yet.
