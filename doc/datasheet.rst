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

BLOCKS_SECTION

4 Logic
=======

LOGIC_SECTION

5 Results
=========

RESULTS_SECTION

6 Simulation cost
=================

COST_SECTION

7 Open items
============

Every figure that is not yet met, and every part of the specification that is not
built yet, stands in the sign-off's pending list (``signoff/pending``), which
continuous integration prints on every run. The list gives each reason.
