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
     - The integrator drives the control that slows the ring. Since the ring's
       control became vctl, which speeds it as it rises, a bank that draws too much
       charge pulls vctl down.
     - dco bench row ``dco_fll_sign``, which runs outside the sign-off (right sign in
       a development run at the typical corner)
   * - 2
     - Detector gain taken as 0.40/sigma instead of sqrt(2/pi)/sigma gave 6.4 dB of
       peaking at 3.9 MHz
     - serious
     - K_P*beta*T_ref = 0.8 ps, K_I = K_P/128, latency at most 3 cycles, FLL crossover at
       least 3 MHz, final gains set by the model
     - gains set in the loop model (K_P 208, K_I 104), bandwidth 0.89 to 1.22 MHz and
       peaking at most 0.90 dB on the design parameter files; the fitted model bench
       runs outside the sign-off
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
     - swcap_core bench (k at two codes); the dco bench (frequency against code) runs
       outside the sign-off
   * - 5
     - Reservoir pole and tap8 hold left the FLL without phase margin at the fast corner,
       N = 8, m = 1
     - serious
     - Reservoir pole 5x above the crossover, alpha scaled as 1/m, crossover 3 to 10 MHz
       with 45 degrees at every corner
     - partly: the ``fll_step`` bench (overshoot at m = 1 to 4, fast corner) runs
       outside the sign-off and no run of it has finished
   * - 6
     - Coarse search at mid fine could not reach 700 to 800 MHz at the slow corner and
       raised cal_fail on a good part
     - serious
     - Fine search in an end band, cal_fail only when it also ends at an end code
     - logic tests ``search_steps`` and ``cal_fail``, logic bench case
       ``calibration_fails``
   * - 7
     - Noise trim changed m inside a locked loop and lost lock
     - serious
     - Each trim change freezes the codes, masks loss of lock and re-acquires
     - logic test ``trim_freeze``; logic bench case ``trim_change_in_lock``, which
       fails at seed 1 with the 3/4 mirror's FLL noise in the design parameter files
       (the phase wanders 36.2 ps rms before the trim change, outside the 20 ps lock
       window) and is pending
   * - 8
     - Lock test by runs of bb almost never passed and dropped lock falsely
     - serious
     - Lock from integrator movement, since replaced by the rule of case R2.1
     - logic test ``lock_detect``
   * - 9
     - Odd N alternated fb between div2's two edges and cut the detector gain to 0.135
     - serious
     - fb retimed by a TSPC flip-flop on osc
     - counter bench at N = 15, figure ``counter.fb_skew_ps``
   * - 10
     - Temperature drift after lock drove fine to its end and forced a re-search
     - serious
     - Band hops in tracking with a learnt hop size, clk_out held low during a search
     - logic test ``band_hop``, logic bench case ``band_hop_in_lock``; the case
       ``temperature_ramp_cf_low`` fails and stands in the pending list
   * - 11
     - CPU time of the sign-off runs (DCO sweep 5 to 10 CPU-hours a corner)
     - serious
     - Speed measured on the first DCO and loop, bit weights with a superposition check,
       two-run substitute where a settled run exceeds 30 minutes
     - CPU time measured on the present transistor DCO (about 37 CPU-minutes a
       simulated microsecond), so the dco, fll_step, model and loop benches run
       outside the sign-off and their rows stand in the pending list (datasheet,
       section 7)
   * - 12
     - Monitor latency at N = 8 reached 2146 cycles
     - moderate
     - Threshold 0.30%, worst detection 1840 cycles
     - logic test ``monitor_windows`` (a 1% error flagged within 1609 cycles), model
       figures ``monitor_missed`` and ``monitor_false_flags``
   * - 13
     - Search decisions biased by the counter restart with K = 4
     - moderate
     - K = 32
     - logic test ``search_steps``; a 16-cycle count was tried and rejected (failure
       note on the cold start time)
   * - 14
     - Headroom of the R0 branch and mirror at 1.14 V on the slow corner
     - to check
     - The swcap_core bench reports every device's saturation margin
     - swcap_core bench, figure ``swcap_core.sat_margin_min_mv``, at every corner

