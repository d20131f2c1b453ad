core fine-step development deck: settled frequency of three fine codes at m = 2
* ------------------------------------------------------------------------
* core_fine.sp  Fine step of the core from its error current
* ------------------------------------------------------------------------
.include spice/bias.sp
.include spice/sc_phase.sp
.include spice/swcap_core.sp

* tap8 rates in Hz, codes in LSB
.param tap=100e6 coarse=2 fine=256 span=16
.param f_one=101e6 f_two=99e6
.param n_on=40 n_seg=24 n_win=8 td=20n
.csparam f_one={f_one} f_two={f_two} coarse={coarse} fine={fine} span={span}
.csparam n_on={n_on} n_seg={n_seg} n_win={n_win} td={td} vdd={vdd}

* segment code switch times, each on a falling tap8 edge
.param t_1={td + (n_on + 0.5)/tap + 30p}
.param t_2={t_1 + n_seg/tap}
.param c_0={fine} c_1={fine + span} c_2={fine - span}

* ------------------------------------------------------------------------
* Supply, bias and its loads
* ------------------------------------------------------------------------
* The supply ramps from 0 V, so the operating point is the unpowered chip
* and converges at every corner.
vdd vdd 0 pwl(0 0 {td/2} {vdd})
ven en 0 pwl(0 0 {td/2} {vdd})
xbias vdd 0 en vr ib_amp ib_ring vg ok bias
xlok  okl ok 0 0 sg13_lv_nmos w=0.6u l=0.13u                $ fll_amp enable gate
xlamp ib_amp ib_amp 0 0 sg13_lv_nmos w=4u l=1u              $ fll_amp input mirror
xlrng ib_ring ib_ring 0 0 sg13_lv_nmos w=4u l=1u
xwvg  vg 0 cparasitic c=30f                                 $ wire estimate

* ------------------------------------------------------------------------
* tap8 from a clock source through the tapdiv output stage
* ------------------------------------------------------------------------
vtap ts 0 pulse(0 {vdd} {td} 30p 30p {0.5/tap - 30p} {1/tap})
rtap ts tin 200
xd1p tinb tin  vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xd1n tinb tin  0   0   sg13_lv_nmos w=0.3u l=0.13u
xd2p tap8 tinb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xd2n tap8 tinb 0   0   sg13_lv_nmos w=0.6u l=0.13u
xwtap tap8 0 cparasitic c=10f                               $ wire estimate

xphase vdd 0 tap8 phi1 phi2 sc_phase
xwp1 phi1 0 cparasitic c=20f                                $ phase lines over four units
xwp2 phi2 0 cparasitic c=20f

* ------------------------------------------------------------------------
* Codes, trim 0011, dsm low
* ------------------------------------------------------------------------
vk4 k4 0 pwl(0 0 {td/2} {vdd*(floor(coarse/16) - 2*floor(coarse/32))})
vk3 k3 0 pwl(0 0 {td/2} {vdd*(floor(coarse/8) - 2*floor(coarse/16))})
vk2 k2 0 pwl(0 0 {td/2} {vdd*(floor(coarse/4) - 2*floor(coarse/8))})
vk1 k1 0 pwl(0 0 {td/2} {vdd*(floor(coarse/2) - 2*floor(coarse/4))})
vk0 k0 0 pwl(0 0 {td/2} {vdd*(coarse - 2*floor(coarse/2))})
rk4 k4 coarse4 1k
rk3 k3 coarse3 1k
rk2 k2 coarse2 1k
rk1 k1 coarse1 1k
rk0 k0 coarse0 1k

