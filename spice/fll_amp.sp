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
xm2  o1 inpf tail vss sg13_lv_nmos w=20u l=0.5u ng=4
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
* Reference low-pass
* ------------------------------------------------------------------------
* The integrator holds inn at inp, so whatever inp does reaches out
* directly. err_p moves with the bank's current, and fed straight in it
* made a proportional path that left a closed-loop pole near 85 ns at tt
* beside the integrator's own 60 ns. inp therefore reaches the first stage
* through a 2 us low-pass, which passes only the diode's mean. The filter
* cap returns to vdd, since err_p sits a V_SG below vdd and moves with it.
xrf  inp inpf vss rhigh w=0.5u l=70u                  $ 200 kohm
xcf  vdd inpf cap_cmim w=81.6u l=81.6u                $ 10 pF

* start bypass
* A 2 us lag at start-up would hold inn away from err_p while the FLL pulls
* in, and the copy reads about 0.17% per mV of drain offset. The low-pass is
* shorted while the amplifier is off and for about 1.4 us after it starts,
* by which time the loop has settled, so it opens on a settled err_p. The
* delay is an rppd and MIM time constant, which spreads about 20% over the
* corners where a current from ib spread five times. The bypass passes
* through 10 kohm, a 100 ns lag on the filter cap: err_p carries a ripple
* of about 6 mV at the tap8 rate, and a bare switch left inpf on whatever
* part of it fell at the instant it opened, 0.3 to 0.45% of frequency in
* the model bench, which the 2 us low-pass then took to decay. 10 kohm
* takes the ripple down about 60 times at the tap8 rate (by the time
* constant, not a run); the start through this path has not yet run on
* the dco bench.
xtpre tmr  act  vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xtsw  tmrs act  vss vss sg13_lv_nmos w=0.5u l=0.13u
xtres tmr  tmrs vss rppd w=0.5u l=1923u               $ 1 Mohm
xtcap tmr  vss  cap_cmim w=36.5u l=36.5u              $ 2 pF, 1.4 us to half the supply
xti1p tmrb tmr  vdd vdd sg13_lv_pmos w=0.3u l=1u      $ long, little crowbar on the slow ramp
xti1n tmrb tmr  vss vss sg13_lv_nmos w=0.15u l=1u
xti2p byp  tmrb vdd vdd sg13_lv_pmos w=1u l=0.13u
xti2n byp  tmrb vss vss sg13_lv_nmos w=0.5u l=0.13u
xrb   inp  inpb vss rhigh w=0.5u l=3.7u                $ 10 kohm, averages err_p's ripple
xbypn inpb byp  inpf vss sg13_lv_nmos w=4u l=0.13u
xbypp inpb tmrb inpf vdd sg13_lv_pmos w=8u l=0.13u

* ------------------------------------------------------------------------
* Integrating capacitor, one slice a trim unit
* ------------------------------------------------------------------------
* The error current grows with the number of enabled units, so each unit
* brings its own slice and the crossover stays put across the trim. An
* idle slice floats at its out side, so enabling it pulls vctl toward the
* voltage of inn by up to half their difference, which the FLL then
* recovers like any other error.
*
* xrz puts a zero near the mirror gate node's pole, which is slowest at
* m = 1, where four units' err_p capacitors hang on one diode. The
* switches' own resistance adds to it and is several times higher at the
* slow corner: at 4 and 8 um the slow corner rang near 8 MHz, and at 16 and
* 32 um the loop there fell into a limit cycle of about 1 us at the control
* for 800 MHz.
.subckt fll_amp_slice vdd vss inn out en
xinv  enb en  vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinn  enb en  vss vss sg13_lv_nmos w=0.3u l=0.13u
xtgn  ci  en  out vss sg13_lv_nmos w=8u   l=0.13u
xtgp  ci  enb out vdd sg13_lv_pmos w=16u  l=0.13u
xrz   cz  ci  vss rppd w=2u l=12.3u                   $ 1.6 kohm, zero near the mirror pole
xcint inn cz  cap_cmim w=103u l=103u                  $ 16 pF, sets the FLL crossover
.ends fll_amp_slice

xslice0 vdd vss inn out trim0 fll_amp_slice
xslice1 vdd vss inn out trim1 fll_amp_slice
xslice2 vdd vss inn out trim2 fll_amp_slice
xslice3 vdd vss inn out trim3 fll_amp_slice

.ends fll_amp
