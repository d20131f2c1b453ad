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
* Every device is cascoded, because an uncascoded xmp1 and xmn2 have drains
* that follow vdd and moved V_R 0.1 to 0.17% per 1% of supply. The cascode
* gates sit an I*R drop from the mirror gates, a PTAT margin that follows
* the weak-inversion saturation voltage and fits 1.14 V at the slow corner.
xmp1  pa1 pb  vdd vdd sg13_lv_pmos w=8u  l=1u ng=2
xmpc1 vcn vcp pa1 vdd sg13_lv_pmos w=16u l=1u ng=2
xrn   vcn nb  vss rhigh w=1u l=8.25u                    $ R_n = 1.5 R_s
xmnc1 nb  vcn na1 vss sg13_lv_nmos w=20u l=1u ng=4
xmn1  na1 nb  vss vss sg13_lv_nmos w=20u l=1u ng=4

xmp2  pa2 pb  vdd vdd sg13_lv_pmos w=8u  l=1u ng=2
xmpc2 pb  vcp pa2 vdd sg13_lv_pmos w=16u l=1u ng=2
xrc   pb  vcp vss rhigh w=1u l=13.75u                   $ R_c = 2.5 R_s, lifts xmp2 clear of triode
xmnc2 vcp vcr na2 vss sg13_lv_nmos w=20u l=1u ng=2      $ small gate, so vcr charges fast at start
xmn2  na2 nb  rs  vss sg13_lv_nmos w=20u l=1u ng=4 m=8  $ K = 8
xrs   rs  vss vss rhigh w=1u l=5.5u                     $ R_s

* regulated cascode
* xmnc2 takes the whole supply swing of its branch, and an lv NMOS cascode
* gains only about 40 in weak inversion, so xmua holds its source.
xmua  vcr na2 vss vss sg13_lv_nmos w=5u  l=1u           $ twice xmn1's density
xmup  pa6 pb  vdd vdd sg13_lv_pmos w=4u  l=1u           $ I/2
xmuc  vcr vcp pa6 vdd sg13_lv_pmos w=8u  l=1u

* start-up
* st is pulled high while en is high until the copy in xmst2 sinks the
* loop current, so xmst1 and xmst4 pull pb and vcp down only while the
* loop is off. Their sources sit on R_s, which holds them off once it runs.
xmst0 st  enb vdd vdd sg13_lv_pmos w=0.15u l=6u
xmst2 st  nb  vss vss sg13_lv_nmos w=20u   l=1u ng=4
xmst3 st  enb vss vss sg13_lv_nmos w=0.5u  l=0.13u
xmst1 pb  st  rs  vss sg13_lv_nmos w=2u    l=0.5u
xmst4 vcp st  rs  vss sg13_lv_nmos w=2u    l=0.5u

* ------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------
xmpa  pa3     pb  vdd vdd sg13_lv_pmos w=8u  l=1u ng=2      $ 10 uA into fll_amp
xmpac ib_amp  vcp pa3 vdd sg13_lv_pmos w=16u l=1u ng=2
xmpr  pa4     pb  vdd vdd sg13_lv_pmos w=8u  l=1u ng=2      $ 10 uA spare
xmprc ib_ring vcp pa4 vdd sg13_lv_pmos w=16u l=1u ng=2

* V_R and V_G
* xmng runs near the current density of the regulators in swcap_core, so
* vg - vr matches their V_GS and R_u sits at V_R.
xmpg  pa5 pb  vdd vdd sg13_lv_pmos w=8u  l=1u ng=2 m=5  $ 50 uA
xmpgc vg  vcp pa5 vdd sg13_lv_pmos w=16u l=1u ng=2 m=5
xmng  vg  vg  vr  vss sg13_lv_nmos w=80u l=0.5u ng=8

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
