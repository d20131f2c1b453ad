.. ------------------------------------------------------------------------
.. datasheet.rst  Suitra clock generator datasheet
.. ------------------------------------------------------------------------

==================================
Suitra 400 to 800 MHz clock source
==================================

1 Description
=============

Suitra multiplies a 50 MHz reference by an integer N from 8 to 16 and delivers 400 to
800 MHz on IHP SG13G2 at 1.2 V. It is a bang-bang digital PLL. Its DCO is a
three-stage current-starved ring whose frequency is held by a switched-capacitor
frequency-locked loop (FLL): a bank C_SW switched at the output frequency divided by
eight draws C_SW·V_R·f/8, which is compared with V_R/R0, and an integrating amplifier
sets the ring's starving gate until the two match. V_R cancels, so the oscillator runs
at 8/(R0·C_SW) + 8/(R0·C_S), and the loop's frequency step is a capacitor ratio.

The PI filter, the code crossing and the delta-sigma modulator are SystemVerilog. The
analog blocks are hand-written SPICE on sg13_lv transistors with rhigh and cap_cmim
passives. This release is the first closed loop: every block is a first cut, the loop
is closed on transistors at the typical corner, and the calibration sequence, the
self-test and the loop model are not built yet (section 7).

2 Ports
=======

The analog top ``suitra_analog`` has the ports below. Codes come from the logic and
change on the falling edge of tap8.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.2 V supply, 1.14 to 1.26 V
   * - en
     - in
     - bias and FLL enable, high to run
   * - ref
     - in
     - 50 MHz reference
   * - out_en
     - in
     - output enable, taken while the output is low
   * - rsel1, rsel0
     - in
     - ring range from N (N = 8 to 9 gives 0, 10 to 11 gives 1, 12 to 13 gives 2,
       14 to 16 gives 3)
   * - coarse4 to coarse0
     - in
     - band code, 0.60 pF a step in every trim unit
   * - fine8 to fine0, dsm
     - in
     - fine code, 2.5 fF a step, and the delta-sigma bit of one fine step
   * - trim3 to trim0
     - in
     - trim unit enables, 0011 for two units
   * - n4 to n0
     - in
     - divide ratio N
   * - restart
     - in
     - holds the feedback counter while high
   * - bb
     - out
     - detector decision, high when ref leads fb
   * - tap8
     - out
     - output divided by eight, clock of the code register
   * - fb
     - out
     - feedback clock, retimed on the output
   * - osc, clk_out
     - out
     - ring output and buffered clock into a 100 fF clock-tree input
   * - vgp
     - out
     - FLL control voltage, brought out for test

3 Circuits
==========

Every block is one hand-written subcircuit in ``spice/`` with the reason for each size
beside the device. The assembly levels ``dco`` and ``suitra_analog`` only wire leaf
blocks and add estimated wire loads with the kit's ``cparasitic``.

3.1 Bias
--------

A beta multiplier with both NMOS in weak inversion gives about 10 uA, with a start-up
device that releases once the loop conducts. Its current through an rhigh sets
V_R = 0.40 V, and a diode at the current density of the core's regulators gives their
gate voltage, so R_u sits at V_R. A second rhigh branch halves the PTAT rise of V_R at
125 C.

3.2 Ring
--------

Three current-starved inverters with L = 0.26 um are starved by PMOS on vgp and NMOS on
vgn. A replica inside the ring derives vgn from vgp, so higher vgp slows the ring.
rsel switches 0.5 and 1.0 units of starving width beside a fixed 1.2 units, so the
control stays near 0.55 V at tt for every N. A weak unstarved keeper in each stage
removes a mid-rail stuck state and holds the ring above about 165 MHz, so tap8 never
stops. Restoring inverters give a rail-to-rail osc.

3.3 Switched-capacitor FLL
--------------------------

Each of the four trim units holds R_u = 3.2 kohm, a matched pair of regulators (M2 on
R_u, M1 on the reservoir node S), its own reservoir C_S of 30 pF and its own bank: C_fix
of 1.67 pF with the bus parasitics, five coarse bits of 0.60 pF and nine fine bits plus
the dsm bit of 2.5 fF. Code switches are static, and one pair of bus switches charges
the enabled bank from S in phi1 and empties it in phi2. A PMOS mirror compares M1 with
M2, and ``fll_amp``, a two-stage Miller amplifier with a 20 pF integrating capacitor,
holds the comparison node at the mirror's diode voltage and drives vgp. A ring that
runs fast draws more charge, pulls the comparison node down and raises vgp, which slows
it (design review, finding 1). The enabled reservoirs must start at V_R: from an
operating point with the bank idle, M1 is off and the FLL starts against a rail, so
every bench sets them with ``.ic``.

