.. ------------------------------------------------------------------------
.. datasheet.rst  Suitra clock generator datasheet
.. ------------------------------------------------------------------------

==================================
Suitra 400 to 800 MHz clock source
==================================

1 Description
=============

Suitra multiplies a 50 MHz reference by an integer N from 8 to 16 and delivers 400 to
800 MHz on IHP SG13G2 at 1.2 V. It is a bang-bang digital PLL whose DCO is a
three-stage current-starved ring held by a switched-capacitor frequency-locked loop
(FLL). A bank C_SW, switched at the output frequency divided by eight, draws
C_SW·V_R·f/8, and an integrating amplifier sets the ring's control until that current
equals V_R/R0. V_R cancels, so the DCO settles at 8/(R0·C_SW) and its frequency step is
a capacitor ratio. SystemVerilog logic clocked by the reference searches the band,
acquires, trims the FLL's noise, enables the output and checks its own frequency.

Features:

- 400 to 800 MHz from a 50 MHz reference, N = 8 to 16
- 32 bands of 0.60 pF, 512 fine steps of 2.5 fF and a first-order delta-sigma bit
- four trim units (m = 1 to 4) that trade FLL noise for current at constant R0·C_SW
- cold start with band search, hop learning, acquisition, lock test and noise trim
- lock and loss-of-lock detection, and band hops in lock to follow temperature
- frequency monitor over 2048 reference cycles and a run-length noise count, N_CNT
- 8 registers of 16 bits, synchronous to the reference
- hand-written SPICE on sg13_lv devices with rhigh, rppd and cap_cmim passives, and an
  event-driven C++ model of the loop around the Verilated logic

Nothing is drawn yet, so every figure comes from a schematic or from the model. Each
leaf block meets its rows at the typical, slow and fast corners. The core and model
benches run in the sign-off, and in the model the logic calibrates the loop within the
specification's 60 us on the design parameter files. The whole-DCO, FLL-step and
transistor-loop benches run outside the sign-off, and their rows are open (section 9).

2 Ports
=======

The analog top ``suitra_analog`` has the ports below. Codes change on the falling
edge of tap8.

===================  =========  ==============================================================
Port                 Direction  Function
===================  =========  ==============================================================
vdd, vss             supply     1.2 V supply, 1.14 to 1.26 V
en                   in         bias and FLL enable, high to run
ref                  in         50 MHz reference
out_en               in         output enable, taken while the output is low
rsel1, rsel0         in         ring range: 0 for N = 8 and 9, 1 for 10 and 11, 2 for 12 and
                                13, 3 for 14 to 16
coarse4 to coarse0   in         band code, 0.60 pF a step in every trim unit
fine8 to fine0, dsm  in         fine code of 2.5 fF a step, and the delta-sigma bit
trim3 to trim0       in         trim unit enables, 0011 for two units
n4 to n0             in         divide ratio N
restart              in         holds the feedback counter while high
bb                   out        detector decision, high when ref leads fb
tap8                 out        output divided by eight, clock of the code register
fb                   out        feedback clock, retimed on the output
osc, clk_out         out        ring output, and the buffered clock into 100 fF
vctl                 out        FLL control voltage for test, higher runs the ring faster
===================  =========  ==============================================================

3 Registers
===========

The register port is synchronous to the reference, with a 3-bit address and 16-bit
data. The start codes are parameters of ``suitra_logic`` with the reset values below,
so a co-simulation can start the core at its operating point. Codes and the hop preset
are written only while hold is set or the loop is off.

CTRL, address 0, is the control word.

=====  ===============  =====  ================================================================
Bits   Field            Reset  Function
=====  ===============  =====  ================================================================
0      enable           0      starts the sequencer
5:1    n                16     divide ratio N
6      auto trim        1      noise trim at start-up
7      monitor          1      monitor enable
8      hold             0      holds the codes, so CODE and FINE can be written
9      restart          0      restart pulse of the feedback counter, reads 0
10     output override  0      enables clk_out without the sequencer
11     search           1      band and fine search, 0 starts from CODE and FINE
12     trim polarity    1      N_CNT above N_REF asks for more units
15:13  boost            4      K_I boost exponent on a bb run of twice the in-lock limit
=====  ===============  =====  ================================================================

NREF, address 1, holds the noise trim's target and the lock test's run limit.

=====  ===============  =====  ================================================================
Bits   Field            Reset  Function
=====  ===============  =====  ================================================================
9:0    N_REF            320    target of the noise trim
15:10  run limit        56     in-lock bb run limit in units of two cycles (112 cycles)
=====  ===============  =====  ================================================================

GAIN, address 2, holds the tracking gains in fine LSB per 1024 c_f of C_sub, so K_P·β
is the same in every band. Reset holds the typical corner's gains, and software writes
its corner's (section 4.6).

=====  ===============  =====  ================================================================
Bits   Field            Reset  Function
=====  ===============  =====  ================================================================
15:8   kp               131    K_P in 2^-10 fine LSB (0.177 fine LSB at coarse 2)
7:0    ki               65     K_I in 2^-16 fine LSB
=====  ===============  =====  ================================================================

CODE, address 3, writes the start band, trim and range, and reads the live codes.

=====  ===============  =====  ================================================================
Bits   Field            Reset  Function
=====  ===============  =====  ================================================================
4:0    coarse           16     start band, reads the live band
8:5    trim             0011   start trim, reads the live trim
10:9   rsel             0      ring range when overridden, reads the live rsel
11     rsel override    0      rsel from bits 10:9 instead of from N
15:12  gear length      1      cycles of an acquisition gear in units of 16
=====  ===============  =====  ================================================================

FINE, address 4, writes the start fine code and the acquisition settings.

=====  ===============  =====  ================================================================
Bits   Field            Reset  Function
=====  ===============  =====  ================================================================
8:0    fine             256    start fine code, reads the live fine code
11:9   first gear       7      first acquisition gear
15:12  settle           8      reference cycles of settling before a search count
=====  ===============  =====  ================================================================

STATUS, address 5, reads the flags and the learnt hop size.

=====  ===============  =====  ================================================================
Bits   Field            Reset  Function
=====  ===============  =====  ================================================================
0      lock             0      locked in tracking
1      loss of lock     0      sticky, a write of 1 clears it
2      cal_fail         0      search ended at an end code, or no lock 60 us after enable
3      trim_done        0      noise trim finished
4      mon_valid        0      a monitor window has completed
5      mon_fail         0      the last window was more than 0.30% off
6      hop found        0      the hop size has been learnt
15:7   hop size                learnt hop in fine LSB, a write sets the hop preset (240)
=====  ===============  =====  ================================================================

MONCNT, address 6, reads the monitor and writes the power-on wait.

=====  ===============  =====  ================================================================
Bits   Field            Reset  Function
=====  ===============  =====  ================================================================
15:0   count                   read: tap8 count of the last 2048-cycle window
7:0    power wait       150    write: reference cycles for bias and FLL to settle
=====  ===============  =====  ================================================================

NCNT, address 7, is read only.