vj8 j8 0 pwl(0 0 {td/2} {vdd*(floor(c_0/256) - 2*floor(c_0/512))} {t_1} {vdd*(floor(c_0/256) - 2*floor(c_0/512))}
+ {t_1 + 30p} {vdd*(floor(c_1/256) - 2*floor(c_1/512))} {t_2} {vdd*(floor(c_1/256) - 2*floor(c_1/512))}
+ {t_2 + 30p} {vdd*(floor(c_2/256) - 2*floor(c_2/512))})
vj7 j7 0 pwl(0 0 {td/2} {vdd*(floor(c_0/128) - 2*floor(c_0/256))} {t_1} {vdd*(floor(c_0/128) - 2*floor(c_0/256))}
+ {t_1 + 30p} {vdd*(floor(c_1/128) - 2*floor(c_1/256))} {t_2} {vdd*(floor(c_1/128) - 2*floor(c_1/256))}
+ {t_2 + 30p} {vdd*(floor(c_2/128) - 2*floor(c_2/256))})
vj6 j6 0 pwl(0 0 {td/2} {vdd*(floor(c_0/64) - 2*floor(c_0/128))} {t_1} {vdd*(floor(c_0/64) - 2*floor(c_0/128))}
+ {t_1 + 30p} {vdd*(floor(c_1/64) - 2*floor(c_1/128))} {t_2} {vdd*(floor(c_1/64) - 2*floor(c_1/128))}
+ {t_2 + 30p} {vdd*(floor(c_2/64) - 2*floor(c_2/128))})
vj5 j5 0 pwl(0 0 {td/2} {vdd*(floor(c_0/32) - 2*floor(c_0/64))} {t_1} {vdd*(floor(c_0/32) - 2*floor(c_0/64))}
+ {t_1 + 30p} {vdd*(floor(c_1/32) - 2*floor(c_1/64))} {t_2} {vdd*(floor(c_1/32) - 2*floor(c_1/64))}
+ {t_2 + 30p} {vdd*(floor(c_2/32) - 2*floor(c_2/64))})
vj4 j4 0 pwl(0 0 {td/2} {vdd*(floor(c_0/16) - 2*floor(c_0/32))} {t_1} {vdd*(floor(c_0/16) - 2*floor(c_0/32))}
+ {t_1 + 30p} {vdd*(floor(c_1/16) - 2*floor(c_1/32))} {t_2} {vdd*(floor(c_1/16) - 2*floor(c_1/32))}
+ {t_2 + 30p} {vdd*(floor(c_2/16) - 2*floor(c_2/32))})
vj3 j3 0 pwl(0 0 {td/2} {vdd*(floor(c_0/8) - 2*floor(c_0/16))} {t_1} {vdd*(floor(c_0/8) - 2*floor(c_0/16))}
+ {t_1 + 30p} {vdd*(floor(c_1/8) - 2*floor(c_1/16))} {t_2} {vdd*(floor(c_1/8) - 2*floor(c_1/16))}
+ {t_2 + 30p} {vdd*(floor(c_2/8) - 2*floor(c_2/16))})
vj2 j2 0 pwl(0 0 {td/2} {vdd*(floor(c_0/4) - 2*floor(c_0/8))} {t_1} {vdd*(floor(c_0/4) - 2*floor(c_0/8))}
+ {t_1 + 30p} {vdd*(floor(c_1/4) - 2*floor(c_1/8))} {t_2} {vdd*(floor(c_1/4) - 2*floor(c_1/8))}
+ {t_2 + 30p} {vdd*(floor(c_2/4) - 2*floor(c_2/8))})
vj1 j1 0 pwl(0 0 {td/2} {vdd*(floor(c_0/2) - 2*floor(c_0/4))} {t_1} {vdd*(floor(c_0/2) - 2*floor(c_0/4))}
+ {t_1 + 30p} {vdd*(floor(c_1/2) - 2*floor(c_1/4))} {t_2} {vdd*(floor(c_1/2) - 2*floor(c_1/4))}
+ {t_2 + 30p} {vdd*(floor(c_2/2) - 2*floor(c_2/4))})
vj0 j0 0 pwl(0 0 {td/2} {vdd*(c_0 - 2*floor(c_0/2))} {t_1} {vdd*(c_0 - 2*floor(c_0/2))}
+ {t_1 + 30p} {vdd*(c_1 - 2*floor(c_1/2))} {t_2} {vdd*(c_1 - 2*floor(c_1/2))}
+ {t_2 + 30p} {vdd*(c_2 - 2*floor(c_2/2))})
rj8 j8 fine8 1k
rj7 j7 fine7 1k
rj6 j6 fine6 1k
rj5 j5 fine5 1k
rj4 j4 fine4 1k
rj3 j3 fine3 1k
rj2 j2 fine2 1k
rj1 j1 fine1 1k
rj0 j0 fine0 1k

vhi hi 0 pwl(0 0 {td/2} {vdd})
rlo lo 0 1k
rt1 hi trim1 1k
rt0 hi trim0 1k

* ------------------------------------------------------------------------
* Core, err_n held at err_p through the measuring source
* ------------------------------------------------------------------------
xdut vdd 0 vg phi1 phi2 coarse4 coarse3 coarse2 coarse1 coarse0
+ fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 lo
+ lo lo trim1 trim0 err_p err_n swcap_core
xwerr err_n 0 cparasitic c=10f                              $ mirror to amplifier
xwref err_p 0 cparasitic c=10f

eh eh 0 err_p 0 1
vmeas eh err_n 0

