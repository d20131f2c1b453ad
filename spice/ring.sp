* ------------------------------------------------------------------------
* ring.sp  Three-stage current-starved ring oscillator
* ------------------------------------------------------------------------

.subckt ring vdd vss vctl rsel1 rsel0 osc

* ------------------------------------------------------------------------
* Starve bias
* ------------------------------------------------------------------------
* vctl sets a current in xgm, and the diode at vdd turns it into vgp, so
* V_SG of the starve devices does not move with the supply. xrcomp feeds
* the degeneration a current that rises with vdd, so the starve current
* falls slightly with the supply and offsets the inverters' own pushing.
xgm    vgp  vctl sgm  vss sg13_lv_nmos w=8u l=0.5u ng=2   $ degenerated, gain set mostly by xrdeg
xrdeg  sgm  vss  vss  rhigh w=1u l=2u                     $ 2.7 kohm
xrcomp vdd  sgm  vss  rhigh w=1u l=20u                    $ 27 kohm, ratio sets the offset
xdiop  vgp  vgp  vdd  vdd sg13_lv_pmos w=2u l=0.26u ng=2  $ half a unit, room for 1 GHz at slow
xcgp   vdd  vgp  cap_cmim w=8u l=8u                       $ 96 fF, settles within ns

* NMOS side, a copy of the same current
xrepp  vgn  vgp  vdd  vdd sg13_lv_pmos w=2u l=0.26u ng=2
xrepn  vgn  vgn  vss  vss sg13_lv_nmos w=1u l=0.26u
xcgn   vgn  vss  cap_cmim w=5.8u l=5.8u                   $ 50 fF

* ------------------------------------------------------------------------
* Range select
* ------------------------------------------------------------------------
xselp1 rsel1b rsel1 vdd vdd sg13_lv_pmos w=0.3u  l=0.13u
xseln1 rsel1b rsel1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xselp0 rsel0b rsel0 vdd vdd sg13_lv_pmos w=0.3u  l=0.13u
xseln0 rsel0b rsel0 vss vss sg13_lv_nmos w=0.15u l=0.13u

* ------------------------------------------------------------------------
* Stage 1
* ------------------------------------------------------------------------
* inverter at twice minimum length for flicker
xinvp1  n1 n3 pv1 vdd sg13_lv_pmos w=8u   l=0.26u ng=4
xinvn1  n1 n3 nv1 vss sg13_lv_nmos w=4u   l=0.26u ng=2
* The keepers hold the loop gain above one where vctl turns the starve
* devices nearly off, and they alone run the ring at vctl = 0. At half
* this width the first cut settled to its midpoint and osc stopped.
xkeep1  n1 n3 vdd vdd sg13_lv_pmos w=0.8u l=0.5u
xkeen1  n1 n3 vss vss sg13_lv_nmos w=0.4u l=0.5u

* Starve unit of 4/2 um. The 1.2 units always on plus 0.5 and 1.0 on the
* select bits step the bands by about 1.2 in frequency at equal vctl.
* starve base, 1.2 units
xstp1   pv1 vgp vdd vdd sg13_lv_pmos w=4.8u l=0.26u ng=4
xstn1   nv1 vgn vss vss sg13_lv_nmos w=2.4u l=0.26u ng=2

* starve on rsel0, 0.5 units, switches at minimum length for a small drop
xstp1a  pa1 vgp    vdd vdd sg13_lv_pmos w=2u l=0.26u ng=2
xswp1a  pv1 rsel0b pa1 vdd sg13_lv_pmos w=2u l=0.13u ng=2
xstn1a  na1 vgn    vss vss sg13_lv_nmos w=1u l=0.26u
xswn1a  nv1 rsel0  na1 vss sg13_lv_nmos w=1u l=0.13u

* starve on rsel1, 1.0 unit
xstp1b  pb1 vgp    vdd vdd sg13_lv_pmos w=4u l=0.26u ng=4
xswp1b  pv1 rsel1b pb1 vdd sg13_lv_pmos w=4u l=0.13u ng=4
xstn1b  nb1 vgn    vss vss sg13_lv_nmos w=2u l=0.26u ng=2
xswn1b  nv1 rsel1  nb1 vss sg13_lv_nmos w=2u l=0.13u ng=2

