.. ------------------------------------------------------------------------
.. design_review.rst  Findings of the plan reviews and their coverage
.. ------------------------------------------------------------------------

==========================
Suitra design review table
==========================

1 First review of the plan
==========================

The plan was reviewed before design work by reviewers who had no part in it. Each
finding is listed below with its failing case, its severity, the fix taken into the
plan and the test or run that covers it. A finding whose part is not built yet is
marked "not yet covered" and stands in the sign-off's pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Ring 1% fast drove the integrator output up, which on vgn sped the ring further
       and held the FLL at a rail
     - serious
     - The integrator drives vgp, which slows the ring as it rises, and vgn follows by a
       replica in the ring. The FLL starts from a preset control voltage.
     - dco bench, figure ``dco.fll_sign`` (a one-code step that adds capacitance must
       lower the frequency and raise vgp)
   * - 2
     - Detector gain taken as 0.40/sigma instead of sqrt(2/pi)/sigma gave 6.4 dB of
       peaking at 3.9 MHz
     - serious
     - K_P*beta*T_ref = 0.8 ps, K_I = K_P/128, latency at most 3 cycles, FLL crossover at
       least 3 MHz, final gains set by the model
     - not yet covered: the loop model that sets and checks the gains is not built
   * - 3
     - Codes latched from ref into tap8 without synchronisation, so a 255 to 256 carry
       could be half captured for one tap period (2 ns of phase)
     - serious
     - Four-entry dual-clock FIFO with Gray pointers into tap8, the DSM in tap8, every
       code bit from one register on the falling tap8 edge
     - logic test ``code_edges`` in tests/logic (every code bit changes on one falling
       tap8 edge and never between)
   * - 4
     - Charge sharing factor k left out and one reservoir shared by the trim units, so
       400 MHz was lost at the fast corner and a trim step moved 1.5%
     - serious
     - C_S inside each trim unit, bank sized with k at both ends
     - swcap_core bench (k at two codes), dco bench (frequency against code)
   * - 5
     - Reservoir pole and tap8 hold left the FLL without phase margin at the fast corner,
       N = 8, m = 1
     - serious
     - Reservoir pole 5x above the crossover, alpha scaled as 1/m, crossover 3 to 10 MHz
       with 45 degrees at every corner
     - partly: FLL settling after a one-code step measured at the typical corner by the
       dco bench (figure ``dco.settle_ns``); margin at the slow and fast corners not yet
       covered
   * - 6
     - Coarse search at mid fine could not reach 700 to 800 MHz at the slow corner and
       raised cal_fail on a good part
     - serious
     - Fine search in an end band, cal_fail only when it also ends at an end code
     - not yet covered: the band search is not built
   * - 7
     - Noise trim changed m inside a locked loop and lost lock
     - serious
     - Each trim change freezes the codes, masks loss of lock and re-acquires
     - not yet covered: the noise trim is not built
   * - 8
     - Lock test by runs of bb almost never passed and dropped lock falsely
     - serious
     - Lock from integrator movement (see also case 1 of the second review)
     - not yet covered: lock detection is not built
   * - 9
     - Odd N alternated fb between div2's two edges and cut the detector gain to 0.135
     - serious
     - fb retimed by a TSPC flip-flop on osc
     - counter bench at N = 15, figure ``counter.fb_skew_ps``
   * - 10
     - Temperature drift after lock drove fine to its end and forced a re-search
     - serious
     - Band hops in tracking with a learnt hop size, clk_out held low during a search
     - not yet covered: tracking band hops are not built
   * - 11
     - CPU time of the sign-off runs (DCO sweep 5 to 10 CPU-hours a corner)
     - serious
     - Speed measured on the first DCO and loop, bit weights with a superposition check,
       two-run substitute where a settled run exceeds 30 minutes
     - CPU time measured on the transistor DCO (about 16 CPU-minutes a simulated
       microsecond) and on the whole transistor loop (stopped unfinished after 54
       CPU-minutes, short of 1.47 us), so the loop bench uses the specification's two runs
       (datasheet, section 6)
   * - 12
     - Monitor latency at N = 8 reached 2146 cycles
     - moderate
     - Threshold 0.30%, worst detection 1840 cycles
     - not yet covered: the monitor is not built
   * - 13
     - Search decisions biased by the counter restart with K = 4
     - moderate
     - K = 32
     - not yet covered: the band search is not built
   * - 14
     - Headroom of the R0 branch and mirror at 1.14 V on the slow corner
     - to check
     - The swcap_core bench reports every device's saturation margin
     - swcap_core bench, figure ``swcap_core.sat_margin_min_mv``, at every corner

2 Second review of the plan
===========================

A second reading of the plan and the specification found the cases below. Every case
held for the plan as written. Where the part is not built yet, its rule is written into
the part's description in the datasheet and the case stands in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2.1
     - At 800 MHz the integrator moves only 0.12 LSB in 256 cycles with bb constant, so
       the 4 LSB lock test passes on a loop 2% off, and 64 equal bb values occur in good
       lock
     - serious
     - Lock from a matching tap8 count and bounded bb runs, with run limits taken from
       the modelled distribution in lock; the lock-time row checks the model's true
       frequency and phase
     - not yet covered: lock detection is not built
   * - R2.2
     - The coarse search can leave 220 fine LSB, which acquisition at K_I*64 closes only
       in about 7,300 cycles
     - serious
     - Fine search after every coarse search, longer counts for the last bits,
       acquisition gains and times set from the remaining error, 60 us budget recomputed
     - not yet covered: the band search is not built
   * - R2.3
     - A 1% supply step needs about 3,200 cycles of integrator slew, so the locked loop
       slips cycles
     - serious
     - Raise both gains when bb runs one way longer than lock explains; test a supply
       step and a band hop with the loop closed
     - partly: the filter returns to the first gear's gains while bb runs one way
       (CTRL[11]) and loads the integrator at the reversal (logic test
       ``boxcar_load``); no committed run steps the supply or hops a band with the
       loop closed
   * - R2.4
     - With c_f 10% low the hop is 267 LSB, wider than the 128 to 384 window, so the loop
       hops between two bands
     - serious
     - Hop window 64 to 448 with hysteresis; a slow temperature ramp in the logic bench
       with c_f at its limit
     - not yet covered: tracking band hops are not built
   * - R2.5
     - A near miss in the coarse search at mid fine puts the target outside the fine
       range (fine code 583)
     - serious
     - Coarse search at fine code 128; the near-miss case in the logic bench
     - not yet covered: the band search is not built
   * - R2.6
     - Over the whole trim, jitter moves only from 9.5 to 8.3 ps, about 5 counts of N_CNT
       against a scatter of 7
     - serious
     - Widen the R0 range or cut ring noise, lengthen the count, and choose N_REF targets
       that no single trim setting meets
     - not yet covered: the jitter estimate and the noise trim are not built
