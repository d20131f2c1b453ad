* ------------------------------------------------------------------------
* fll_amp.sp  Two-stage Miller integrator of the FLL
* ------------------------------------------------------------------------
.subckt fll_amp vdd vss inp inn out ib en

* enable
* Disabled, the output rests at vss, so the ring runs fast and tap8
* keeps toggling when the loop starts.
xmeni enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xmenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xmoffb ib  enb vss vss sg13_lv_nmos w=1u l=0.13u
xmoff1 o1  en  vdd vdd sg13_lv_pmos w=1u l=0.13u
xmoffo out enb vss vss sg13_lv_nmos w=1u l=0.13u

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
xm6  out ib vss vss sg13_lv_nmos w=80u l=1u ng=8

* Miller compensation with nulling resistor
xrz  o1 cz vss rhigh w=1u l=0.5u                      $ above 1/gm of xm5, zero in the left half
xcc  cz out cap_cmim w=36.5u l=36.5u                  $ 2.0 pF

* integrating capacitor
xcint inn out cap_cmim w=115u l=115u                  $ 20 pF, sets the FLL crossover

.ends fll_amp