* corner scale, as the dco bench reads it
vrt rt 0 dc 0.4 ac 0
xrt rt 0 0 rppd w=2u l=24.45u
vct ct 0 dc 0 ac 1
xct ct 0 cap_cmim w=19.9u l=19.9u

.save v(tap8) i(vmeas) v(err_p) v(vr) i(vrt) i(vct)
+ v(xdut.xu0.bus) v(xdut.xu0.s) v(xdut.xu0.r) v(xdut.xu0.p1u) v(xdut.xu0.p2u)
+ @n.xdut.xu0.xm1.nsg13_lv_nmos[ids] @n.xdut.xu1.xm1.nsg13_lv_nmos[ids]
+ @n.xdut.xu0.xm2.nsg13_lv_nmos[ids] @n.xdut.xu1.xm2.nsg13_lv_nmos[ids]

.control
set num_threads=1
option method=trap

* ------------------------------------------------------------------------
* Corner scale
* ------------------------------------------------------------------------
* Values go to the const plot, which every later plot can read.
let r_unit = 0
let c_scale = 0
op
let const.r_unit = -0.4/i(vrt)
ac lin 1 1e6 1e6
let const.c_scale = mag(i(vct))/(2*pi*1e6)/0.6e-12
setplot const

* ------------------------------------------------------------------------
* Two tap8 rates, three codes each
* ------------------------------------------------------------------------
let rate = vector(2)
let rate[0] = f_one
let rate[1] = f_two
let i_err  = vector(6)
let drift  = vector(6)
let q_unit = vector(6)
let v_top  = vector(6)
let v_foot = vector(6)
let v_res  = vector(6)
let v_ru   = vector(6)
let i_ru   = vector(6)
let good   = vector(6)*0
let mid = vdd/2

let r = 0
while r < 2
  let x = rate[r]
  alterparam tap = $&x
  reset
  let t_stop = td + (n_on + 2*n_seg + 0.5)/x + 60e-12
  tran 20p $&t_stop

  let s = 0
  while s < 3
    let j = 3*r + s
    let t_cut = td + (n_on + s*n_seg + 0.5)/x + 30e-12
    let t_from = t_cut - (n_win + 0.75)/x
    let e0 = 0
    let e4 = 0
    let e8 = 0
    let n_half = n_win/2 + 1
    let n_end = n_win + 1
    meas tran e0 when v(tap8)=$&mid rise=1 td=$&t_from
    meas tran e4 when v(tap8)=$&mid rise=$&n_half td=$&t_from
    meas tran e8 when v(tap8)=$&mid rise=$&n_end td=$&t_from
    if e0 > 0
      if e8 < t_cut
        meas tran ia avg i(vmeas) from=$&e0 to=$&e4
        meas tran ib avg i(vmeas) from=$&e4 to=$&e8
        meas tran im1 avg @n.xdut.xu0.xm1.nsg13_lv_nmos[ids] from=$&e0 to=$&e8
        meas tran im2 avg @n.xdut.xu0.xm2.nsg13_lv_nmos[ids] from=$&e0 to=$&e8
        meas tran vru avg v(xdut.xu0.r) from=$&e0 to=$&e8
        let i_err[j] = (ia + ib)/2
        let drift[j] = ib - ia
        let q_unit[j] = im1*(e8 - e0)/n_win
        let i_ru[j] = im2
        let v_ru[j] = vru

        * bus at the end of phi1 and of phi2, reservoir as phi1 opens
        let k = 1
        let sum_top = 0
        let sum_foot = 0
        let sum_res = 0
        while k <= n_win
          meas tran vt find v(xdut.xu0.bus) when v(xdut.xu0.p1u)=$&mid fall=$&k td=$&e0
          meas tran vf find v(xdut.xu0.bus) when v(xdut.xu0.p2u)=$&mid fall=$&k td=$&e0
          meas tran vs find v(xdut.xu0.s) when v(xdut.xu0.p1u)=$&mid rise=$&k td=$&e0
          let sum_top = sum_top + vt
          let sum_foot = sum_foot + vf
          let sum_res = sum_res + vs
          let k = k + 1
        end
        let v_top[j] = sum_top/n_win
        let v_foot[j] = sum_foot/n_win
        let v_res[j] = sum_res/n_win
        let good[j] = 1
      end
    end
    let s = s + 1
  end

  * settling trace in blocks of four periods, first rate only
  if r = 0
    let t = td
    let n = 0
    while n < (n_on + 2*n_seg)/4 - 1
      meas tran ta when v(tap8)=$&mid rise=1 td=$&t
      meas tran tb when v(tap8)=$&mid rise=5 td=$&t
      meas tran ib avg i(vmeas) from=$&ta to=$&tb
      let ibu = ib*1e6
      echo "trace $&n: $&ibu uA"
      let t = t + 4/x
      let n = n + 1
    end
  end
  let r = r + 1
