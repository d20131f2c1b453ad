* ------------------------------------------------------------------------
* bias.sp  Beta-multiplier reference, V_R, regulator gate, bias good
* ------------------------------------------------------------------------
.subckt bias vdd vss en vr ib_amp ib_ring vg ok

* enable
xmeni  enb en  vdd vdd sg13_lv_pmos w=1u   l=0.13u
xmenn  enb en  vss vss sg13_lv_nmos w=0.5u l=0.13u
xmoffp pb  en  vdd vdd sg13_lv_pmos w=1u   l=0.13u
xmoffn nb  enb vss vss sg13_lv_nmos w=1u   l=0.13u

* ------------------------------------------------------------------------
* Beta multiplier
* ------------------------------------------------------------------------
* Both NMOS run in weak inversion, so I = n*Vt*ln(8)/R_s, about 10 uA.
xmp1 nb pb vdd vdd sg13_lv_pmos w=8u  l=1u ng=2
xmp2 pb pb vdd vdd sg13_lv_pmos w=8u  l=1u ng=2
xmn1 nb nb vss vss sg13_lv_nmos w=20u l=1u ng=4
xmn2 pb nb rs  vss sg13_lv_nmos w=20u l=1u ng=4 m=8       $ K = 8
xrs  rs vss vss rhigh w=1u l=5.5u                          $ R_s

* start-up
* st is pulled high while en is high until the copy in xmst2 sinks the
* loop current, so xmst1 pulls pb down only while the loop is off.
xmst0 st enb vdd vdd sg13_lv_pmos w=0.15u l=6u
xmst2 st nb  vss vss sg13_lv_nmos w=20u  l=1u ng=4
xmst3 st enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmst1 pb st  vss vss sg13_lv_nmos w=2u   l=0.5u

* ------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------
xmpa ib_amp  pb vdd vdd sg13_lv_pmos w=8u l=1u ng=2        $ 10 uA into fll_amp
xmpr ib_ring pb vdd vdd sg13_lv_pmos w=8u l=1u ng=2        $ 10 uA spare

* V_R and V_G
* xmng runs near the current density of the regulators in swcap_core, so
* vg - vr matches their V_GS and R_u sits at V_R.
xmpg vg pb vdd vdd sg13_lv_pmos w=8u  l=1u   ng=2 m=5      $ 50 uA
xmng vg vg vr  vss sg13_lv_nmos w=80u l=0.5u ng=8

* V_R is a V_GS multiplier rather than I*R. The multiplier current is PTAT
* and would carry V_R from 0.36 to 0.52 V over temperature, while the V_GS
* of xmvr at this density, times 1.38, stays within a few percent of 0.40 V.
xmvr vr xvr vss vss sg13_lv_nmos w=40u l=1.7u ng=4
xrv1 vr  xvr vss rhigh w=1u l=12.1u
xrv2 xvr vss vss rhigh w=1u l=32u

* ------------------------------------------------------------------------
* Bias good
* ------------------------------------------------------------------------
* okk falls once a copy of the current in xmvr outweighs a quarter of the
* loop current, which happens only when V_R has reached about 90% of its
* value. A ramp charged by a quarter of the loop current then delays ok
* by about 60 ns.
xmokp okk  pb  vdd vdd sg13_lv_pmos w=2u    l=1u
xmokn okk  xvr vss vss sg13_lv_nmos w=5u    l=1.7u
xmokr okk  en  vdd vdd sg13_lv_pmos w=0.5u  l=0.13u

xmrs  okrs pb  vdd  vdd sg13_lv_pmos w=2u   l=1u
xmrp  okr  okk okrs vdd sg13_lv_pmos w=1u   l=0.13u
xmrn  okr  okk okrl vss sg13_lv_nmos w=0.5u l=0.13u
xmrl  okrl okb vss  vss sg13_lv_nmos w=0.5u l=0.13u

* ok latched until en falls
* Once the FLL runs, its start-up transient kicks V_R by up to 20% at the
* slow corner, and okk would reset ok and stop fll_amp at every start.
xmrk  okr  okb vdd  vdd sg13_lv_pmos w=0.3u l=0.13u
xmrc  okr  enb vss  vss sg13_lv_nmos w=0.5u l=0.13u
xcr   okr  vss cap_cmim w=18u l=18u                        $ 0.49 pF

xmob1 okb  okr vdd vdd sg13_lv_pmos w=1u   l=0.13u
xmob2 okb  okr vss vss sg13_lv_nmos w=0.5u l=0.13u
xmob3 ok   okb vdd vdd sg13_lv_pmos w=2u   l=0.13u
xmob4 ok   okb vss vss sg13_lv_nmos w=1u   l=0.13u

.ends bias