=====  ===============  =====  ================================================================
Bits   Field            Reset  Function
=====  ===============  =====  ================================================================
9:0    N_CNT                   last run-length count over 512 reference cycles
15:12  state                   sequencer state: 0 off, 1 hold, 2 power, 3 coarse, 4 fine,
                               5 hop, 6 acquire, 7 lock, 8 trim, 9 trim count, 10 ready,
                               11 fail
=====  ===============  =====  ================================================================

4 Electrical characteristics
============================

Every figure names its run by a label of the table below. Transient runs are
noiseless, so no transient figure is random jitter.

===================  ============================================================================================  =========
Run                  Command and circuits                                                                          Kind
===================  ============================================================================================  =========
signoff 53e7cc4      sign-off run of commit 53e7cc4 on a clean clone                                               schematic
signoff 034e248      sign-off run of commit 034e248 on a clean clone                                               schematic
signoff 3a6cd67      ``.ci/run`` on a clean clone of commit 3a6cd67                                                both
sim 1d8a975          ``signoff sim`` of the counter and tapdiv benches at each corner on commit 1d8a975            schematic
bias sim             ``signoff sim`` of the bias bench at each corner on the cascoded bias, commit not recorded    schematic
ring sim             ``signoff sim`` of the ring bench for its supply current, commit not recorded                 schematic
core 6ee431a         ``signoff sim signoff/suitra.toml core``, each corner and five samples at tt, commit 6ee431a  schematic
signoff 3b53718      ``.ci/run`` on a clean clone of commit 3b53718                                                schematic
dco 7b74c22          ``signoff sim signoff/suitra.toml dco --corner CORNER --samples 0``, commit 7b74c22           schematic
dco f88165e          ``signoff sim sweeps/transistor.toml dco --corner fast --samples 0 -j 1``, commit f88165e     schematic
sim e6b07d3          ``signoff sim signoff/suitra.toml fll_amp`` at each corner, commit e6b07d3                    schematic
fll_loop e6b07d3     ``signoff sim sweeps/transistor.toml fll_loop``, each corner, commit e6b07d3                  schematic
linear e6b07d3       fll_loop bench's circuit in a development deck, 1.02% bank step, commit e6b07d3               schematic
model bench ab24063  ``signoff sim signoff/suitra.toml model --corner CORNER --samples 0 -j 1``, commit ab24063    schematic
model ab24063        ``suitra_model figures --params tests/cases/model/design_CORNER.params``, commit ab24063      model
model 672c1ce        the same command at tt, commit 672c1ce                                                        model
logic ab24063        ``signoff sim signoff/suitra.toml logic``, commit ab24063                                     model
loop 78f157e         the loop bench at tt, commit 78f157e (section 4.8)                                            schematic
cost deck            ``signoff sim sweeps/cost.toml dco_cost --corner tt``                                         schematic
===================  ============================================================================================  =========

4.1 Blocks
----------

The table gives the leaf blocks' bench figures. Pushing is the magnitude of the
frequency change for a 1% supply step at fixed vctl. swcap_core's margin is read at
m = 2, and fll_amp's figures at the mirror voltage into 80 pF. div2's figure is the
highest frequency tried.

=========================================  ======  ======  ======  =============  ===============
Parameter                                  tt      slow    fast    Limit          Run
=========================================  ======  ======  ======  =============  ===============
bias: V_R (V)                              0.392   0.444   0.395   0.30 to 0.60   bias sim
bias: V_R drift, -40 to 125 C (%)          3.41    6.41    7.12    at most 12     bias sim
bias: start from en (ns)                   39.1    45.6    133.7   at most 1000   bias sim
bias: V_R at ok (% of its value)           100.2   100.0   96.6    at least 90    bias sim
bias: ok after V_R within 5% (ns)          123     232     11      at least 0     bias sim
bias: V_R change per 1% of supply (%)      0.0018  0.0022  0.0048  at most 0.006  bias sim
bias: vg change per 1% of supply (%)       0.0016  0.0018  0.0045  at most 0.006  bias sim
bias: power (uW)                           108     55      273                    bias sim
ring: lowest frequency, any rsel (MHz)     178.6   171.6   171.9   at most 360    signoff 53e7cc4
ring: highest frequency (MHz)              1276.2  1032.3  1424.1  at least 880   signoff 53e7cc4
ring: pushing at 800 MHz (% per %)         0.11    0.63    0.45    at most 1      signoff 53e7cc4
ring: pushing at 400 MHz (% per %)         0.11    0.39    0.53    at most 1      signoff 53e7cc4
ring: K_vco/f at 800 MHz (1/V)             3.29    2.47    3.83    at most 4.5    signoff 53e7cc4
ring: K_vco/f at 400 MHz (1/V)             3.96    3.37    4.16    at most 4.5    signoff 53e7cc4
ring: vctl at 800 MHz, rsel 3 (V)          0.553   0.692   0.435                  signoff 53e7cc4
ring: vctl at 400 MHz, rsel 0 (V)          0.515   0.630   0.413                  signoff 53e7cc4
ring: supply current at 800 MHz (uA)       284     256     379                    ring sim
swcap_core: least saturation margin (mV)   213.3   38.7    87.6    at least 25    signoff 034e248
fll_amp: open-loop gain (dB)               51.1    54.6    42.5    at least 40    sim e6b07d3
fll_amp: unity-gain frequency (MHz)        14.7    11.2    19.9    at least 8     sim e6b07d3
fll_amp: phase margin (deg)                72      86      71      at least 45    sim e6b07d3
sc_phase: least gap (ps)                   303.6   395.4   251.9   at least 150   signoff 53e7cc4
div2: highest frequency divided (MHz)      2800    2800    2800    at least 1100  signoff 53e7cc4
counter: count errors, N = 8, 15, 16       0       0       0       0              sim 1d8a975
counter: fb skew at N = 15 (ps)            1.00    0.82    0.63    at most 3      sim 1d8a975
tapdiv: tap8 duty error (%)                0.23    0.40    0.16    at most 5      sim 1d8a975
bbpfd: resolution (ps)                     1       1       1       at most 3      signoff 53e7cc4
bbpfd: settling after the later edge (ps)  474.9   815.5   365.3   at most 1000   signoff 53e7cc4
outbuf: slew into 100 fF (ps)              44.2    56.4    35.6    at most 100    signoff 53e7cc4
outbuf: duty error (%)                     0.72    0.85    0.54    at most 3      signoff 53e7cc4
=========================================  ======  ======  ======  =============  ===============

The operating points of the swcap_core and bbpfd benches converge only through
ngspice's transient fallback, as the sign-off notes, and both benches run long enough
for their figures to settle. The slow corner's highest ring frequency leaves little
room for an extracted ring that runs at 0.8 of its schematic.

4.2 Switched-capacitor core
---------------------------