* ------------------------------------------------------------------------
* Stage 2
* ------------------------------------------------------------------------
xinvp2  n2 n1 pv2 vdd sg13_lv_pmos w=8u   l=0.26u ng=4
xinvn2  n2 n1 nv2 vss sg13_lv_nmos w=4u   l=0.26u ng=2
xkeep2  n2 n1 vdd vdd sg13_lv_pmos w=0.8u l=0.5u
xkeen2  n2 n1 vss vss sg13_lv_nmos w=0.4u l=0.5u

* starve base, 1.2 units
xstp2   pv2 vgp vdd vdd sg13_lv_pmos w=4.8u l=0.26u ng=4
xstn2   nv2 vgn vss vss sg13_lv_nmos w=2.4u l=0.26u ng=2

* starve on rsel0, 0.5 units
xstp2a  pa2 vgp    vdd vdd sg13_lv_pmos w=2u l=0.26u ng=2
xswp2a  pv2 rsel0b pa2 vdd sg13_lv_pmos w=2u l=0.13u ng=2
xstn2a  na2 vgn    vss vss sg13_lv_nmos w=1u l=0.26u
xswn2a  nv2 rsel0  na2 vss sg13_lv_nmos w=1u l=0.13u

* starve on rsel1, 1.0 unit
xstp2b  pb2 vgp    vdd vdd sg13_lv_pmos w=4u l=0.26u ng=4
xswp2b  pv2 rsel1b pb2 vdd sg13_lv_pmos w=4u l=0.13u ng=4
xstn2b  nb2 vgn    vss vss sg13_lv_nmos w=2u l=0.26u ng=2
xswn2b  nv2 rsel1  nb2 vss sg13_lv_nmos w=2u l=0.13u ng=2

* ------------------------------------------------------------------------
* Stage 3
* ------------------------------------------------------------------------
xinvp3  n3 n2 pv3 vdd sg13_lv_pmos w=8u   l=0.26u ng=4
xinvn3  n3 n2 nv3 vss sg13_lv_nmos w=4u   l=0.26u ng=2
xkeep3  n3 n2 vdd vdd sg13_lv_pmos w=0.8u l=0.5u
xkeen3  n3 n2 vss vss sg13_lv_nmos w=0.4u l=0.5u

* starve base, 1.2 units
xstp3   pv3 vgp vdd vdd sg13_lv_pmos w=4.8u l=0.26u ng=4
xstn3   nv3 vgn vss vss sg13_lv_nmos w=2.4u l=0.26u ng=2

* starve on rsel0, 0.5 units
xstp3a  pa3 vgp    vdd vdd sg13_lv_pmos w=2u l=0.26u ng=2
xswp3a  pv3 rsel0b pa3 vdd sg13_lv_pmos w=2u l=0.13u ng=2
xstn3a  na3 vgn    vss vss sg13_lv_nmos w=1u l=0.26u
xswn3a  nv3 rsel0  na3 vss sg13_lv_nmos w=1u l=0.13u

* starve on rsel1, 1.0 unit
xstp3b  pb3 vgp    vdd vdd sg13_lv_pmos w=4u l=0.26u ng=4
xswp3b  pv3 rsel1b pb3 vdd sg13_lv_pmos w=4u l=0.13u ng=4
xstn3b  nb3 vgn    vss vss sg13_lv_nmos w=2u l=0.26u ng=2
xswn3b  nv3 rsel1  nb3 vss sg13_lv_nmos w=2u l=0.13u ng=2

* ------------------------------------------------------------------------
* Level restore and output
* ------------------------------------------------------------------------
* Every ring node carries the same restoring inverter so the three stages
* are loaded alike. Only the one on n3 drives the output inverter.
xrstp3 rst3 n3 vdd vdd sg13_lv_pmos w=1u   l=0.13u
xrstn3 rst3 n3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xrstp1 rst1 n1 vdd vdd sg13_lv_pmos w=1u   l=0.13u
xrstn1 rst1 n1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xrstp2 rst2 n2 vdd vdd sg13_lv_pmos w=1u   l=0.13u
xrstn2 rst2 n2 vss vss sg13_lv_nmos w=0.5u l=0.13u

* output inverter sized for div2, the fb retime flip-flop and outbuf
xoutp  osc rst3 vdd vdd sg13_lv_pmos w=3u   l=0.13u ng=2
xoutn  osc rst3 vss vss sg13_lv_nmos w=1.5u l=0.13u

.ends ring