2 Second review of the plan
===========================

A second reading of the plan and the specification found the cases below. Every case
held for the plan as written. A case not yet covered stands in the pending list.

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
     - logic test ``lock_detect``, logic bench case ``lock_test_2pct``
   * - R2.2
     - The coarse search can leave 220 fine LSB, which acquisition at K_I*64 closes only
       in about 7,300 cycles
     - serious
     - Fine search after every coarse search, longer counts for the last bits,
       acquisition gains and times set from the remaining error, 60 us budget recomputed
     - logic test ``search_steps``, logic bench cold starts at N = 8, 12 and 16
   * - R2.3
     - A 1% supply step needs about 3,200 cycles of integrator slew, so the locked loop
       slips cycles
     - serious
     - Raise both gains when bb runs one way longer than lock explains; test a supply
       step and a band hop with the loop closed
     - logic bench cases ``supply_step_in_lock`` and ``band_hop_in_lock``; the raised
       gains became a K_I-only boost (finding 27)
   * - R2.4
     - With c_f 10% low the hop is 267 LSB, wider than the 128 to 384 window, so the loop
       hops between two bands
     - serious
     - Hop window 64 to 448 with hysteresis; a slow temperature ramp in the logic bench
       with c_f at its limit
     - logic bench case ``temperature_ramp_cf_low``, which fails and stands in the
       pending list
   * - R2.5
     - A near miss in the coarse search at mid fine puts the target outside the fine
       range (fine code 583)
     - serious
     - Coarse search at fine code 128; the near-miss case in the logic bench
     - logic bench case ``coarse_near_miss``
   * - R2.6
     - Over the whole trim, jitter moves only from 9.5 to 8.3 ps, about 5 counts of N_CNT
       against a scatter of 7
     - serious
     - Widen the R0 range or cut ring noise, lengthen the count, and choose N_REF targets
       that no single trim setting meets
     - not yet covered: the noise trim is built, but its N_CNT span is not checked in
       a fitted jitter run

3 Review of the first closed loop
=================================