3.4 Dividers
------------

``div2`` is a TSPC divide-by-two with static output inverters. ``counter`` is a static
down-counter on div2 loaded with N/2. For odd N it alternates N/2 and N/2 + 1 div2
periods, and both halves reach one TSPC flip-flop on osc, so every fb edge is launched
by an osc edge through one path (design review, finding 9). fb is high for two osc
periods. tap8 is a free-running divide-by-four of div2. fb rises on the Nth osc edge
after the div2 edge that samples restart low.

3.5 Detector
------------

``bbpfd`` has two matched precharged flags for ref and fb. A cross-coupled NAND arbiter
decides which rose first, a sense amplifier clocked by the both-flags edge settles
what the arbiter has not resolved, and a NAND latch holds bb until the next decision.
A long-channel delay clears the flags about 0.8 ns after the later edge.

3.6 Phase generator and output
------------------------------

``sc_phase`` makes phi1 within the high phase of tap8 and phi2 within its low phase,
each gated by the other's delayed inverse. ``outbuf`` synchronises out_en on two
falling edges of the clock, gates the clock with it and drives the 100 fF clock-tree
input through a 5/2.5 um and a 16/8 um stage.

4 Logic
=======

The logic runs from two clocks: the reference, and tap8 for the code register and the
delta-sigma modulator. The detector's bb is sampled on the falling reference edge and
taken by the filter on the next rising edge, so the arbiter and one flip-flop resolve
metastability with half a reference period to spare.

4.1 Loop filter
---------------

Each reference cycle the PI filter adds K_P·bb to its output and K_I·bb to its
integrator, with bb = +1 when the DCO is late. bb high lowers the fine code, because
less capacitance raises the frequency. The gains are scaled by C_sub of the coarse code
(936 + 240·coarse in units of c_f), so K_P·beta is the same in every band. The output
word is the preset fine code plus the integrator and the proportional term, with 16
fraction bits, saturated to the fine range.

The filter starts in a gear with K_P·2^g and K_I·4^g and steps down one gear at a
time to tracking (g = 0). At each step the integrator is loaded with its mean over the
last 16 cycles of the previous gear, so the frequency error left to the next gear is
within what its K_P holds. A run of equal bb values longer than the set run length
returns the filter to the first gear's gains until bb reverses. The table gives the
reset values.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Setting
     - Reset value
     - Meaning
   * - K_P (GAIN[15:8])
     - 178
     - 0.060 fine LSB at coarse 2, so K_P·beta·T_ref is about 0.8 ps
   * - K_I (GAIN[7:0])
     - 89
     - K_P/128
   * - first gear (NREF[15:14])
     - 3
     - K_P·8 and K_I·64
   * - cycles a gear (CTRL[15:12])
     - 128
     - in steps of 16
   * - run length (NREF[13:10])
     - 16
     - in steps of 4
   * - restart hold (CODE[15:12])
     - 16
     - reference cycles, 2 to 16

4.2 Code crossing
-----------------

The filter's word crosses into tap8 through a four-entry dual-clock FIFO with Gray
pointers. The reader takes the newest entry each tap8 cycle, so the writer never
stalls. In tap8 a first-order delta-sigma modulator turns the 16-bit fraction into the
dsm bit, and one register drives coarse, fine, dsm and trim, all on the falling tap8
edge, which starts phi2 in the core. The latency from the bb sample to the code at the
core is 1.0 to 1.5 reference cycles at N = 16 and 1.5 to 2.5 at N = 8 (logic test
``latency``).

4.3 Registers
-------------

The register port is synchronous to the reference, with a 3-bit address and 16-bit
data. Fields of parts not built yet read 0.

.. list-table::
   :header-rows: 1
   :widths: 10 14 76

   * - Address
     - Name
     - Contents
   * - 0
     - CTRL
     - [0] enable, [5:1] n, [8] hold, [9] restart, [10] output enable, [11] gain shift
       enable, [15:12] cycles a gear / 16
   * - 1
     - NREF
     - [15:14] first gear - 1, [13:10] run length / 4
   * - 2
     - GAIN
     - [15:8] K_P, [7:0] K_I
   * - 3
     - CODE
     - [4:0] coarse, [8:5] trim, [10:9] rsel value, [11] rsel override, [15:12] restart
       hold - 1
   * - 4
     - FINE
     - [8:0] preset fine code
   * - 5
     - STATUS
     - [9:8] loop state, [12:10] gear
   * - 6, 7
     - MONCNT, NCNT
     - not built

