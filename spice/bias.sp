* ------------------------------------------------------------------------
* bias.sp  Beta-multiplier reference, V_R and regulator gate
* ------------------------------------------------------------------------
.subckt bias vdd vss en vr ib_amp ib_ring vg

* enable
xmeni enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xmenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xmoffp pb en  vdd vdd sg13_lv_pmos w=1u l=0.13u
xmoffn nb enb vss vss sg13_lv_nmos w=1u l=0.13u

* ------------------------------------------------------------------------
* Beta multiplier
* ------------------------------------------------------------------------
* Both NMOS run in weak inversion, so I = n*Vt*ln(8)/R_s, about 10 uA.
xmp1 nb pb vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xmp2 pb pb vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xmn1 nb nb vss vss sg13_lv_nmos w=20u l=1u ng=4
xmn2 pb nb rs  vss sg13_lv_nmos w=20u l=1u ng=4 m=8   $ K = 8
xrs  rs vss vss rhigh w=1u l=5.5u                       $ R_s

* start-up
* st is pulled high by a weak device until the mirror copy in xmst2
* sinks current, so xmst1 releases pb only once the loop conducts.
xmst0 st enb vdd vdd sg13_lv_pmos w=0.15u l=8u
xmst2 st nb  vss vss sg13_lv_nmos w=20u l=1u ng=4
xmst3 st enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmst1 pb st  vss vss sg13_lv_nmos w=1u l=1u

* ------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------
xmpa ib_amp  pb vdd vdd sg13_lv_pmos w=8u l=1u ng=2     $ 10 uA into fll_amp
xmpr ib_ring pb vdd vdd sg13_lv_pmos w=8u l=1u ng=2     $ 10 uA spare

* V_R and V_G
* xmng runs at the current density of the regulators in swcap_core, so
* vg - vr matches their V_GS and R_u sits at V_R.
xmpg vg pb vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=5      $ 50 uA
xmng vg vg vr vss sg13_lv_nmos w=80u l=0.5u ng=8
xrg  vr vss vss rhigh w=2u l=16u                         $ V_R = 0.40 V at 27 C

* The beta-multiplier current is PTAT, so V_R would rise by a third at
* 125 C and squeeze the regulators. The diode sink draws more as its V_GS
* falls with temperature and halves that rise.
xrc  vr xc vss rhigh w=1u l=1u
xmc  xc xc vss vss sg13_lv_nmos w=4u l=1u

.ends bias
