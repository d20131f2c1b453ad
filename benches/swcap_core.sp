swcap_core testbench
* ------------------------------------------------------------------------
* swcap_core.sp  Charge drawn by the bank and headroom
* ------------------------------------------------------------------------
* The bank is clocked open loop at a known tap8 rate. A bench source holds
* err_n at err_p, as fll_amp does, and carries the error current.

.param tap=100e6 c4=0 c3=0 c2=0 c1=1 c0=0 f8=1

* The operating point with the supplies up falls back to ngspice's
* transient operating point, because gmin and source stepping both fail
* on the floating s and r nodes of the two idle units. Nothing in the
* figures depends on it, since they are read after 400 ns of clocking.

* ------------------------------------------------------------------------
* Supply, bias and its loads
* ------------------------------------------------------------------------
vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en vr ib_amp ib_ring vg ok bias
xlok  okl ok 0 0 sg13_lv_nmos w=0.6u l=0.13u                $ fll_amp enable gate
xlamp ib_amp ib_amp 0 0 sg13_lv_nmos w=4u l=1u         $ fll_amp input mirror
xlrng ib_ring ib_ring 0 0 sg13_lv_nmos w=4u l=1u

* ------------------------------------------------------------------------
* Phase clocks, non-overlapping, 30 ps edges through 200 ohm
* ------------------------------------------------------------------------
vp1 p1s 0 pulse(0 {vdd} {0.25/tap} 30p 30p {0.45/tap-30p} {1/tap})
vp2 p2s 0 pulse(0 {vdd} {0.75/tap} 30p 30p {0.45/tap-30p} {1/tap})
rp1 p1s phi1 200
rp2 p2s phi2 200
xwp1 phi1 0 cparasitic c=10f                            $ wire estimate
xwp2 phi2 0 cparasitic c=10f                            $ wire estimate

* ------------------------------------------------------------------------
* Codes and trim 0011
* ------------------------------------------------------------------------
vk4 k4 0 {c4*vdd}
vk3 k3 0 {c3*vdd}
vk2 k2 0 {c2*vdd}
vk1 k1 0 {c1*vdd}
vk0 k0 0 {c0*vdd}
vj8 j8 0 {f8*vdd}
vhi hi 0 {vdd}
rk4 k4 coarse4 1k
rk3 k3 coarse3 1k
rk2 k2 coarse2 1k
rk1 k1 coarse1 1k
rk0 k0 coarse0 1k
rj8 j8 fine8 1k
rlo lo 0 1k
rt1 hi trim1 1k
rt0 hi trim0 1k

vddc vddc 0 {vdd}
xdut vddc 0 vg phi1 phi2 coarse4 coarse3 coarse2 coarse1 coarse0
+ fine8 lo lo lo lo lo lo lo lo lo lo lo trim1 trim0 err_p err_n swcap_core
xwvg vg 0 cparasitic c=30f                              $ wire estimate

* error current loop
eh eh 0 err_p 0 1
vmeas eh err_n 0

.save v(err_p) v(xdut.xu0.r) i(vmeas) v(vddc) i(vddc)
+ @n.xdut.xu0.xm1.nsg13_lv_nmos[ids] @n.xdut.xu1.xm1.nsg13_lv_nmos[ids]
+ @n.xdut.xu0.xm1.nsg13_lv_nmos[vds] @n.xdut.xu0.xm1.nsg13_lv_nmos[vdss]
+ @n.xdut.xu0.xm2.nsg13_lv_nmos[vds] @n.xdut.xu0.xm2.nsg13_lv_nmos[vdss]
+ @n.xdut.xu1.xm1.nsg13_lv_nmos[vds] @n.xdut.xu1.xm1.nsg13_lv_nmos[vdss]
+ @n.xdut.xu1.xm2.nsg13_lv_nmos[vds] @n.xdut.xu1.xm2.nsg13_lv_nmos[vdss]
+ @n.xdut.xu0.xmpd.nsg13_lv_pmos[vds] @n.xdut.xu0.xmpd.nsg13_lv_pmos[vdss]
+ @n.xdut.xu0.xmpo.nsg13_lv_pmos[vds] @n.xdut.xu0.xmpo.nsg13_lv_pmos[vdss]
+ v(xdut.xu2.s) v(xdut.xu0.s) v(vr)