end

* ------------------------------------------------------------------------
* Settle check
* ------------------------------------------------------------------------
* A window counts when its halves agree within 0.5% of the error current
* that the 2 span LSB step moves, which is 0.5% of the step itself.
let s = 0
while s < 6
  let r = floor(s/3)
  let i_step = abs(i_err[3*r + 2] - i_err[3*r + 1])
  if abs(drift[s]) > 0.005*i_step
    let good[s] = 0
  end
  let s = s + 1
end

* ------------------------------------------------------------------------
* Settled frequencies and fine step
* ------------------------------------------------------------------------
* Each code's zero of the error current lies on the line through its two
* rates. The step is read from +span and -span, centred on the code.
let f_settle = vector(3)
let slope = vector(3)
let s = 0
while s < 3
  let slope[s] = (i_err[s] - i_err[s + 3])/(rate[0] - rate[1])
  let f_settle[s] = 8*(rate[0] - i_err[s]/slope[s])
  let s = s + 1
end
let f_centre = (f_settle[1] + f_settle[2])/2
let beta = (f_settle[2] - f_settle[1])/(2*span*f_centre)

* design values at the centre code, nominal parts
* beta_design is the dco bench's expression with the reservoir factor, and
* beta_ratio is the capacitor ratio alone.
let c_sub = 1.67e-12 + coarse*0.6e-12 + fine*2.5e-15
let reservoir_factor = 1 - 8/(f_centre*r_unit*30e-12*c_scale)
let beta_ratio = 2.5e-15/c_sub
let beta_design = beta_ratio*reservoir_factor
let step_error = 100*(beta/beta_design - 1)
let ratio_error = 100*(beta/beta_ratio - 1)

* An unsettled window of the +span or -span code voids both errors, and
* one of the centre code voids the law.
let step_good = good[1]*good[2]*good[4]*good[5]
let centre_good = good[0]*good[3]
if step_good = 0
  let step_error = 1000
  let ratio_error = 1000
end

* charge drawn by one unit at the first rate
let c_eff = vector(3)
let k_eff = vector(3)
let r0_eff = vector(3)
let s = 0
while s < 3
  let c_eff[s] = q_unit[s]/(v_top[s] - v_foot[s])
  let k_eff[s] = v_top[s]/v_res[s]
  let r0_eff[s] = 0.75*v_ru[s]/i_ru[s]
  let s = s + 1
end
let cf_eff = (c_eff[1] - c_eff[2])/(2*span)

* ------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------
echo "step_windows_good = $&step_good"
echo "centre_windows_good = $&centre_good"
let s = 0
while s < 6
  let ie = i_err[s]*1e6
  let dr = drift[s]*1e6
  let qf = q_unit[s]*1e15
  let vt = v_top[s]
  let vf = v_foot[s]
  let vs = v_res[s]
  echo "window $&s: i_err $&ie uA, drift $&dr uA, q $&qf fC, bus $&vt to $&vf V, s $&vs V"
  let s = s + 1
end
let s = 0
while s < 3
  let fm = f_settle[s]/1e6
  let sl = slope[s]*1e12
  let ce = c_eff[s]*1e12
  let ke = k_eff[s]
  let re = r0_eff[s]
  echo "code $&s: f_settle $&fm MHz, slope $&sl uA/MHz, c_sub_eff $&ce pF, k_eff $&ke, r0_eff $&re ohm"
  let s = s + 1
end
let cf_ff = cf_eff*1e15
let fc_mhz = f_centre/1e6
echo "r_unit_ohm = $&r_unit"
echo "c_scale = $&c_scale"
echo "f_centre_mhz = $&fc_mhz"
echo "beta = $&beta"
echo "beta_design = $&beta_design"
echo "fine_step_error_pct = $&step_error"
echo "reservoir_factor = $&reservoir_factor"
echo "beta_ratio = $&beta_ratio"
echo "ratio_error_pct = $&ratio_error"
echo "cf_eff_ff = $&cf_ff"
let law_error = 100*(f_settle[0]*r0_eff[0]*c_eff[0]/8 - 1)
let share_error = 100*((cf_eff/c_eff[0])/(2.5e-15/c_sub) - 1)
if centre_good = 0
  let law_error = 1000
  let share_error = 1000
end
echo "law_error_pct = $&law_error"
echo "share_error_pct = $&share_error"
.endc
.end
