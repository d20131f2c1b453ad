Suitra dco bench: ring frequency against vctl at the corner
* ------------------------------------------------------------------------
* ring.sp  Ring and dividers with vctl from a source
* ------------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@

* ------------------------------------------------------------------------
* Supply, vctl and rsel
* ------------------------------------------------------------------------
vdd vdd 0 {vdd}
@SOURCES@

* ------------------------------------------------------------------------
* Ring, dividers and their loads, as in the DCO and the DCO bench
* ------------------------------------------------------------------------
xring   vdd 0 vctl rsel1 rsel0 osc ring
xdiv2   vdd 0 osc div2 div2b div2
xtapdiv vdd 0 div2 tap8 tapdiv
xphase  vdd 0 tap8 phi1 phi2 sc_phase
xwosc  osc   0 cparasitic c=8f
xwdiv2 div2  0 cparasitic c=2f
xwtap  tap8  0 cparasitic c=10f
xwphi1 phi1  0 cparasitic c=20f
xwphi2 phi2  0 cparasitic c=20f

xlop osc_b  osc   vdd vdd sg13_lv_pmos w=2u   l=0.13u
xlon osc_b  osc   0   0   sg13_lv_nmos w=1u   l=0.13u
xlrp osc_r  osc   vdd vdd sg13_lv_pmos w=2u   l=0.13u
xlrn osc_r  osc   0   0   sg13_lv_nmos w=3u   l=0.13u
xlap div2_b div2  vdd vdd sg13_lv_pmos w=1u   l=0.13u
xlan div2_b div2  0   0   sg13_lv_nmos w=0.5u l=0.13u
xlbp div2bb div2b vdd vdd sg13_lv_pmos w=1u   l=0.13u
xlbn div2bb div2b 0   0   sg13_lv_nmos w=0.5u l=0.13u
xltp tap_b  tap8  vdd vdd sg13_lv_pmos w=1u   l=0.13u
xltn tap_b  tap8  0   0   sg13_lv_nmos w=0.5u l=0.13u
xlwa div2  0 cparasitic c=3f
xlwb div2b 0 cparasitic c=3f

.control
set num_threads=1
option method=trap
option rshunt=1e9
tran @STEP@ @STOP@ 0 @STEP@
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata ring.txt v(osc)
.endc
.end
