* ------------------------------------------------------------------------
* dco.sp  Ring, dividers and switched-capacitor FLL
* ------------------------------------------------------------------------
.subckt dco vdd vss en rsel1 rsel0
+ coarse4 coarse3 coarse2 coarse1 coarse0
+ fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dsm
+ trim3 trim2 trim1 trim0 osc div2 div2b tap8 vctl

* reference and bias
xbias vdd vss en vr ib_amp ib_ring vg ok bias

* oscillator and dividers
xring   vdd vss vctl rsel1 rsel0 osc ring
xdiv2   vdd vss osc div2 div2b div2
xtapdiv vdd vss div2 tap8 tapdiv
xphase  vdd vss tap8 phi1 phi2 sc_phase

* frequency-locked loop
xcore vdd vss vg phi1 phi2 coarse4 coarse3 coarse2 coarse1 coarse0
+ fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dsm
+ trim3 trim2 trim1 trim0 err_p err_n swcap_core
xamp  vdd vss err_p err_n vctl ib_amp en ok trim3 trim2 trim1 trim0 fll_amp

* ib_ring is a spare output, loaded as the ring's bias input would be
xlrng ib_ring ib_ring vss vss sg13_lv_nmos w=4u l=1u

* wire estimates
xwosc  osc   vss cparasitic c=8f      $ ring to dividers, about 80 um
xwdiv2 div2  vss cparasitic c=2f      $ div2 to tapdiv, about 20 um
xwtap  tap8  vss cparasitic c=10f     $ tapdiv to phase generator
xwphi1 phi1  vss cparasitic c=20f     $ phase lines across four trim units
xwphi2 phi2  vss cparasitic c=20f
xwvctl vctl  vss cparasitic c=10f     $ amplifier to ring
xwerr  err_n vss cparasitic c=10f     $ mirror to amplifier
xwref  err_p vss cparasitic c=10f
xwvg   vg    vss cparasitic c=30f     $ regulator gates across four units
xwok   ok    vss cparasitic c=5f

.ends dco