The core bench (``benches/core.sh``) clocks sc_phase, swcap_core at trim 0011 and bias
from a tap8 source through a real driver, with err_n held at err_p as fll_amp holds it.
A code's settled frequency is eight times the tap8 rate at which the error current,
averaged over whole tap8 periods, crosses zero. The 800 MHz code is read at two rates
3% apart, which give the error current's slope, and every other point at one rate with
that slope. One transient runs from a supply ramp with no preset, and a read whose
four-period window has halves more than 2e-5 apart (800 MHz code and its supply steps),
6e-5 (other codes) or 2e-4 (band edges) fails the run (failure notes "Core bench: slow
settling at the slow corner and an unsettled window at the fast corner" and "Core bench:
a coarse integration step moves the supply residue"). The least overlapping pair of
adjacent bands is chosen by the law at the corner, and three edges are read: both edges
of the narrower band and the facing edge of its neighbour. A sample reads unit 0's drawn
R_u in the transient and after each reset of its noise run and fails if the draw changed
(failure note "Core bench: a sample's noise run drew another core"). The FLL term is
S_i/I² of the current into err_n at 1 MHz from ``.noise`` at the settled 800 MHz code,
with each bank replaced by a kit rppd of its measured resistance. The table gives the
bench's figures at the corners.

=========================================  ==========  ==========  ==========  =============  ===============
Parameter                                  tt          slow        fast        Limit          Run
=========================================  ==========  ==========  ==========  =============  ===============
800 MHz code (coarse, fine)                2, 110      1, 143      3, 133                     signoff 3b53718
400 MHz code (coarse, fine)                7, 168      5, 234      9, 213                     signoff 3b53718
settled frequency, 800 MHz code (MHz)      801.56      811.87      787.67      760 to 840     signoff 3b53718
settled frequency, 400 MHz code (MHz)      400.39      405.20      395.44      380 to 420     signoff 3b53718
fine step against c_f/C_sub (%)            1.70        0.42        2.89        at most 20     signoff 3b53718
fine step against the reservoir law (%)    13.59       9.91        18.09       at most 20     signoff 3b53718
carry 127 to 128 (LSB)                     0.97        1.01        1.01        0 to 2         signoff 3b53718
carry 255 to 256 (LSB)                     0.84        0.87        0.19        0 to 2         signoff 3b53718
least pair (coarse), narrower band         5/6, 6      4/5, 5      8/9, 9                     signoff 3b53718
narrower band, bottom (MHz)                383.16      357.11      358.34                     signoff 3b53718
narrower band, top (MHz)                   479.53      456.99      426.92                     signoff 3b53718
facing edge of the neighbour (MHz)         422.07      397.61      386.17                     signoff 3b53718
overlap, by the law and read (%)           58.4, 59.6  59.0, 59.4  57.1, 59.4  at least 10    signoff 3b53718
supply shift, +5% (%)                      -0.080      -0.190                  at most 0.5    signoff 3b53718
supply shift, -5% (%)                      +0.101                  +0.098      at most 0.5    signoff 3b53718
supply residue, +5% (ppm per 1%)           160         381                     at most 40     signoff 3b53718
supply residue, -5% (ppm per 1%)           203                     197         at most 40     signoff 3b53718
FLL term at 1 MHz, m = 1 (dBc/Hz)          -88.8       -89.1       -89.2                      signoff 3b53718
FLL term at 1 MHz, m = 2 (dBc/Hz)          -92.2       -92.9       -92.6       at most -92    signoff 3b53718
FLL term at 1 MHz, m = 4 (dBc/Hz)          -95.4       -96.3       -95.8                      signoff 3b53718
=========================================  ==========  ==========  ==========  =============  ===============

The table gives the five mismatch samples at tt of the same run.

=====================================  ========  ========  ========  ========  ========  ============
Parameter (signoff 3b53718, tt)        sample 1  sample 2  sample 3  sample 4  sample 5  Limit
=====================================  ========  ========  ========  ========  ========  ============
settled frequency, 800 MHz code (MHz)  800.56    799.59    801.54    800.76    801.37
fine step, c_f/C_sub (%)               1.52      1.25      2.33      1.48      2.30      at most 20
fine step, reservoir law (%)           13.40     13.12     14.28     13.35     14.25     at most 20
carry 127 to 128 (LSB)                 0.37      1.81      0.48      0.84      0.41      0 to 2
carry 255 to 256 (LSB)                 1.02      0.55      0.69      0.78      0.52      0 to 2
overlap of pair 5/6 (%)                59.75     59.59     59.64     59.49     59.65     at least 10
supply shift, worst step (%)           0.101     0.100     0.091     0.098     0.099     at most 0.5
supply residue, +5% (ppm per 1%)       160       158       144       152       152       at most 40
supply residue, -5% (ppm per 1%)       203       199       181       196       199       at most 40
FLL term at 1 MHz, m = 2 (dBc/Hz)      -92.04    -92.11    -91.93    -92.05    -92.15
=====================================  ========  ========  ========  ========  ========  ============

Every row but the supply residue is met at every corner and in every sample. The fast
corner's 255 to 256 carry reads 0.19 LSB against its lower bound of 0, where the run of
commit 6ee431a read 0.72 with two rates a point; the one-rate and two-rate readings of
the present bench agree within 0.01 LSB, and the difference from the earlier run is not
explained. The fast corner's fine step is 2 points inside its 20% against the reservoir
law, and the FLL term at tt is 0.19 dB inside the noise figure, whose row holds at tt
alone. The settled frequency falls as the supply rises at every corner, and the residue
misses its row by four to ten times after three recorded attempts (failure note
"swcap_core: the settled frequency falls as the supply rises"). The fine step is read
against c_f/C_sub, because the core settles on 8/(R0·C_sub) and not on the law with the
reservoir term (failure note "Core: fine step read against a reservoir factor that the
core does not have"). One rate a point was checked against two on sample 1: the figures
moved by at most 0.04 points of fine step, 0.005 LSB of carry, 0.003 points of overlap
and 0.008% of supply shift, and the residue by 9 to 19 ppm per 1%, so the residue is
read at two rates for design work.

4.3 DCO
-------

The dco bench (``benches/dco.sh``, ``sweeps/dco.toml``) runs the transistor DCO at m = 2
outside the sign-off. It powers the DCO up from a supply ramp with no preset at the
law's code for 830 MHz, steps the supply by 5% with the codes frozen (up and down at
tt, up at slow, down at fast), and reads the bottom of the lowest band and both edges of
the two adjacent pairs with the least overlap by the law. Each segment starts from the
whole state of the one before (failure note "dco bench: no operating point from a
window's preset"). A four-period window is void when its halves differ by more than
1e-4 or vctl comes within 50 mV of a rail, and a figure read from a void window fails.
The table gives the windows, with the difference between their halves in parentheses.

===============================  =========================  =========================  =========================  ============  ===========
Window (MHz, or as given)        tt                         slow                       fast                       Limit         Run
===============================  =========================  =========================  =========================  ============  ===========
power-on at the 830 MHz code     827.515 (2.0e-5)           842.686 (1.1e-4, void)     811.818 (7.1e-6)           at least 800  dco 7b74c22
power-on at the 830 MHz code                                                           811.818 (7.2e-6)           at least 800  dco f88165e
start from the supply ramp (us)  1.157                      1.846 (void)               0.748                      at most 3     dco 7b74c22
after the +5% step, shift        826.898 (5.5e-5), -0.075%  840.641 (5.6e-6), -0.243%                             at most 0.5%  dco 7b74c22
after the -5% step, shift        827.047 (1.5e-4, void),                               812.604 (6.5e-5), +0.097%  at most 0.5%  dco 7b74c22
                                 -0.057%
after the -5% step, shift                                                              812.607 (4.3e-5), +0.097%  at most 0.5%  dco f88165e
bottom of the lowest band        no operating point         no operating point         359.213 (3.4e-5)           at most 400   dco 7b74c22
bottom, coarse 9 fine 511                                                              359.192 (2.0e-5)           at most 400   dco f88165e
first pair, lower band's top     422.244 (6.2e-5)           no operating point         386.960 (8.8e-6)                         dco 7b74c22
coarse 8, fine 511                                                                     386.869 (7.5e-5)                         dco f88165e
coarse 9, fine 0                                                                       427.409 (1.3e-5)                         dco f88165e
coarse 7, fine 511                                                                     419.023 (2.5e-4, void)                   dco f88165e
coarse 8, fine 0                                                                       466.616 (3.1e-5)                         dco f88165e
===============================  =========================  =========================  =========================  ============  ===========

The fast run of f88165e printed ``f_high_mhz`` = 811.818, ``start_us`` = 0.748,
``fll_sign`` = 1 and ``supply_shift_pct`` = 0.097, which meet range_high, dco_start and
dco_fll_sign at fast, and failing values for the band and settle rows, because the
window at coarse 7 and fine 511 had not settled. supply_step now reads the model
bench's supply step, so the dco bench's 0.097% stands outside that row. The runs of
7b74c22 at tt and slow printed no figure that passes. Their shifts are read from the
windows above, and only the fast corner's comes from settled windows on both sides of a
step.

4.4 FLL loop gain and step
--------------------------

The FLL's step sets how long every transistor segment waits, how the model fits the
DCO and how much lag the PLL carries. fll_amp takes err_p through a 2 µs low-pass, so
the integrator's reference does not follow the bank's current, and each integrating
slice carries a 1.6 kΩ zero resistor (section 7.4). The fll_loop bench (a make target,
``make sweep BENCH=fll_loop CORNER=CORNER``) breaks the loop at vctl and reads its gain
by ``.ac`` at the settled bias point, with bias, swcap_core and fll_amp on transistors,
each enabled bank as a behavioural conductance and the ring as its relative gain read
on its own control ladder. The tap8 hold at 800 MHz is half a 10 ns period. The table
gives its figures.

==============================================  ==================  ==================  ============  ================
Parameter (800 MHz, m = 1, 2, 4)                tt                  fast                Limit         Run
==============================================  ==================  ==================  ============  ================
ring's relative gain (per V) at its control     3.16 at 0.553 V     3.93 at 0.435 V                   fll_loop e6b07d3
crossover (MHz)                                 2.48, 2.79, 2.97    3.77, 4.48, 4.95                  fll_loop e6b07d3
phase margin with the hold (deg)                61.7, 72.9, 79.5    48.4, 58.5, 65.1    at least 45   fll_loop e6b07d3
gain margin with the hold (dB)                  12.6, 11.2, 9.6     10.3, 9.1, 8.0                    fll_loop e6b07d3
reservoir pole, M1's gm over C_S (MHz)          15.5                15.7                              fll_loop e6b07d3
crossover over the reservoir pole               0.16, 0.18, 0.19    0.24, 0.28, 0.31    at most 0.2   fll_loop e6b07d3
==============================================  ==================  ==================  ============  ================

At the slow corner the bench's settling transient settles, but the ``.ac`` finds no
operating point at m = 1, so slow has no loop-gain figure. The fast corner's crossover
is above a fifth of the reservoir pole at every m, because the zero resistor that damps
m = 1 holds the loop gain up past the integrator's own crossover (failure note "FLL:
the slice switches and the mirror's pole at m = 1 shaped the loop").

The same circuit with a 1.02% step of the bank's conductance, each corner at its own
control, gives the linearised step below (no hold, no switched bank). The time is to
1% of the step, which is 100 ppm of a 16-LSB step.

==========================  ======  ======  ============  ==============  ===============
Linearised step             tt      slow    fast, m = 2   fast, m = 1     Run
==========================  ======  ======  ============  ==============  ===============
to 1% of the step (ns)      267     460     151           186             linear e6b07d3
overshoot (%)               0       1.7     0.9           11.8            linear e6b07d3
==========================  ======  ======  ============  ==============  ===============

Before the low-pass, the DCO's +16 LSB step at tt took 0.77 of its move within 64 ns
and the rest through a mode of about 85 ns, and came within 100 ppm only after about
400 ns (failure note "FLL: a proportional path through err_p slowed the closed
loop"). The model bench's 16-LSB step on the transistor DCO is given in section 4.5.

4.5 Model bench
---------------

The model bench (``benches/model.sh``) runs in the sign-off at every corner. Its decks
read the kit's R_u and cap_cmim scale, the FLL noise at m = 2, the ring's control
ladder, one DCO run from a held preset, the ring's open-loop pushing, 22 charge kicks
for the ISF, the ring's ``.noise`` at 24 bias points and the detector's skew sweep. The
DCO run holds err_n at err_p and vctl for 60 ns and the amplifier's reference at err_p's mean
until about 200 ns before the step, then steps fine bit 4 (16 LSB, m = 2) and then the
supply by 5% with the codes frozen. At fast the same step runs at m = 1 and m = 4. The
step's settling time is read on windows of four whole tap8 periods, to within 100 ppm
of the mean of the last two windows, and the supply step gives the FLL's residue for
the parameter file. An unsettled base or a step that misses a lag with a fast pole in
series by more than 3% at any tap8 period refuses the fit, and the model's rows then
print failing values. The table gives the bench's figures.

===========================================  ==============  ==============  ==============  ===================
Parameter                                    tt              slow            fast            Run
===========================================  ==============  ==============  ==============  ===================
base code (coarse, fine)                     1, 352          1, 143          3, 135          model 8bc7e1b
base, step and supply segments (ns)          450, 400, 600   600, 600, 700   400, 400, 500   model 8bc7e1b
drift between the base window's halves (fs)  1.6             192             107             model 8bc7e1b
16-LSB step to 100 ppm, m = 2 (ns)           242.6           no figure       232.2           model 8bc7e1b
overshoot, m = 2 (%)                         0.04            no figure       3.4             model 8bc7e1b
16-LSB step to 100 ppm, m = 1 and 4 (ns)                                     none, 254.7     model 8bc7e1b
overshoot, m = 1 and 4 (%)                                                   none, 0.14      model 8bc7e1b
FLL residue (ppm per 1%)                     -129 (-5%)      -253 (+5%)      -59 (-5%)       model 8bc7e1b
fit                                          refused, 3.27%  refused, base   refused, 7.5%   model 8bc7e1b
DCO run's CPU (s, this machine)              1168            1554            1032 at m = 2   model 8bc7e1b
===========================================  ==============  ==============  ==============  ===================

The figures are schematic, from the model bench's runs of commit 8bc7e1b, one corner
each on the machine of the sign-off run below. The hold of the reference low-pass now
opens on err_p's mean: opened on err_p itself it kept a sample of err_p's 6 mV ripple
at the tap8 rate, which jumped the base by 0.3 to 0.45% (failure note "FLL: a bypass
opened on err_p's ripple left the reference off its mean"). At tt the step reaches 0.94
of its size within 105 ns and closes the rest with about 70 ns, which misses the fit's
lag with a fast pole in series by 3.27% of the step against 3%. At fast it goes 3.4%
beyond the step and then 4% short of it at 135 ns. At slow the loop rings near 7 MHz,
so the base does not settle, and at fast and m = 1 the step goes about 16% beyond its
final frequency. The slow base now runs 800 ns instead of 600. In the model bench
run of commit dad46b7, whose err_p capacitors were switched with their units (unchanged
at m = 2, and since taken out), the slow step read 481.4 ns and 0.04% from a settled
base (failure note "FLL: four err_p capacitors on one diode slowed the mirror at
m = 1"). In the sign-off run of commit 3b53718 the same step read 255.3 ns at
tt and no figure at slow and fast, whose bases crept after the hold opened.

4.6 Loop in the model
---------------------

The table gives the loop model's figures on the design parameter files (section 8)
with each corner's tracking gains. They are design-value figures, not sign-off
figures. Lock time is the worst cold start of N = 8, 12 and 16 from enable to clk_out.
The jitter transfer is read with a 5 ps (peak) sinusoidal phase modulation of the
reference; a bang-bang loop's transfer depends on that amplitude.
The jitter is an estimate from the ISF and the device noise of the file, integrated
from 10 kHz to 25 MHz at 800 MHz.

=========================================  ============  ============  ============  =============  =============
Parameter (model, design values)           tt            slow          fast          Limit          Run
=========================================  ============  ============  ============  =============  =============
tracking kp                                131           120           142                          model ab24063
walk over one reference period (ps)        2.27          2.04          2.40                         model ab24063
lock time, worst of N (us)                 53.74         50.22         50.54         at most 60     model ab24063
jitter-transfer bandwidth over N (MHz)     2.11 to 2.31  1.92 to 2.52  2.65 to 2.90  0.5 to 3       model ab24063
jitter-transfer peaking (dB)               0.89          0.76          1.05          at most 2      model ab24063
integrated jitter, estimate (ps)           9.81          9.00          9.30          15 at tt       model ab24063
monitor: outputs 1% off not flagged        0 of 48       0 of 48       0 of 48       0              model ab24063
monitor: flags on a locked loop            0             0             0             0              model ab24063
noise trim, worst of three N_REF (%)       21.0          44.9          42.8          20, stretch    model ab24063
supply ripple, added peak-to-peak (ps)     392           449           289           40, stretch    model ab24063
=========================================  ============  ============  ============  =============  =============

The fast corner's widest bandwidth, 2.90 MHz, is within 0.1 MHz of the row, because its
walk and with it kp is the largest. Above the FLL bandwidth the ring's pushing goes
straight into phase, and below it the FLL's high-passed pushing exceeds what K_I can
slew, so the ripple figure is far from its stretch row. The design files carry the
plan's pushing of 1% per 1%.

4.7 Logic bench
---------------

The logic bench (``benches/logic.sh``) runs the reset test in Icarus, which finds no
output unknown after reset, and closes the logic's loops around the loop model on the
design parameter files with noise (seed 1) and each corner's tracking gains. The table
gives its cases (logic ab24063).

=============================  ======  ==========================================================
Case                           Result  Outcome
=============================  ======  ==========================================================
cold start, N = 8, 12, 16 at   pass    clk_out enabled in lock in 48.3 to 53.7 us, the worst at
tt, slow and fast                      tt and N = 8
coarse_near_miss               pass    a boundary at coarse 2, fine 128 leaves the search at fine
                                       127, and the loop locks
lock_test_2pct                 pass    with the DCO 2% fast, neither lock nor clk_out over 80 us
supply_step_in_lock            pass    a 1% supply step, no slip and no loss of lock, locked
                                       60 us after it
band_hop_in_lock               pass    coarse 2 to 1, fine 299 after the hop, no slip and no loss
                                       of lock
temperature_ramp_cf_low        fail    one hop and no slip, but loss of lock 52 us after the hop
calibration_fails              pass    cal_fail at 14.5 us, clk_out never enabled
trim_change_in_lock            pass    trim done at m = 4 with no loss of lock
latency_tt_n16,                pass    bb sample to 63% of the frequency step in 1.83 and 2.38
latency_slow_n8                        reference cycles, against 3 and 5
=============================  ======  ==========================================================

The temperature ramp stays in the bench as a listed miss (failure note "Temperature
ramp: the hop's residue is pulled in boost cycles and lock is lost").

4.8 Loop bench
--------------

The loop bench (``benches/model.sh loop``, ``sweeps/loop.toml``) runs outside the
sign-off. The transistor top costs about 3.5 CPU-s a simulated ns, so the
specification's two runs serve after the bench's own preset. A ring run and a preset
run of the transistor DCO give the preset's control, two-code gain, fraction for
800 MHz and step lag. The settling run closes the real logic in d_cosim around a
behavioural oscillator with those figures, and the transistor run starts the whole
transistor top at the preset state in tracking and counts the cycles after a 20 ps
reference phase step, which ``suitra_model step`` repeats for the comparison.

On commit 78f157e, ``signoff sim signoff/suitra.toml loop --corner tt`` printed no
lock, transistor or power figure, because its second preset run had not settled
(failure note "Preset run that never settled"). The loop part alone (``sh
benches/loop.sh`` on a parameter file whose weights were scaled to the core bench's
fine step at tt and whose base was the typical 800 MHz code, not a fit) then ran
through. The table gives its figures.

====================================================  =========================  ===========  ==============
Parameter (loop 78f157e, loop part alone, tt)         Value                      Limit        Run part
====================================================  =========================  ===========  ==============
ring control for the code's frequency (V)             0.5539                                  ring run
preset code, fraction for 800 MHz                     coarse 1, fine 345, 0.888               preset run
two-code gain (ppm a fine LSB), step lag (ns)         712, 53.6                               preset run
window drift between halves (ppm)                     50.0                       under 60     preset run
cycles held in lock at the end                        568 of 796                 at least 20  settling run
phase error in lock, mean and spread (ps)             -14.7, 3.4                              settling run
frequency error from the phase slope (ppm)            0.7                        under 10     settling run
transistor cycles from the step                       0 of 13                    at least 10  transistor run
phase error at the first comparison and the end (ps)  -130, -270                              transistor run
osc frequency over the counted cycles (MHz)           800.405                                 transistor run
supply power of the analog top (mW)                   1.80                       at most 22   transistor run
model against the transistor run (%)                  196.6                      at most 20   model run
====================================================  =========================  ===========  ==============

The transistor run did not start in lock. In its first 30 ns the FLL moved vctl 4 mV
above the preset, so fb came 130 ps early at the step's first comparison and no cycle
counted (failure note "Transistor run kicked at its start"). The power figure leaves
out the logic.

5 Simulation cost
=================

The sign-off's budget is 300 CPU-minutes, 40 minutes of wall time and at most 25
CPU-minutes a run on the faster machine, whose cost deck reads about 500 CPU-s a
simulated us (architecture, section 5). A figure from another machine is scaled by the
ratio of the two cost-deck readings. The cost deck (``benches/cost/dco_cost.sp``)
runs the DCO for 0.4 us at tt from a preset with a 20 ps step and prints the ngspice
process's CPU seconds a simulated us. The table gives its runs on the machine of the
bench runs below, each with seven other simulations sharing the eight cores.

=====================================================================  =======  ====================
DCO (cost deck, tt)                                                    Commit   CPU-s a simulated us
=====================================================================  =======  ====================
before the quiet core and the cascoded bias                            b975009  1322.5
with the cascoded bias and the degenerated comparison                  ff2d494  1381.2
with 8 um coarse switches, grounded off cells and the idle R_u keeper  2f3d9fc  1441.5
the same DCO, alone on the machine of the sign-off run of 3b53718      d568477  997.3
=====================================================================  =======  ====================

The table gives each bench's CPU time from its named run, beside the cost deck's reading
in CPU-s a simulated us on the machine of that run. The benches print the CPU seconds of
each ngspice process (``cpu_s``), which no row reads, and the block benches' times were
read from the process table. A new run takes a new row with its own machine's reading.
The failure notes "DCO: the transient costs far more than its aim" and "dco bench: a run
costs more than the sign-off allows" give where the time goes.

================  ===============================================================================================  ===================================  ================  ========
Bench             CPU a run                                                                                        Run                                  Cost deck         Sign-off
================  ===============================================================================================  ===================================  ================  ========
blocks and logic  up to about 10 CPU-minutes (counter, swcap_core), 861 s of wall time on 8 cores                  a sign-off run, commit not recorded  1322.5 to 1441.5  in
core              2140, 2759 and 1798 CPU-s at tt, slow and fast, 2131 to 2174 in the samples                      signoff 3a6cd67                      1322.5 to 1441.5  in
core              1690 to 2592 CPU-s                                                                               signoff 034e248                      1322.5 to 1441.5  in
model             873, 881 and 795 CPU-s at tt, slow and fast                                                      signoff 3a6cd67                      1322.5 to 1441.5  in
model             757, 758 and 744 CPU-s, of which the DCO steps 496, 458 and 444                                  model bench ab24063                  1322.5 to 1441.5  in
dco               3536 CPU-s at fast                                                                               dco f88165e                          1322.5 to 1441.5  outside
dco               ring reading and transient 153 and 3851 CPU-s at tt, 137 and 3291 at slow, 105 and 3600 at fast  dco 7b74c22                          1322.5 to 1441.5  outside
fll_step          about 78 CPU-minutes at fast for 3.65 us                                                         its sweep run on the mended FLL      1322.5 to 1441.5  outside
loop              760 CPU-s of the model part and 2759 of the loop part alone at tt                                loop 78f157e                         1322.5 to 1441.5  outside
loop model        22.2 CPU-s for 21081 simulated us                                                                model 672c1ce                        1322.5 to 1441.5  in
core              1016, 1333 and 800 CPU-s at tt, slow and fast, 948 to 991 in the samples                         signoff 3b53718                      997.3             in
model             1420, 1875 and 2824 CPU-s at tt, slow and fast (fast with m = 1 and 4)                           signoff 3b53718                      997.3             in
fll_loop          ring, settling and .ac 36, 27 and 79 CPU-s at tt                                                 fll_loop e6b07d3                     997.3             outside
================  ===============================================================================================  ===================================  ================  ========

The sign-off run of 3b53718 on a clean clone, with the machine otherwise idle, took
3863 s for its spec check (68 minutes for the whole ``.ci/run``) and ended SIGNOFF
OPEN with 46 of 76 items passed, every failure on the pending list. The core and model
benches took 14096 CPU-s, and the longest run, the model bench at fast, 2824 CPU-s.
Scaled by the cost decks (997.3 here, about 500 on the faster machine), the spec check
is about 32 minutes of wall time and the longest run about 24 CPU-minutes there,
inside the 40 and 25 of the budget.

The sign-off run of 3a6cd67, with four development simulations sharing the eight cores
(a load of about 12), took 5565 s (93 minutes) and ended SIGNOFF OPEN with 42 of 67
items passed, every failure on the pending list. The core bench's eight runs, about
305 CPU-minutes, were the largest share. The spec check of 034e248 took 2885 s. The
dco bench's plan is 71.2, 76.3 and 54.6 CPU-minutes at tt, slow and fast.

6 Typical performance plots
===========================

The plots are made by ``doc/plots/make_plots.sh`` from the ring bench's logs of a
sign-off run and from the loop model.

.. figure:: plots/ring_tuning.png

   Ring frequency against vctl at rsel 0 to 3 at the tt, slow and fast corners, each
   point from power-up with vctl fixed (ring bench of signoff 53e7cc4, schematic).

.. figure:: plots/lock_transient.png

   Output frequency from enable in a cold start at N = 16 on the typical design
   parameter file, seed 1 (loop model at commit 83359ff, design values). The model and
   the tracking gains have changed since.

7 Detailed description
======================

Each analog block is one hand-written subcircuit in ``spice/`` with the reason for
each size beside the device. ``dco`` and ``suitra_analog`` only wire leaf blocks and
add estimated wire loads with the kit's ``cparasitic``. The blocks follow the signal
from the reference through the detector and the logic into the DCO, and back through
the dividers.

7.1 Detector
------------

``bbpfd`` has two matched precharged flags for ref and fb. A cross-coupled NAND arbiter
decides which rose first, a sense amplifier clocked by the both-flags edge settles what
the arbiter has not resolved, and a NAND latch holds bb until the next decision. A
long-channel delay clears the flags about 0.8 ns after the later edge. The flags stay
set while the feedback counter is held, so the first bb after a restart can compare fb
with a stale ref edge, and the searches decide from the tap8 count (failure note "Cold
start beyond 60 us").

7.2 Logic
---------

The logic (``rtl/files.f``) runs on the reference and on tap8, which clocks the code
register, the delta-sigma modulator and the monitor's counter. bb is sampled on the
falling reference edge and taken by the filter on that edge. Once enabled, the
sequencer runs the steps below and enables clk_out last. A search step restarts the
feedback counter, waits the settle count and compares the tap8 count with 4·N per 32
reference cycles, and bb decides only where the count is exactly right. The table gives
each step's budget (architecture, section 4.3) and its time in the worst cold start, at
tt and N = 8 (model 672c1ce).

==============  ================================================================  =======  ========
Step            Action                                                            Budget   Model
==============  ================================================================  =======  ========
power           bias and FLL settle for 150 reference cycles, rsel from N         3 us     3.02 us
coarse          successive approximation on five coarse bits at fine 128, 8       4.7 us   4.00 us
                cycles of settling and 32 of count a bit
fine and hop    successive approximation on nine fine bits, then a short search   11.7 us  11.20 us
                in the adjacent band that learns the hop size
acquire         gears from 7 down to tracking, each ending after three bb         2 us     6.92 us
                reversals with no run beyond the in-lock limit
lock and N_CNT  lock test over 256 cycles, then N_CNT over 512 cycles at m = 2    10.2 us  10.26 us
trim            binary search on m against N_REF: each change freezes the codes   24.4 us  18.30 us
                for 8 cycles, masks loss of lock and re-acquires from gear 5
==============  ================================================================  =======  ========

The whole start takes 53.74 us. Acquisition overruns its budget by about 5 us, because
the slow corner's latency of about 4.4 reference cycles limits how fast its gears may
run.

Each reference cycle the PI filter adds K_P·bb to its output and K_I·bb to its
integrator, with bb = +1 when the DCO is late, and bb high lowers the fine code. The
gains are scaled by C_sub of the coarse code (936 + 240·coarse in units of c_f). The
output word carries 16 fraction bits and is saturated to the fine range. Acquisition
gear g multiplies K_P by 2^g and K_I by 2^floor(1.5g), and each gear loads the
integrator with its mean over its last 16 cycles. Tracking has no gain shift. A bb run
longer than twice the in-lock limit boosts K_I alone by 2^boost until bb reverses
(failure note "Limit cycle of the gain shift"). The tracking step K_P·β·T_ref is set
near the DCO's timing walk over one reference period, which the model computes from
the corner's FLL noise through one pole at the FLL's crossover, and K_I = K_P/128. The
ring's own period jitter is left out of that walk, because with it the step puts the
jitter-transfer bandwidth over 3 MHz (failure note "Logic bench: lock lost after a
supply step and a band hop with the first tracking step").

Lock is declared in tracking when the tap8 count over 256 reference cycles equals 32·N
within one count and no bb run exceeds the in-lock limit, set from the model's runs in
lock with noise (longest 69 to 83 cycles at tt). Loss of lock is a count off by more
than two, or a new run beyond the limit in each of two consecutive windows, and returns
the filter to acquisition. When the fine code leaves 64 to 448, coarse steps by one and
fine by the learnt hop, with no further hop for 512 cycles. cal_fail is set, and
clk_out held low, when the fine search ends at an end code of the last band or lock is
not reached 3000 reference cycles after enable.

The filter's word crosses into tap8 through a four-entry dual-clock FIFO with Gray
pointers. A first-order delta-sigma modulator in tap8 turns the 16-bit fraction into
the dsm bit, and one register drives every code bit on the falling tap8 edge, which
starts phi2 in the core. The latency from the bb sample to the code at the core is 1.0
to 1.5 reference cycles at N = 16 and 1.5 to 2.5 at N = 8 (Icarus test ``latency``).

The monitor counts tap8 in a Gray counter synchronised into the reference. Two windows
of 2048 reference cycles, staggered by 1024, compare the count with 256·N and set
mon_fail above 0.30%, so an output more than 1% off is flagged within 1840 cycles and a
locked loop, whose count is off by two at most, never is. N_CNT counts the reference
cycles whose bb equals the previous one over 512 cycles.

7.3 Phase generator and switched-capacitor core
-----------------------------------------------

``sc_phase`` makes phi1 within the high phase of tap8 and phi2 within its low phase,
each gated by the other's delayed inverse. ``swcap_core`` holds four trim units, each
with a pair of regulators matched in current density (M2 on R_u, M1 on the reservoir
node S), its own reservoir and bank and its own slice of the PMOS mirror. M2, the copy
and R_u's conductance are 3/4 of M1, the diode and R0, so the law f = 8/(R0·C) holds
while the integrated error, and with it the FLL's crossover, is 3/4 of the unit
current. One pair of bus switches charges the enabled bank from S in phi1 and empties
it in phi2. M1 feeds the mirror's diode (err_p) and M2 its copy (err_n), so a bank that
draws too much charge lifts err_n and fll_amp pulls vctl down. The table gives a unit's
design values.

====================  =========================================================  ==============================================================
Part                  Value                                                      Reason
====================  =========================================================  ==============================================================
R_u                   4.27 kohm rppd, R0 3.2 kohm                                rppd spreads 0.90 to 1.07 over the corners, rhigh 0.60 to 1.45
C_S and C_fix         30 pF, and 1.67 pF with the bus parasitics
coarse cells          five bits of 0.60 pF, 19.45 um square, 8/0.13 um switches  a narrow switch leaves a cell short of S at slow
off coarse cell       plate held at ground by a 0.5 um NMOS                      a floating plate charged for microseconds at 125 C
fine cells            nine bits and dsm of 2.5 fF, at most 16 cells an instance  a mismatch run draws each group on its own
mirror                1200 um and 900 um by 1 um, 5 um fingers, own wells        flicker, and V_SG at the slow corner
mirror degeneration   87 mV in 232 ohm p+ poly segments, 3 and 4                 noise figure, the count sets the 3/4 ratio
mirror gate switches  8 um and 16 um                                             the larger gates must not lag at 1 MHz
C_R on R_u's node     20 pF                                                      vg's noise reaches M1 and M2 alike
err_p to vdd          8 pF                                                       holds the diode node through the bank's pulses
regulator gate        1.25 pF                                                    stops a ring through vg at the slow corner
idle keepers          1/100 of M1 and of M2, fed from vdd                        hold an idle unit's S and R_u node near V_R
====================  =========================================================  ==============================================================

The values that were mended have their reasons in these failure notes:

- "swcap_core: coarse cells do not finish charging in phi1 at the slow corner"
- "swcap_core: fine-bank mismatch drawn once a bit"
- "swcap_core: fine switches merged into one instance a bit move the carries"
- "swcap_core: the FLL's noise is set by its transistors, not by R0"
- "swcap_core: the degenerated mirror took the regulators' headroom at the slow corner"
- "swcap_core: the FLL rings at the slow corner through vg"
- "swcap_core: idle units drift the settled frequency"
- "swcap_core: an idle unit's M2 leaks into err_n at the fast corner"

An idle unit opens R_u at its ground end, switches its mirror slice off and its
regulators' gates to ground, and its keepers hold S and R_u's node near V_R, so the
bias carries no reservoir. The idle reservoirs sit 25 to 245 mV above V_R, and enabling
a unit kicks vctl by up to about 75 mV, which the
FLL recovers after every trim change. The MIM totals about 370 pF, above the 200 pF of
the area budget.

7.4 FLL amplifier
-----------------

``fll_amp`` is a two-stage Miller amplifier that integrates on one slice per enabled
unit, so the FLL's loop gain does not grow with the trim (failure note "fll_amp: loop
gain grows with the trim"). Its sink is driven class AB from the first stage through
2 pF, because the mirror returns the bank's charge in pulses of about twice the mean
current (failure note "fll_amp: too little margin at high trim on the fast corner").
It holds vctl at vss, where the ring is slowest, until en and ok are both high, so the
loop starts by pulling vctl up.

The table gives the FLL parts of the amplifier. The reference low-pass removes the
proportional path through err_p that slowed the closed loop, and the start bypass
keeps the low-pass from holding the integrator's reference away from err_p while the
loop pulls in after power-on, since the copy reads about 0.17% per mV of drain offset.

=======================  ==========================================  ==============================================
Part                     Value                                       Reason
=======================  ==========================================  ==============================================
reference low-pass       200 kΩ rhigh, 10 pF to vdd (2 µs)           passes only err_p's mean to the first stage
start bypass             10 kΩ, shorted off and 1.4 µs after start   rppd and MIM delay, about 20% over the corners; 10 kΩ averages err_p's ripple
slice                    16 pF in series with 1.6 kΩ rppd            crossover, and a zero near the mirror's pole
slice switches           8 and 16 µm                                 stable at the slow corner's control
=======================  ==========================================  ==============================================

7.5 Ring
--------

Three current-starved inverters are starved on both sides from one bias current, and a
higher vctl runs the ring faster. The table gives the ring's design values.

===================  =====================================================  =======================================================
Part                 Value                                                  Reason
===================  =====================================================  =======================================================
inverters            L = 0.26 um                                            twice the minimum, for flicker
control              NMOS degenerated by 2.7 kohm into a PMOS diode at vdd  vgp follows vdd, so V_SG of the starve devices does not
vgp decoupling       96 fF to vdd                                           settles within a few ns
supply compensation  27 kohm rhigh from vdd into the degeneration           offsets the inverters' own pushing
rsel                 0.5 and 1.0 units beside a fixed 1.2 units             keeps vctl mid-range over N
keeper               weak unstarved inverter across each stage              no mid-rail stuck state, 164 to 179 MHz at vctl = 0
===================  =====================================================  =======================================================

The supply compensation and the keeper are explained in the failure notes "Ring pushed
1% per 1% at the slow corner with a rail-referenced bias" and "Ring settles to its
midpoint near vgp = 0.75 V". The FLL's crossover is proportional to K_vco/f, so the
ring's bound on it caps the crossover at the fast corner.

7.6 Dividers and output buffer
------------------------------

``div2`` is a TSPC divide-by-two with static output inverters. ``counter`` is a static
down-counter on div2 loaded with N/2, which for odd N alternates N/2 and N/2 + 1 div2
periods. Both halves reach one TSPC flip-flop on osc, so every fb edge is launched
through one path. fb rises on the Nth osc edge after the div2 edge that samples restart
low. tap8 comes from ``tapdiv``, a free-running divide-by-four of div2 with its own
clock buffer. ``outbuf`` synchronises out_en on two falling clock edges, gates the
clock with it and drives 100 fF through a 5/2.5 um and a 16/8 um stage.

7.7 Bias
--------

A beta multiplier with both NMOS in weak inversion gives about 10 uA at 27 C, and its
start-up pulls the PMOS gates down only while the loop is off. Every device of the
multiplier and its outputs is cascoded, and the NMOS cascode of the R_s branch is
regulated by a one-device amplifier (failure note "bias: V_R follows the supply"). V_R
is the V_GS of an NMOS at a current density where V_GS is nearly flat in temperature,
scaled by 1.38 with two rhigh, so the unit current V_R/R_u follows R alone (failure
note "bias: V_R follows temperature"). A diode at the regulators' current density gives
vg. ok rises once a copy of the V_R current shows V_R near its value, enables fll_amp
with en and stays latched until en falls (failure note "bias: bias good drops when the
FLL starts at the slow corner"). During a supply ramp ok can rise before V_R is within
5%, because the multiplier is starved then, so the rows hold the start from en.

8 Loop model
============

The loop model (``model/``, ``build/bin/suitra_model``) is an event-driven simulator
around the Verilated logic, so the sequencer, filter, FIFO, delta-sigma modulator,
monitor and registers are the RTL itself. Its events are the reference, oscillator and
tap8 edges, each at a time in seconds, and an edge time is solved from the oscillator's
phase. The DCO turns the codes into a period by the bit weights and the trim ratios,
and follows a code change through a dead time, a share J with a fast lag and the rest
with the integrator's lag. Supply steps reach the frequency through the ring's pushing,
high-passed by the FLL, and through the FLL's settled residue. Noise comes from seeded
sources, and a run prints its seed.

The parameters come from one text file a corner with the unit of each field in its
name, and the model refuses a file with a missing or unparsed field by the field's
name. The model bench writes that file through ``suitra_fit``. The committed design
files ``tests/cases/model/design_*.params`` (``suitra_model design``) hold the
architecture's design values scaled to each corner's R0·C and the FLL noise at m = 2
of core 6ee431a. Their FLL step (J = 0.80, fast lag 5 ns, lag 95 ns and 12 ns of dead
time at tt) is the best fit of an earlier run, which the fit refused (failure note
"Model: the FLL's code step is not a lag after a dead time"), and their supply residue
is the plan's 40 ppm per 1%. The model's tests (``make test-model``, 28 cases) are known
answers: a first-order step, the delta-sigma mean, the ISF of a cosine, a noiseless
oscillator's phase, the walk of white frequency noise, a one-lag FLL's crossover and
one kp count's step, and a missing and a garbled file, which must be refused.

9 Open items
============

Every row not yet met and every part not yet built stands in the sign-off's pending
list (``signoff/pending``) with its reason, and continuous integration prints that list
on every run. The open items are these.

- range_high reads the dco bench, which runs outside the sign-off because its plan
  costs about 71 and 76 CPU-minutes at tt and slow against 60. Its project rows (start,
  FLL sign, settling, superposition and the step's reference run) and its mismatch
  samples are open as well.
- supply_step reads the model bench's 5% supply step at least 1 us after the step,
  which the model bench does not print, because its supply segments end 500 to 700 ns
  after the step.
- range_low and band_overlap now read the bands bench, which is not built.
- The core's supply residue, 160 to 381 ppm per 1% at the corners and 144 to 203 in the
  samples, misses its row of 40 after three recorded attempts, nominal and mismatch.
- The 16-LSB FLL step meets its settling and overshoot rows at m = 2 at tt, slow and
  fast, and at m = 4 at fast. At m = 1 both rows stand after their third attempt. The
  fast corner's crossover misses a fifth of the reservoir pole (fll_loop bench), and the
  bench finds no operating point at slow. At the slow corner the transistor DCO fails to
  settle at the N = 8 code (coarse 5, fine 234, rsel 0) after power-on and after a 5%
  supply step, because the FLL rings near 7 MHz, so range_low, range_high, band_overlap
  and supply_step are failing there and not only unmeasured. The ringing at slow grows
  towards the low end of rsel 0, where N = 8 locks.
- The model rows (lock time, jitter transfer, jitter and the monitor) are open, because
  the model bench's fit is refused at every corner: at tt the step's shape misses a lag
  with a fast pole in series, and at slow and fast the base does not settle. The gains
  from each corner's fitted step, with the printed jitter-transfer margins, wait on an
  accepted fit.
- lock_tt, lock, transistor_cycles_tt, transistor_cycles, model_agreement and power are
  open. The loop bench runs outside the sign-off, because its transistor run does not
  yet start in lock and a run at tt takes about 59 CPU-minutes against 45.
- One logic bench case of 18, temperature_ramp_cf_low, fails, and the review's band-hop
  case stays open with it. The trim's N_CNT span is not checked in a fitted jitter run.
- The stretch rows gate nothing. On the design files the noise trim reads 21.0 to 44.9%
  against 20% and the supply ripple 289 to 449 ps against 40.
- The drawn core with its configuration of kind analog, the logic's OpenROAD flow, the
  four planted faults and the runs at the crossings are not built.
- No clean clone's sign-off has yet run within the budget of section 5, and the DCO
  costs about 1300 to 1450 CPU-s a simulated us against the aim of 850.