The start codes (coarse, trim, fine) are parameters of ``suitra_logic`` and hold from
reset until the first register write, so an integration can start the core at its
operating point.

4.4 Sequencer rules not built yet
---------------------------------

The start-up sequencer, lock detection, band hops and the noise trim are not built.
The rules below were fixed by the second review of the plan and will hold when they
are:

- Lock is declared from a matching tap8 count and bounded runs of bb, with run limits
  taken from the modelled distribution in lock, not from integrator movement alone.
- The coarse search runs at fine code 128, and a fine search follows every coarse
  search, with longer counts for its last bits. Acquisition gains and lengths are set
  from the error that remains.
- A band hop happens when the fine code leaves 64 to 448, with hysteresis, so a hop of
  300 LSB (c_f 20% low) settles in one band.
- The trim range is made wide enough that the end settings differ in N_CNT by several
  times its scatter, and the N_REF targets are chosen so that no single trim setting
  meets all three.

5 Results
=========

All figures below are from the schematic (no block is drawn yet) unless marked as
behavioural. None is random jitter: every transient is noiseless. The sign-off run is
``signoff run signoff/suitra.toml`` as continuous integration runs it, and a block
bench alone is ``signoff sim signoff/suitra.toml BENCH --corner CORNER``.

5.1 Closed loop
---------------

A settled run of the whole transistor loop takes more than 30 CPU-minutes at the
typical corner (section 6), so the loop bench serves it with the specification's two
runs after a transistor fit of the DCO. The table gives the loop bench's figures at the
typical corner from the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 40 16 12 32

   * - Figure
     - Value
     - Limit
     - Run
   * - DCO fit: frequency at coarse 2, fine 52 and 244 (MHz)
     - 829.6, 724.5
     -
     - fit (schematic)
   * - preset interpolated for 800 MHz
     - coarse 2, fine 101
     -
     - fit (schematic)
   * - reference cycles held in lock at the end of the settling run
     - 750 of 793
     - at least 20
     - settling run (behavioural oscillator, dividers and detector fitted to the
       schematic DCO, real logic)
   * - rms phase error over those cycles (ps, noiseless)
     - 16.5
     -
     - settling run
   * - cycles with the right count and correction sign
     - 12 of 12
     - at least 10
     - transistor run (schematic, logic in d_cosim)
   * - phase error at the end of the transistor run (ps)
     - -3324
     -
     - transistor run (schematic)
   * - supply power of the analog top near 808 MHz (mW)
     - 1.83
     - at most 22
     - transistor run (schematic); the logic's power is not included

At the fast corner the same bench gives 766 cycles held in the settling run, 12 of 12
right cycles and 3.49 mW in the transistor run. At the slow corner the fit run sees
fewer than three tap8 edges in its first window, so the bench stops there.

The transistor run is meant to start in lock, but it does not: its preset, interpolated
from the fit, is about 0.9% fast, so fb leads by about 1 ns at the first cycle and
drifts about 200 ps a cycle. In every measured cycle the count is N and bb has the sign
that corrects the error, which is what the row asks, but the run shows no lock on
transistors. The power figure is taken over the same run, near 808 MHz rather than in
lock at 800 MHz.

5.2 Oscillator
--------------

The DCO bench steps one transistor DCO through six preset codes and builds the bands
from measured bit weights. The figures come from the sign-off run at each corner. At
the slow corner the transient's operating point does not converge, so no figure exists
there yet. Of the five mismatch samples at the typical corner, two fail their operating
point, and in samples 4 and 5 a one-LSB fine step no longer moves the frequency the
right way (FLL sign figure 0), so the fine-step figure there is meaningless.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - fast
     - slow
     - Limit
   * - lowest frequency of the band coverage (MHz)
     - 327.8
     - 391.7
     - none
     - at most 400
   * - highest frequency of the band coverage (MHz)
     - 889.7
     - 924.5
     - none
     - at least 800
   * - least band overlap (%)
     - 62.9
     - 59.3
     - none
     - at least 10
   * - fine step error against design (%)
     - 12.9
     - 9.1
     - none
     - at most 20
   * - FLL sign (1 is right)
     - 1
     - 1
     - none
     -
   * - settling after a one-LSB step (ns)
     - 69
     - 136
     - none
     -
   * - superposition error (%)
     - 8.0
     - 6.0
     - none
     -
   * - DCO power at 800 MHz (mW)
     - 1.57
     - 3.23
     - none
     -

