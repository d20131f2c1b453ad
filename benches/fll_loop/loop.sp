Suitra fll_loop bench: FLL loop gain, linearised, broken at vctl
* ------------------------------------------------------------------------
* loop.sp  Loop gain of the FLL at m = 1, 2 and 4
* ------------------------------------------------------------------------
* A design bench, not a product netlist. The phase clocks are held low and
* each enabled reservoir feeds a behavioural bank: a conductance that draws
* V_S times the bank's mean conductance, scaled by exp(K (vctl - v0)) for
* the ring's measured relative gain K. The loop is broken at vctl by a
* series source, and the tap8 hold is added by the measurement.
.include @HEADER@
.include @NETLIST@

.param t3=0 t2=0 t1=1 t0=1

vdd vdd 0 {vdd}
ven en 0 {vdd}
vt3 trim3 0 {t3*vdd}
vt2 trim2 0 {t2*vdd}
vt1 trim1 0 {t1*vdd}
vt0 trim0 0 {t0*vdd}

xbias vdd 0 en vr ib_amp ib_ring vg ok bias
xlrng ib_ring ib_ring 0 0 sg13_lv_nmos w=4u l=1u
xcore vdd 0 vg 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ trim3 trim2 trim1 trim0 err_p err_n swcap_core
xamp vdd 0 err_p err_n out ib_amp en ok trim3 trim2 trim1 trim0 fll_amp

* banks, 1/(0.75 R_u) each at the law's operating point
b0 xcore.xu0.s 0 i = {t0}*v(xcore.xu0.s)/@R_BANK@*exp(@KVCO@*(v(vring)-@V0@))
b1 xcore.xu1.s 0 i = {t1}*v(xcore.xu1.s)/@R_BANK@*exp(@KVCO@*(v(vring)-@V0@))
b2 xcore.xu2.s 0 i = {t2}*v(xcore.xu2.s)/@R_BANK@*exp(@KVCO@*(v(vring)-@V0@))
b3 xcore.xu3.s 0 i = {t3}*v(xcore.xu3.s)/@R_BANK@*exp(@KVCO@*(v(vring)-@V0@))

* loop break and the ring's control transconductor as load
vinj vring out dc 0 ac 1
xlring vgpl vring sgml 0 sg13_lv_nmos w=8u l=0.5u ng=2
xlrdeg sgml 0 0 rhigh w=1u l=2u
xlrdio vgpl vgpl vdd vdd sg13_lv_pmos w=4u l=0.26u ng=4
xwvctl vring 0 cparasitic c=10f

* corner scale: a unit resistor at V_R and a reservoir
vrt rt 0 dc 0.4
xrt rt 0 0 rppd w=2u l=32.75u
vct ct 0 dc 0 ac 1
xct ct 0 cap_cmim w=100u l=100u m=2

.control
set num_threads=1
* A 1 Tohm shunt on every node lets the operating point converge at the
* slow corner, where gmin stepping and the transient fallback both failed.
option rshunt=1e12
set wr_singlescale
set wr_vecnames
ac lin 1 1e6 1e6
let c_s = mag(i(vct))/(2*pi*1e6)
set c_s = "$&c_s"
echo "c_s = $c_s"
foreach m 1 2 4
  alterparam t1 = 0
  alterparam t2 = 0
  alterparam t3 = 0
  if $m > 1
    alterparam t1 = 1
  end
  if $m > 2
    alterparam t2 = 1
    alterparam t3 = 1
  end
  reset
  op
  let gm_m1 = @n.xcore.xu0.xm1.nsg13_lv_nmos[gm]
  let v_ctl = v(vring)
  let v_s = v(xcore.xu0.s)
  let r_unit = -0.4/i(vrt)
  let pole = gm_m1/(2*pi*$c_s)
  echo "gm_m1_m$m = $&gm_m1"
  echo "vctl_m$m = $&v_ctl"
  echo "v_s_m$m = $&v_s"
  echo "r_unit_m$m = $&r_unit"
  echo "reservoir_pole_m$m = $&pole"
  ac dec 40 1e4 1e8
  let loop = -v(out)/v(vring)
  let gain_db = db(loop)
  let phase_deg = 180*cph(loop)/pi
  wrdata loop_m$m gain_db phase_deg
end
.endc
.end
