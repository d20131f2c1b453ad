* ------------------------------------------------------------------------
* fll_amp.sp  Two-stage Miller integrator of the FLL
* ------------------------------------------------------------------------
.subckt fll_amp vdd vss inp inn out ib en ok trim3 trim2 trim1 trim0

* enable on en and bias good
* Disabled, the output rests at vss, where the ring runs at its slowest
* and the dividers are sure to follow, so tap8 toggles when the loop
* starts and the integrator only has to pull vctl up.
xmnap act_b en  vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmnbp act_b ok  vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmnan act_b en  nax vss sg13_lv_nmos w=0.6u l=0.13u
xmnbn nax   ok  vss vss sg13_lv_nmos w=0.6u l=0.13u
xmacp act   act_b vdd vdd sg13_lv_pmos w=1u   l=0.13u
xmacn act   act_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xmoffb ib  act_b vss vss sg13_lv_nmos w=1u l=0.13u
xmoff1 o1  act   vdd vdd sg13_lv_pmos w=1u l=0.13u
xmoffo out act_b vss vss sg13_lv_nmos w=2u l=0.13u

* bias mirror
xmb  ib ib vss vss sg13_lv_nmos w=4u l=1u            $ 10 uA in
xmt  tail ib vss vss sg13_lv_nmos w=8u l=1u          $ 20 uA tail

* first stage
xm1  d1 inn tail vss sg13_lv_nmos w=20u l=0.5u ng=4   $ weak inversion, input near 0.6 V at 1.14 V
xm2  o1 inp tail vss sg13_lv_nmos w=20u l=0.5u ng=4
xm3  d1 d1 vdd vdd sg13_lv_pmos w=8u l=0.5u           $ low V_SG leaves room for xm2
xm4  o1 d1 vdd vdd sg13_lv_pmos w=8u l=0.5u

* second stage
* It must stay stable with the whole integrating capacitor as its load,
* which is what it sees before the FLL closes.
xm5  out o1 vdd vdd sg13_lv_pmos w=160u l=0.5u ng=16 $ 200 uA at the density of xm3
xm6  out g6 vss vss sg13_lv_nmos w=80u l=1u ng=8

* class-AB drive of the sink
* The mirror returns the bank's charge in pulses of about twice the mean
* current, and the output must pass them to the integrating slices. With a
* fixed 200 uA sink it slewed at m = 3 and 4, so o1 now also drives xm6
* through xcab, and xrab restores its quiescent bias from ib.
xcab o1  g6 cap_cmim w=36.5u l=36.5u                  $ 2.0 pF, three times xm6's gate
xrab ib  g6 vss rhigh w=0.5u l=35u                    $ 100 kohm, 0.5 us restore

* Miller compensation with nulling resistor
xrz  o1 cz vss rhigh w=1u l=0.5u                      $ above 1/gm of xm5, zero in the left half
xcc  cz out cap_cmim w=36.5u l=36.5u                  $ 2.0 pF

* ------------------------------------------------------------------------
* Integrating capacitor, one slice a trim unit
* ------------------------------------------------------------------------
* The error current grows with the number of enabled units, so each unit
* brings its own slice and the crossover stays put across the trim. An
* idle slice floats at its out side, so enabling it pulls vctl toward the
* voltage of inn by up to half their difference, which the FLL then
* recovers like any other error.
.subckt fll_amp_slice vdd vss inn out en
xinv  enb en  vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinn  enb en  vss vss sg13_lv_nmos w=0.3u l=0.13u
xtgn  ci  en  out vss sg13_lv_nmos w=4u   l=0.13u
xtgp  ci  enb out vdd sg13_lv_pmos w=8u   l=0.13u
xcint inn ci cap_cmim w=115u l=115u                   $ 20 pF, sets the FLL crossover
.ends fll_amp_slice

xslice0 vdd vss inn out trim0 fll_amp_slice
xslice1 vdd vss inn out trim1 fll_amp_slice
xslice2 vdd vss inn out trim2 fll_amp_slice
xslice3 vdd vss inn out trim3 fll_amp_slice

.ends fll_amp