At the typical corner the 800 MHz code is coarse 2, fine 122 (796.9 MHz, vgp 0.359 V)
with rsel 0, and the gain is about -1770 MHz/V over that band. The fine-step design
value assumes k = C_S/(C_S + C_sub), but M1 never fully restores the reservoir within
a tap period, so the measured k is 0.97 to 0.99 and the design value carries a few
percent of built-in error.

5.3 Blocks
----------

Each block bench holds its own rows at every corner. The table gives the figures of the
block benches at the three corners, from the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 40 13 13 13 21

   * - Figure
     - tt
     - slow
     - fast
     - Row
   * - ring lowest frequency (MHz)
     - 178.4
     - 169.2
     - 165.5
     - at most 360
   * - ring highest frequency (MHz)
     - 1500.6
     - 1311.1
     - 1568.2
     - at least 880
   * - div2 highest frequency divided (MHz, highest tried)
     - 2800
     - 2800
     - 2800
     - at least 1100
   * - counter count errors, N = 8, 15, 16
     - 0
     - 0
     - 0
     - 0
   * - counter fb skew at N = 15 (ps)
     - 1.0
     - 0.71
     - 0.63
     - at most 3
   * - bbpfd resolution (ps)
     - 1
     - 1
     - 1
     - at most 3
   * - bbpfd settling (ps)
     - 474.9
     - 815.5
     - 365.3
     - at most 1000
   * - sc_phase least gap (ps)
     - 303.6
     - 395.5
     - 251.9
     - at least 150
   * - outbuf slew into 100 fF (ps)
     - 44.2
     - 56.4
     - 35.6
     - at most 100
   * - outbuf duty error (%)
     - 0.72
     - 0.85
     - 0.54
     - at most 3
   * - swcap_core least saturation margin (mV)
     - 180.8
     - 180.4
     - 54.0
     - at least 25
   * - fll_amp open-loop gain (dB)
     - 51.2
     - 54.6
     - 45.8
     - at least 40
   * - fll_amp phase margin (deg)
     - 57.6
     - 61.6
     - 56.3
     - at least 45
   * - V_R (V)
     - 0.401
     - 0.355
     - 0.523
     - 0.30 to 0.60

The sign-off run notes that the operating points of the dco, swcap_core and bbpfd
benches converged only through ngspice's transient fallback, so a node there may start
unsettled. Each of those benches runs long enough after time zero for its figures to
settle, but the operating points are to be made to converge directly.

The ring's supply pushing at fixed vgp is 4.65% per 1% of supply at 800 MHz, which the
FLL removes inside its bandwidth. The FLL crossover is estimated at 4.5 MHz at the
typical corner with about 55 degrees of margin, from the measured gain, bias and
integrating capacitor rather than a simulated loop gain.

6 Simulation cost
=================

CPU time was measured on single-threaded ngspice runs at the typical corner. The
counter holds about 390 of the DCO's 650 transistors and dominates its cost.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Run
     - CPU time
     - Simulated
   * - transistor DCO (dco bench)
     - 20 to 25 min
     - 1.1 to 1.2 us
   * - whole transistor loop from a 200 ps phase error, stopped unfinished
     - more than 54 min
     - less than 1.47 us
   * - loop bench: DCO fit, settling run and transistor run
     - about 25 min
     - 0.26, 16 and 0.43 us
   * - behavioural loop with the real logic
     - 0.55 s a simulated us
     -

A settled whole-transistor run would take well over 30 minutes a corner, so the loop
bench runs a settling run on the behavioural oscillator and dividers, fitted at the
corner, and a short transistor run, as the specification allows. The sign-off run
starts every bench and corner at once on the machine's cores. The DCO bench's eight
runs (three corners and five mismatch samples) and the loop bench's three set its
length.

7 Open items
============

Every figure that is not yet met, and every part of the specification that is not
built yet, stands in the sign-off's pending list (``signoff/pending``), which
continuous integration prints on every run. The list gives each reason.