.control
set num_threads=1
option method=trap

* ------------------------------------------------------------------------
* Two codes: coarse 2 fine 256 at 800 MHz, coarse 9 fine 256 at 400 MHz
* ------------------------------------------------------------------------
let margin_min = 1
foreach point 800 400
  if $point = 400
    alterparam tap=50e6
    alterparam c3=1
    alterparam c1=0
    alterparam c0=1
    reset
  end
  tran 20p 600n
  meas tran i_m1a avg @n.xdut.xu0.xm1.nsg13_lv_nmos[ids] from=400n to=600n
  meas tran i_m1b avg @n.xdut.xu1.xm1.nsg13_lv_nmos[ids] from=400n to=600n
  meas tran v_r avg v(xdut.xu0.r) from=400n to=600n
  meas tran i_err avg i(vmeas) from=400n to=600n
  meas tran i_core avg i(vddc) from=400n to=600n
  let m1a = @n.xdut.xu0.xm1.nsg13_lv_nmos[vds] - @n.xdut.xu0.xm1.nsg13_lv_nmos[vdss]
  let m2a = @n.xdut.xu0.xm2.nsg13_lv_nmos[vds] - @n.xdut.xu0.xm2.nsg13_lv_nmos[vdss]
  let m1b = @n.xdut.xu1.xm1.nsg13_lv_nmos[vds] - @n.xdut.xu1.xm1.nsg13_lv_nmos[vdss]
  let m2b = @n.xdut.xu1.xm2.nsg13_lv_nmos[vds] - @n.xdut.xu1.xm2.nsg13_lv_nmos[vdss]
  let mpd = @n.xdut.xu0.xmpd.nsg13_lv_pmos[vds] - @n.xdut.xu0.xmpd.nsg13_lv_pmos[vdss]
  let mpo = @n.xdut.xu0.xmpo.nsg13_lv_pmos[vds] - @n.xdut.xu0.xmpo.nsg13_lv_pmos[vdss]
  meas tran s_m1a min m1a from=400n to=600n
  meas tran s_m2a min m2a from=400n to=600n
  meas tran s_m1b min m1b from=400n to=600n
  meas tran s_m2b min m2b from=400n to=600n
  meas tran s_mpd min mpd from=400n to=600n
  meas tran s_mpo min mpo from=400n to=600n
  meas tran v_idle avg v(xdut.xu2.s) from=400n to=600n
  meas tran v_bias avg v(vr) from=400n to=600n
  meas tran v_idle_end avg v(xdut.xu2.s) from=580n to=600n

* design bank of two units at this code
  if $point = 800
    let c_sub = 1.67e-12 + 2*0.60e-12 + 256*2.5e-15
  else
    let c_sub = 1.67e-12 + 9*0.60e-12 + 256*2.5e-15
  end
  let f_osc = $point*1e6
  let i_draw = i_m1a + i_m1b
  let i_ideal = 2*c_sub*v_r*f_osc/8
  let k = i_draw/i_ideal
  let i_draw_ua = i_draw*1e6
  let i_ideal_ua = i_ideal*1e6
  let i_err_ua = i_err*1e6
  echo "i_{$point}_ua = $&i_draw_ua"
  echo "i_ideal_{$point}_ua = $&i_ideal_ua"
  echo "k_{$point} = $&k"
  echo "i_err_{$point}_ua = $&i_err_ua"
  let power_uw = -i_core*v(vddc)[0]*1e6
  echo "power_{$point}_uw = $&power_uw"
  let point_margin = vector(6)
  let point_margin[0] = s_m1a
  let point_margin[1] = s_m2a
  let point_margin[2] = s_m1b
  let point_margin[3] = s_m2b
  let point_margin[4] = s_mpd
  let point_margin[5] = s_mpo
  let least = vecmin(point_margin)
  if least < margin_min
    let const.margin_min = least
  end
end

* idle reservoir against V_R, held by its own unit
let idle_mv = (v_idle - v_bias)*1e3
echo "idle_s_minus_vr_mv = $&idle_mv"

* least vds - vdsat over M1, M2, the mirror diode and its copy
let margin_mv = margin_min*1e3
echo "sat_margin_min_mv = $&margin_mv"
echo "v_r_v = $&v_r"
.endc
.end