The first closed loop was read against the plan: its netlists, benches, logic and
sign-off figures, with short ring runs at the slow corner and a small model of the
tracking loop. The plan was updated for each finding below. The last column names the
test or run that now covers the fix, or says that it is not yet covered, in which case
the item stands in the sign-off's pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - A ground-referenced vgp on PMOS starve devices pushed 2.8 to 6.7% per 1% of
       supply at fixed control, so 10 mV at 25 MHz gave about 0.5 ns peak-to-peak
     - serious
     - Starving control referenced to the rail that it starves, open-loop pushing at
       most 1% per 1% at every corner
     - ring bench, rows ``ring_pushing_800`` and ``ring_pushing_400`` at every corner
       (worst 0.63% per 1%, slow corner)
   * - 16
     - With a fixed 1:1 mirror the FLL crossover grew with the trim (4.5 MHz at m = 2,
       about 16 MHz at m = 4), and the DCO bench ran rsel 0 where N = 16 uses rsel 3
     - serious
     - Mirror copy or integrating capacitor sliced per trim unit, rsel taken from N in
       the DCO bench, a small-step transient at each m at the fast corner
     - not yet met: fll_amp integrates on one slice per enabled unit. The
       ``fll_step`` bench's sweep run at the fast corner overshot 1.9, 1.3, 18.0 and
       35.9% at m = 1 to 4 because the integrator's output slewed on the mirror's
       pulses. With a class-AB output, a 3/4 mirror and p+ poly R_u (failure note on
       the fast path's margin) the mended bench read 1.4, 2.0, 1.4 and 2.5% at m = 1
       to 4 but voided its run, because the m = 2 trim change had not settled before
       its step (failure note on the fll_step window); it runs outside the sign-off
   * - 17
     - The slow corner did not start: the operating point failed, a 2 ns ramp stood in,
       two idle 30 pF reservoirs held V_R down and fll_amp railed
     - serious
     - Stronger bias start-up, idle reservoirs held from their own unit, amplifier
       enabled on bias good, power-on bench with no .ic at every corner
     - partly: bias bench, rows ``bias_start`` and ``bias_vr_at_ok`` at every corner,
       with bias good latched until en falls; idle units' regulators off and their
       reservoirs held from vdd; regulator gates decoupled for the slow corner (failure notes); the
       dco bench's power-on row ``dco_start`` runs outside the sign-off
   * - 18
     - The DCO bench measured a one-LSB step 60 ns after it, against a settling time of
       69 ns (typical) and over 136 ns (fast), and two mismatch samples read the wrong
       sign
     - serious
     - Settle pass first, each code held five times the settling time, 16 or more tap8
       periods a window, LSB weight from a step of 16 LSB, a failed figure when
       unsettled
     - partly: the dco bench holds each code 600 ns against a settling to a tenth of
       about 105 ns at the typical corner; its row ``dco_settle`` runs outside the
       sign-off
   * - 19
     - One cap_cmim line with m = 256 shares one mismatch draw, so a third of the
       samples were non-monotonic at the 255 to 256 carry, and no carry was measured
     - serious
     - Each fine bit of more than 16 cells built from instances of at most 16 cells,
       the 127/128 and 255/256 carries measured in every sample
     - partly: the fine bits are built of 16-cell instances; the carry rows
       ``dco_carries`` run outside the sign-off and have no finished run
   * - 20
     - A gain shift on bb runs of 16 tripped in lock once noise was present and started
       a 36 to 43 ps rms limit cycle
     - serious
     - No gain shift in tracking, raised gains only in acquisition and after a declared
       loss of lock, model runs with noise
     - logic test ``boxcar_load`` (a run of 16 changes no gain), noise in every model
       run, logic bench cases ``supply_step_in_lock`` and ``trim_change_in_lock``
   * - 21
     - The behavioural deck took fb's crossing at the next time point, so 16.5 ps rms
       was reported over a true 1.9 ps
     - serious
     - Crossings interpolated at the threshold, mean and spread reported apart, rms
       over the tracking gear only
     - measurement tests in tests/meas (a crossing between two time points, mean and
       spread apart), used by the loop bench
   * - 22
     - The lock count allowed 300 ppm of drift and compared signals drawn from one phase
     - serious
     - A locked cycle is in tracking, within 20 ps of the mean phase, under 10 ppm from
       the phase slope over 64 cycles, with bb runs within the in-lock limit
     - partly: the rule is built and tested in tests/meas (``test_lock``); the loop
       bench that applies it runs outside the sign-off and its run stopped at the
       preset check
   * - 23
     - The transistor run started 0.9% off and drifted 200 ps a cycle, yet read 12 of 12
     - serious
     - Preset measured on transistors at the preset code, start inside the lock window
       in the tracking gear, codes recorded, only cycles whose code moves against bb
       counted
     - partly: the loop bench starts from a preset measured on transistors, in the
       tracking gear, and records the codes; it runs outside the sign-off, and its one
       transistor run started from a wrong control voltage (mended, not run again)
   * - 24
     - bb taken on the rising edge after its falling-edge sample, the FIFO and the FLL
       lag made 4 to 5.5 cycles of latency at N = 16, and the latency test left out
       the FLL
     - serious
     - bb taken on the falling reference edge, latency test over the whole path with
       the FLL, gains set in the model from the measured latency
     - logic test ``latency`` (1.0 to 1.5 cycles at N = 16) and logic bench case
       cases ``latency_tt_n16`` and ``latency_slow_n8`` with the FLL (2.08 and 2.38
       cycles, design parameter files)
   * - 25
     - The FLL crossover spread 4.4:1 from slow to fast with a PTAT V_R
     - serious
     - V_R's temperature rise cancelled, K_vco/f bounded on the ring bench, fast-corner
       crossover at or below 5 MHz, gains set in the model for every corner
     - partly: bias row ``bias_vr_drift``, ring rows ``ring_gain_800`` and
       ``ring_gain_400`` at every corner, gains set in the model on the design
       parameter files. R_u is now p+ poly, which spreads 0.90 to 1.07 over the
       corners where rhigh spread 0.60 to 1.45, and the integrated error is 3/4 of
       the unit current. Not yet met at the fast corner: the ``fll_step`` bench read
       5.8, 5.2, 4.9 and 5.1 MHz at m = 1 to 4 (0.35 over the rise time) on the mended
       FLL, over the 5 MHz cap at m = 4, in a run that voided itself
   * - 26
     - The proportional term alone toggles about 40 ppm, so a 10 ppm rule over ten
       cycles fails a locked loop
     - serious
     - 10 ppm over 64 cycles, K_P*beta plus the DSM's term over a shorter run
     - measurement tests in tests/meas (``test_lock``: 10 ppm over 64 cycles, 60 ppm
       over a shorter record)
   * - 27
     - With no gain shift in tracking, a 1% supply step left 200 to 620 ps and bb ran
       one way for hundreds of cycles, so loss of lock was declared
     - serious
     - K_I alone boosted on runs far beyond the in-lock limit, FLL residue at most
       40 ppm per 1% of supply
     - partly: logic bench case ``supply_step_in_lock`` passes in the model; the dco
       bench's residue row ``dco_fll_residue`` runs outside the sign-off
   * - 28
     - With c_f 20% low a first hop of 240 LSB left 60 LSB, a 3% step on an enabled
       clock
     - serious
     - Hop size learnt in the fine search before clk_out is enabled
     - logic test ``band_hop`` (a 300 LSB hop learnt from a preset of 240) and logic
       bench case ``band_hop_in_lock``
   * - 29
     - The trim ends differed by 5 counts of N_CNT against a scatter of 7, and longer
       counts needed 90 us
     - serious
     - 512 cycles a count inside a 56 us budget, unit current set for a 3 ps jitter span
     - partly: logic test ``search_steps`` and the model's lock time against the budget
       table; the unit current is not yet set for a 3 ps jitter span

4 Review of the calibration and corner work
===========================================

The landed design was read again after the calibration logic, the loop model and the
first corner runs, with a clean clone's sign-off and a set of DCO runs from power-on
with a 5% supply step at each corner. The plan was updated for each finding below.
Where the last column says "not yet covered", the rows stand in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - The dco, fll_step, model and loop benches ran outside the sign-off, so no
       transistor loop, DCO or model row was judged, and lock_tt, transistor_cycles_tt
       and power stood in the pending list
     - serious
     - Every binding row in the sign-off at every corner and sample it names, within
       75 minutes on 8 cores and 60 CPU-minutes a run
     - partly: the core bench runs in the sign-off at every corner and sample and the
       model bench (``signoff/model.toml``) at every corner; the dco, fll_step and loop
       benches are still make targets
   * - 31
     - The transistor DCO cost about 1060 CPU-s a simulated us, so a dco run took
       about 170 CPU-minutes
     - serious
     - Segments from presets, power-on once a corner, fine switches one instance a
       bit with their capacitors in groups of 16, step at a fiftieth of the period
     - partly: the cost deck ``dco_cost`` (sweeps) times the DCO before and after each
       change; the fine-switch merge was refused by the core bench's mismatch
       comparison (carries moved beyond a tenth of their margins); the dco bench from
       presets (``benches/dco.sh``, outside the sign-off) costs 62 to 67 CPU-minutes
       at fast and tt in its runs of 7b74c22, and its band presets fail at their
       operating point at tt and slow
   * - 32
     - The FLL term read -87.1 dBc/Hz at 1 MHz at the fast corner, about 14 ps of
       integrated jitter, and the loop model left its lock window
     - serious
     - The core designed to a noise figure from .noise at the settled bias point
     - core bench row ``core_fll_noise`` at tt, with m = 1, 2 and 4 printed at every
       corner; the comparison is degenerated and R_u has its own reservoir (failure
       note on the FLL's noise)
   * - 33
     - Range, fine step and supply residue were learnt only from DCO runs of hours
     - serious
     - Core bench with a clock source on tap8 and the zero of the averaged error
       current
     - core bench (``signoff/blocks/core.toml``) at tt, slow, fast and five mismatch
       samples in the sign-off
   * - 34
     - V_R moved 0.17% per 1% of supply at the fast corner, and the frequency followed
       about 0.3 of it, 500 to 600 ppm per 1%
     - serious
     - V_R's supply sensitivity and the uncancelled share as design targets, the
       residue bounded at 40 ppm per 1%
     - bias rows ``bias_vr_supply`` and ``bias_vg_supply`` (V_R and vg now move under
       0.006% per 1%) and core bench row ``core_supply_residue``, which the core still
       misses at 147 to 390 ppm per 1% after three attempts (failure note on the core's
       supply residue)
   * - 35
     - The loop bench stopped at the model's refused fit before its transistor run
     - serious
     - The loop bench measures its own presets, gain and lag, and the fit bound
       gates the model's rows only
     - partly: the loop bench (``sweeps/loop.toml``, outside the sign-off) measures its
       own ring control, preset, two-code gain and step lag (``suitra_meas steplag``)
       and goes on past a refused fit, and a model that cannot run fails only
       model_agreement; a fit step that errors outright in ``benches/model.sh`` still
       stops the bench, and its transistor run does not yet start in lock
   * - 36
     - The proportional step of 0.8 ps was below the DCO's random walk of 3.5 ps a
       reference cycle, and the gain register's kp field cannot double
     - serious
     - GAIN fields in four times their first units (kp in 2^-10 and ki in 2^-16 fine
       LSB per 1024 c_f), K_P·β·T_ref set in the model to each corner's walk (the FLL
       noise through a pole at its crossover), K_I = K_P/128
     - Icarus tests pi_gains, gear_sequence and boxcar_load; logic bench cases
       supply_step_in_lock and band_hop_in_lock pass, temperature_ramp_cf_low is a
       listed miss; the model on the design parameter files meets every binding row,
       and the model bench's fit is refused at every corner, so no fitted corner has
       run
   * - 37
     - The weak-inversion mirror explained only about 60% of the measured noise, so
       no listed means reached the first noise figure
     - serious
     - Noise split by device at fast and slow before a means is chosen
     - failure note on the FLL's noise: the split by device at fast and slow (mirror
       about 67%, bias through vg 27 to 44%) and the mend chosen from it
   * - 38
     - A dco run with ten preset segments still cost 89 to 107 CPU-minutes
     - serious
     - Fine step and carries read on the core bench, samples without power-on, each
       bench planned as segments times settling
     - partly: the locked fine-step rows read ``core.fine_step_error_pct`` and the
       carries are core bench rows; the dco bench's runs are planned as segments
       times settling (datasheet, section 6.3); its samples without power-on are not
       yet built
   * - 39
     - A reset between segments that redrew mismatch would give a carry of the wrong
       sign in half the samples
     - serious
     - The bench reads one drawn device in two segments of a sample
     - not yet covered: the dco bench reads M1's length in its first and last segment,
       but no mismatch sample of it has run; the core bench runs a sample in one
       transient, so no reset falls between its codes
   * - 40
     - Segments of 250 ns did not settle at the slow corner
     - serious
     - Segments of about 3.4 measured time constants plus four tap8 periods
     - partly: the dco bench's reads are set from its own runs (about eight time
       constants after a supply step), but its slow power-on and tt down step were
       still unsettled; the core bench's reads are set from its own
       windows at each corner and every window's halves are checked (failure note on
       the core bench's settling)
   * - 41
     - At -95 dBc/Hz the trim ends differ by only 23 to 30 counts of N_CNT
     - moderate
     - Noise figure -92 dBc/Hz at tt, with the figures at m = 1 and 4 printed
     - core bench figures ``fll_noise_m1_dbc_hz`` and ``fll_noise_m4_dbc_hz`` at every
       corner (about 6.5 to 7 dB apart on the noise deck's runs); the trim's N_CNT
       span in a fitted jitter run is not yet checked
   * - 42
     - The slow corner's DCO moved 0.67% for a +5% supply step
     - serious
     - Residue row on the core bench at every corner, the dco bench's step inside
       1.14 to 1.26 V
     - partly: core bench row ``core_supply_residue`` at the slow corner (up step, 390
       ppm per 1% on the core with wider coarse switches, which removed most of the
       slow corner's share); the dco bench's slow +5% step read -0.243% against an
       unsettled power-on window (runs of 7b74c22, outside the sign-off)

5 Review of the quiet core and the first binding-row work
=========================================================

The landed design was read again after the quiet core and two landings of the
binding-row work, with a clean clone's sign-off, the model bench's DCO step read period
by period, and transistor DCO runs from power-on with a 5% supply step and a +16 LSB
fine step. A reviewer then read the revised plan, which gave findings 50 to 54. The
plan was updated for each finding below. Where the last column says that a run is open,
the bench named there has not run on the present design.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 43
     - A +16 LSB fine step at m = 2 took 0.77 of its move within 64 ns at tt and the
       rest through a mode of about 85 ns, so it came within 100 ppm only after about
       400 ns (slow about 700 ns, fast about 220 ns); the model's fit was refused at
       every corner and every dco and loop segment waited 360 to 600 ns
     - serious
     - The FLL's loop gain is measured at every corner and m on a linearised bench, and
       the loop is designed so that one closed-loop time constant dominates, to the
       targets of finding 50
     - the fll_loop bench (a make target: the FLL's loop gain by .ac at tt, slow and
       fast and m = 1, 2 and 4; tt and fast run, slow finds no operating point) and
       the model bench's 16-LSB step rows ``fll_settle_ns`` and ``fll_overshoot_pct``
       in the sign-off (datasheet, sections 4.4 and 4.5); the slow mode was err_p's
       proportional path, shown on the fll_loop bench's deck (failure note "FLL: a
       proportional path through err_p slowed the closed loop")
   * - 44
     - The same clean clone's sign-off took 20.5 minutes on one 8-core machine (cost
       deck about 500 CPU-s a simulated us) and about 50 minutes on the machine that
       measured the plan (cost deck 1300 to 1450)
     - serious
     - Budgets in CPU-minutes of the faster machine, and every cost given beside the
       cost deck's reading on the machine of its run
     - the datasheet's cost table with the cost deck's reading (section 5); the clean
       clone's run of the present sign-off that fills it is open
   * - 45
     - Five dco samples of about 31 CPU-minutes each for overlap and supply rows whose
       settled frequencies the core alone sets, and five core samples that ran the
       whole nominal schedule
     - serious
     - The mismatch rows of overlap and supply step read the core bench
       (``core.overlap_min_pct``, ``core.supply_shift_pct``), the dco bench runs no
       sample, and a core sample holds only its rows
     - the core bench's ``overlap_min_pct`` and ``supply_shift_pct`` at every corner
       and in every sample, with no dco sample (band_overlap_mismatch and
       supply_step_mismatch in the sign-off)
   * - 46
     - The model bench wrote 40 ppm per 1% into every parameter file while the core
       reads 147 to 390 ppm per 1%, so the supply-ripple figure and the logic bench's
       supply-step case were optimistic by 4 to 10 times
     - moderate
     - The model bench measures the residue at its corner, and the logic bench's
       design files carry the core bench's residues
     - the model bench's residue from the supply step on its own DCO run, written into
       its parameter file, and the logic bench's design files carrying the core
       bench's residues (223, 390 and 186 ppm per 1%)
   * - 47
     - The datasheet held 1,931 lines, most of them histories of attempts with commit
       hashes, and a block's figure at a corner could not be found without them
     - moderate
     - A datasheet of numbered sections with the design, ports, registers and each
       figure at every corner with its run, and the histories in the failure notes
     - the rewritten datasheet, whose histories moved into the failure notes
   * - 48
     - dev/ held a fine-step deck and its runner, which the core bench replaced and
       nothing referenced
     - minor
     - Removed
     - dev/ removed, and no file of the project names it
   * - 49
     - On the design parameter files the model gave 2.90 MHz of jitter-transfer
       bandwidth at fast against 3 MHz, so a fitted gain 4% higher would fail the row
     - moderate
     - Gains set per corner from each fitted FLL step, so that the bandwidth keeps at
       least 10% from both ends of 0.5 to 3 MHz, and the margins printed
     - the model's per-corner gains with the printed margins ``jtf_margin_low_pct``
       and ``jtf_margin_high_pct``; they rest on an accepted fit, which no corner has
       yet (pending list, model rows)
   * - 50
     - The loop gain spreads 1.41 times from tt to fast and 2.25 times from slow to
       fast, so 100 ppm in 200 ns at tt needs a fast crossover of 5.45 MHz, over the
       5 MHz rule and over a fifth of the reservoir pole
     - serious
     - Targets of 100 ppm in 300 ns at tt and fast and 500 ns at slow, with the fast
       crossover at most a fifth of the reservoir pole with 45° of margin
     - the 300 and 500 ns targets in the model bench's rows ``fll_settle``,
       ``fll_settle_slow`` and ``fll_overshoot`` at every corner and m = 1 and 4 at
       fast, and the fll_loop bench's fast-corner crossover, which misses a fifth of
       the reservoir pole (pending list, fll_loop_crossover_share)
   * - 51
     - One dco run a corner does not fit: at slow the 800 MHz part and five band
       segments take 79 to 88 CPU-minutes on the slower machine against 75
     - serious
     - The whole-DCO rows split over a dco bench (f_high, start, sign, settling and
       supply step) and a bands bench (f_low and overlap), with range_low and
       band_overlap reading bands
     - not built yet: the bands bench is open in the pending list, and the dco bench
       still reads the band segments outside the sign-off
   * - 52
     - A core sample held 12 of a corner run's 13 code points at two tap8 rates, about
       28 CPU-minutes on the slower machine against 15, and a corner run about 45
       against 30
     - moderate
     - Both schedules costed from their segments, and a sample reads one rate a code
       with the slope measured in the same run where the row's margin allows, checked
       once against two rates
     - the core bench's plan in its head comment, a sample reading one rate a code
       (800 MHz at two), checked once against two rates on sample 1
   * - 53
     - 15 CPU-minutes hold 0.62 to 0.69 us of the DCO on the slower machine, less than
       a settled base and a step from a preset, and the residue measurement adds 4 to 7
     - serious
     - The model line holds a settled preset, the 16-LSB step, the residue and the
       kicks at about 10 CPU-minutes of the faster machine a corner
     - the model bench's held preset, 16-LSB step and supply step in one DCO run,
       planned in its head comment (failure note "Model bench: a held preset does not
       remove the base creep of the quiet core's FLL")
   * - 54
     - Two edges give the overlap in MHz, but the share of the narrower band needs that
       band's other edge, which a sample does not otherwise read
     - minor
     - Three edges a sample: both edges of the band that the law gives as the narrower
       and the facing edge of its neighbour
     - the core bench's three edges of the least pair by the law at every corner and
       in every sample
   * - 55
     - Documents named slow's 7 MHz ringing only at 800 MHz, and no jitter-transfer
       amplitude
     - moderate
     - Both stated: slow's unsettled N = 8 code, and the 5 ps modulation
     - pending list's four oscillator rows; datasheet sections 4.6 and 9; README
