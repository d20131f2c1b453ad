dco testbench
* ------------------------------------------------------------------------
* dco.sp  FLL sign, band coverage and fine step of the DCO
* ------------------------------------------------------------------------
* One transient steps the codes through six presets chosen from the
* corner's own R and C. Frequencies are taken over whole tap8 periods,
* where the switched-capacitor ripple repeats, and the bands are built
* from the measured weights in the period domain.
.include spice/dco.sp

.param vgp0=0.40 vs0=0.40 ven0=0.72
.param rsel_hi=0 rsel_lo=0
.param tb=300n tc=450n td=600n te=750n tf=950n
.param k4_a=0 k4_b=0 k4_c=0 k4_d=0 k4_e=0 k4_f=0
.param k3_a=0 k3_b=0 k3_c=0 k3_d=0 k3_e=0 k3_f=0
.param k2_a=0 k2_b=0 k2_c=0 k2_d=0 k2_e=0 k2_f=0
.param k1_a=0 k1_b=0 k1_c=0 k1_d=0 k1_e=0 k1_f=0
.param k0_a=0 k0_b=0 k0_c=0 k0_d=0 k0_e=0 k0_f=0
.param j8_a=0 j8_b=0 j8_c=0 j8_d=0 j8_e=0 j8_f=0
.param j7_a=0 j7_b=0 j7_c=0 j7_d=0 j7_e=0 j7_f=0
.param j6_a=0 j6_b=0 j6_c=0 j6_d=0 j6_e=0 j6_f=0
.param j5_a=0 j5_b=0 j5_c=0 j5_d=0 j5_e=0 j5_f=0
.param j4_a=0 j4_b=0 j4_c=0 j4_d=0 j4_e=0 j4_f=0
.param j3_a=0 j3_b=0 j3_c=0 j3_d=0 j3_e=0 j3_f=0
.param j2_a=0 j2_b=0 j2_c=0 j2_d=0 j2_e=0 j2_f=0
.param j1_a=0 j1_b=0 j1_c=0 j1_d=0 j1_e=0 j1_f=0
.param j0_a=0 j0_b=0 j0_c=0 j0_d=0 j0_e=0 j0_f=0

* ------------------------------------------------------------------------
* Supply, enable, range select, divider ratio
* ------------------------------------------------------------------------
* rsel and N follow the preset, 16 near 800 MHz and 8 near 400 MHz.
vdd vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k
vr1 r1s 0 pwl(0 {vdd*floor(rsel_hi/2)} {te} {vdd*floor(rsel_hi/2)} {te+30p} {vdd*floor(rsel_lo/2)} {tf} {vdd*floor(rsel_lo/2)} {tf+30p} {vdd*floor(rsel_hi/2)})
vr0 r0s 0 pwl(0 {vdd*(rsel_hi-2*floor(rsel_hi/2))} {te} {vdd*(rsel_hi-2*floor(rsel_hi/2))} {te+30p} {vdd*(rsel_lo-2*floor(rsel_lo/2))} {tf} {vdd*(rsel_lo-2*floor(rsel_lo/2))} {tf+30p} {vdd*(rsel_hi-2*floor(rsel_hi/2))})
rr1 r1s rsel1 1k
rr0 r0s rsel0 1k
vn4 n4s 0 pwl(0 {vdd} {te} {vdd} {te+30p} 0 {tf} 0 {tf+30p} {vdd})
vn3 n3s 0 pwl(0 0 {te} 0 {te+30p} {vdd} {tf} {vdd} {tf+30p} 0)
rn4 n4s n4 1k
rn3 n3s n3 1k
rlo lo 0 1k
vhi his 0 {vdd}
rhi his hi 1k

* ------------------------------------------------------------------------
* Codes, 30 ps edges through 1 kohm
* ------------------------------------------------------------------------
vk4 k4s 0 pwl(0 {vdd*k4_a} {tb} {vdd*k4_a} {tb+30p} {vdd*k4_b} {tc} {vdd*k4_b} {tc+30p} {vdd*k4_c} {td} {vdd*k4_c} {td+30p} {vdd*k4_d} {te} {vdd*k4_d} {te+30p} {vdd*k4_e} {tf} {vdd*k4_e} {tf+30p} {vdd*k4_f})
vk3 k3s 0 pwl(0 {vdd*k3_a} {tb} {vdd*k3_a} {tb+30p} {vdd*k3_b} {tc} {vdd*k3_b} {tc+30p} {vdd*k3_c} {td} {vdd*k3_c} {td+30p} {vdd*k3_d} {te} {vdd*k3_d} {te+30p} {vdd*k3_e} {tf} {vdd*k3_e} {tf+30p} {vdd*k3_f})
vk2 k2s 0 pwl(0 {vdd*k2_a} {tb} {vdd*k2_a} {tb+30p} {vdd*k2_b} {tc} {vdd*k2_b} {tc+30p} {vdd*k2_c} {td} {vdd*k2_c} {td+30p} {vdd*k2_d} {te} {vdd*k2_d} {te+30p} {vdd*k2_e} {tf} {vdd*k2_e} {tf+30p} {vdd*k2_f})
vk1 k1s 0 pwl(0 {vdd*k1_a} {tb} {vdd*k1_a} {tb+30p} {vdd*k1_b} {tc} {vdd*k1_b} {tc+30p} {vdd*k1_c} {td} {vdd*k1_c} {td+30p} {vdd*k1_d} {te} {vdd*k1_d} {te+30p} {vdd*k1_e} {tf} {vdd*k1_e} {tf+30p} {vdd*k1_f})
vk0 k0s 0 pwl(0 {vdd*k0_a} {tb} {vdd*k0_a} {tb+30p} {vdd*k0_b} {tc} {vdd*k0_b} {tc+30p} {vdd*k0_c} {td} {vdd*k0_c} {td+30p} {vdd*k0_d} {te} {vdd*k0_d} {te+30p} {vdd*k0_e} {tf} {vdd*k0_e} {tf+30p} {vdd*k0_f})
vj8 j8s 0 pwl(0 {vdd*j8_a} {tb} {vdd*j8_a} {tb+30p} {vdd*j8_b} {tc} {vdd*j8_b} {tc+30p} {vdd*j8_c} {td} {vdd*j8_c} {td+30p} {vdd*j8_d} {te} {vdd*j8_d} {te+30p} {vdd*j8_e} {tf} {vdd*j8_e} {tf+30p} {vdd*j8_f})
vj7 j7s 0 pwl(0 {vdd*j7_a} {tb} {vdd*j7_a} {tb+30p} {vdd*j7_b} {tc} {vdd*j7_b} {tc+30p} {vdd*j7_c} {td} {vdd*j7_c} {td+30p} {vdd*j7_d} {te} {vdd*j7_d} {te+30p} {vdd*j7_e} {tf} {vdd*j7_e} {tf+30p} {vdd*j7_f})
vj6 j6s 0 pwl(0 {vdd*j6_a} {tb} {vdd*j6_a} {tb+30p} {vdd*j6_b} {tc} {vdd*j6_b} {tc+30p} {vdd*j6_c} {td} {vdd*j6_c} {td+30p} {vdd*j6_d} {te} {vdd*j6_d} {te+30p} {vdd*j6_e} {tf} {vdd*j6_e} {tf+30p} {vdd*j6_f})
vj5 j5s 0 pwl(0 {vdd*j5_a} {tb} {vdd*j5_a} {tb+30p} {vdd*j5_b} {tc} {vdd*j5_b} {tc+30p} {vdd*j5_c} {td} {vdd*j5_c} {td+30p} {vdd*j5_d} {te} {vdd*j5_d} {te+30p} {vdd*j5_e} {tf} {vdd*j5_e} {tf+30p} {vdd*j5_f})
vj4 j4s 0 pwl(0 {vdd*j4_a} {tb} {vdd*j4_a} {tb+30p} {vdd*j4_b} {tc} {vdd*j4_b} {tc+30p} {vdd*j4_c} {td} {vdd*j4_c} {td+30p} {vdd*j4_d} {te} {vdd*j4_d} {te+30p} {vdd*j4_e} {tf} {vdd*j4_e} {tf+30p} {vdd*j4_f})
vj3 j3s 0 pwl(0 {vdd*j3_a} {tb} {vdd*j3_a} {tb+30p} {vdd*j3_b} {tc} {vdd*j3_b} {tc+30p} {vdd*j3_c} {td} {vdd*j3_c} {td+30p} {vdd*j3_d} {te} {vdd*j3_d} {te+30p} {vdd*j3_e} {tf} {vdd*j3_e} {tf+30p} {vdd*j3_f})
vj2 j2s 0 pwl(0 {vdd*j2_a} {tb} {vdd*j2_a} {tb+30p} {vdd*j2_b} {tc} {vdd*j2_b} {tc+30p} {vdd*j2_c} {td} {vdd*j2_c} {td+30p} {vdd*j2_d} {te} {vdd*j2_d} {te+30p} {vdd*j2_e} {tf} {vdd*j2_e} {tf+30p} {vdd*j2_f})
vj1 j1s 0 pwl(0 {vdd*j1_a} {tb} {vdd*j1_a} {tb+30p} {vdd*j1_b} {tc} {vdd*j1_b} {tc+30p} {vdd*j1_c} {td} {vdd*j1_c} {td+30p} {vdd*j1_d} {te} {vdd*j1_d} {te+30p} {vdd*j1_e} {tf} {vdd*j1_e} {tf+30p} {vdd*j1_f})
vj0 j0s 0 pwl(0 {vdd*j0_a} {tb} {vdd*j0_a} {tb+30p} {vdd*j0_b} {tc} {vdd*j0_b} {tc+30p} {vdd*j0_c} {td} {vdd*j0_c} {td+30p} {vdd*j0_d} {te} {vdd*j0_d} {te+30p} {vdd*j0_e} {tf} {vdd*j0_e} {tf+30p} {vdd*j0_f})
rk4 k4s coarse4 1k
rk3 k3s coarse3 1k
rk2 k2s coarse2 1k
rk1 k1s coarse1 1k
rk0 k0s coarse0 1k
rj8 j8s fine8 1k
rj7 j7s fine7 1k
rj6 j6s fine6 1k
rj5 j5s fine5 1k
rj4 j4s fine4 1k
rj3 j3s fine3 1k
rj2 j2s fine2 1k
rj1 j1s fine1 1k
rj0 j0s fine0 1k

* ------------------------------------------------------------------------
* DCO at m = 2 (trim 0011), dsm low
* ------------------------------------------------------------------------
* restart is high at the operating point, where it holds the counter in
* one state, and falls at 1 ns.
vrst rsts 0 pwl(0 {vdd} 1n {vdd} 1.03n 0)
rrst rsts restart 1k
xdco vdd 0 en rsel1 rsel0 coarse4 coarse3 coarse2 coarse1 coarse0
+ fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 lo
+ lo lo hi hi n4 n3 lo lo lo restart osc fb tap8 vgp dco
.ic v(vgp)={vgp0}
* The loop starts balanced: reservoirs at V_R and err_n at err_p, both
* read from an operating point, so vgp alone has to move.
.ic v(xdco.xcore.xu0.s)={vs0} v(xdco.xcore.xu1.s)={vs0} v(xdco.err_n)={ven0}

* next stages: output buffer, detector and logic inputs
xlop osc_b osc vdd vdd sg13_lv_pmos w=2u l=0.13u
xlon osc_b osc 0 0 sg13_lv_nmos w=1u l=0.13u
xlfp fb_b fb vdd vdd sg13_lv_pmos w=1u l=0.13u
xlfn fb_b fb 0 0 sg13_lv_nmos w=0.5u l=0.13u
xltp tap_b tap8 vdd vdd sg13_lv_pmos w=1u l=0.13u
xltn tap_b tap8 0 0 sg13_lv_nmos w=0.5u l=0.13u

* corner scale: a unit resistor at V_R and a coarse unit capacitor
vrt rt 0 dc 0.4 ac 1
xrt rt 0 0 rhigh w=2u l=4.4u
vct ct 0 dc 0 ac 1
xct ct 0 cap_cmim w=19.9u l=19.9u

.save v(vdd) v(vgp) v(tap8) i(vdd) i(vrt) i(vct) v(xdco.vr) v(xdco.err_p)

.control
set num_threads=1
option method=trap

* A 1 Gohm shunt on every node lets the operating point converge with the
* dividers' dynamic nodes, and leaks under 0.1% of their charge a cycle.
option rshunt=1e9

* figures kept across analyses, held in the const plot
let r_unit = 0
let c_scale = 0
let coarse_800 = 0
let fine_800 = 0
let coarse_400 = 0
let coarse_mid = 0

* ------------------------------------------------------------------------
* Corner scale from a kit resistor and capacitor
* ------------------------------------------------------------------------
op
let const.r_unit = -0.4/i(vrt)
let v_r = v(xdco.vr)
let v_errp = v(xdco.err_p)
alterparam vs0 = $&v_r
alterparam ven0 = $&v_errp
ac lin 1 1e6 1e6
let const.c_scale = mag(i(vct))/(2*pi*1e6)/0.6e-12

* predicted f = 8/(R_u*C_sub*k), k about 0.99, C_sub in design units
let k_est = 0.99
let c_800 = 8/(r_unit*c_scale*k_est*800e6)
let const.coarse_800 = floor((c_800 - 1.67e-12 - 100*2.5e-15)/0.6e-12)
if coarse_800 < 0
  let const.coarse_800 = 0
end
let const.fine_800 = 2*floor((c_800 - 1.67e-12 - coarse_800*0.6e-12)/5e-15 + 0.5)
if fine_800 > 508
  let const.fine_800 = 508
end

* lowest band, its fine 511 near 350 MHz so that the prediction's error
* cannot leave it above 400 MHz
let c_400 = 8/(r_unit*c_scale*k_est*350e6)
let const.coarse_400 = ceil((c_400 - 1.67e-12 - 511*2.5e-15)/0.6e-12)
if coarse_400 > 31
  let const.coarse_400 = 31
end

* ------------------------------------------------------------------------
* Code schedule
* ------------------------------------------------------------------------
* a  800 MHz code             d  next band down, fine 0
* b  a plus one fine LSB      e  band at 400 MHz, fine 511
* c  band of a, fine 511      f  middle band, fine 256, for superposition
let code_c = vector(6)
let code_f = vector(6)
let code_c[0] = coarse_800
let code_f[0] = fine_800
let code_c[1] = coarse_800
let code_f[1] = fine_800 + 1
let code_c[2] = coarse_800
let code_f[2] = 511
let code_c[3] = coarse_800 + 1
let code_f[3] = 0
let code_c[4] = coarse_400
let code_f[4] = 511
let const.coarse_mid = floor((coarse_800 + coarse_400)/2)
let code_c[5] = coarse_mid
let code_f[5] = 256
let seg = 0
foreach s a b c d e f
  let cc = code_c[seg]
  let ff = code_f[seg]
  let w = 16
  foreach b k4 k3 k2 k1 k0
    let bit = floor(cc/w) - 2*floor(cc/(2*w))
    alterparam {$b}_$s = $&bit
    let w = w/2
  end
  let w = 256
  foreach b j8 j7 j6 j5 j4 j3 j2 j1 j0
    let bit = floor(ff/w) - 2*floor(ff/(2*w))
    alterparam {$b}_$s = $&bit
    let w = w/2
  end
  let seg = seg + 1
end
reset

* ------------------------------------------------------------------------
* Transistor run
* ------------------------------------------------------------------------
tran 20p 1100n
let vmid = v(vdd)[0]/2
let t_end = vector(6)
let t_end[0] = 300e-9
let t_end[1] = 450e-9
let t_end[2] = 600e-9
let t_end[3] = 750e-9
let t_end[4] = 950e-9
let t_end[5] = 1100e-9

* frequency and vgp over the last four tap8 periods of each segment, an
* even count because fb at N = 16 loads the ring every second period
let f_seg = vector(6)
let vgp_seg = vector(6)
let seg = 0
while seg < 6
  let t0 = t_end[seg] - 90e-9
  meas tran ta when v(tap8)=$&vmid rise=1 td=$&t0
  meas tran tb when v(tap8)=$&vmid rise=5 td=$&t0
  meas tran vgp_avg avg v(vgp) from=$&ta to=$&tb
  let f_seg[seg] = 32/(tb - ta)
  let vgp_seg[seg] = vgp_avg
  let seg = seg + 1
end
let t_pa = t_end[0] - 90e-9
let t_pb = t_end[0]
meas tran i_dd avg i(vdd) from=$&t_pa to=$&t_pb

* tap8 edges after the one-LSB step
let edge = vector(15)
let t_step = t_end[0]
let n = 0
foreach r 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran te when v(tap8)=$&vmid rise=$r td=$&t_step
  let edge[n] = te
  let n = n + 1
end

* ------------------------------------------------------------------------
* FLL sign and settling after the step
* ------------------------------------------------------------------------
* One more fine LSB adds capacitance, so the frequency must fall and vgp
* rise. Settling ends with the last pair of tap8 periods that is off its
* final value by more than 10% of the step; pairs cancel the N = 16 load.
let f_a = f_seg[0]
let f_b = f_seg[1]
let fll_sign = 0
if f_b < f_a
  if vgp_seg[1] > vgp_seg[0]
    let fll_sign = 1
  end
end
let p_a = 16/f_a
let p_b = 16/f_b
let tolerance = 0.1*abs(p_b - p_a)
let settle = edge[1] - t_step
let k = 2
while k < 15
  let pair = edge[k] - edge[k - 2]
  if abs(pair - p_b) > tolerance
    let settle = edge[k] - t_step
  end
  let k = k + 1
end
let settle_ns = settle*1e9

* ------------------------------------------------------------------------
* Fine step against its design value
* ------------------------------------------------------------------------
let c_sub = 1.67e-12 + coarse_800*0.6e-12 + fine_800*2.5e-15
let beta_design = (2.5e-15/c_sub)*(1 - 8/(f_a*3200*30e-12))
let beta = (f_a - f_b)/f_a
let fine_step_error = 100*abs(beta/beta_design - 1)

* ------------------------------------------------------------------------
* Bands from measured weights, in the period domain
* ------------------------------------------------------------------------
let p_fine = (1/f_seg[2] - 1/f_a)/(511 - fine_800)
let p_top = 1/f_a - fine_800*p_fine
let p_coarse = 1/f_seg[3] - p_top
let p_low = 1/f_seg[4]
let span = coarse_400 - coarse_800
let p_coarse_mean = p_coarse
if span > 1
  let p_coarse_mean = (p_low - 511*p_fine - p_top)/span
end

* superposition check at the middle band
let p_pred_mid = p_top + (coarse_mid - coarse_800)*p_coarse_mean + 256*p_fine
let superposition_error = 100*abs(p_pred_mid*f_seg[5] - 1)

let overlap_min = 100
let c = 0
while c < span
  let top_1 = 1/(p_top + c*p_coarse_mean)
  let bot_1 = 1/(p_top + c*p_coarse_mean + 511*p_fine)
  let top_2 = 1/(p_top + (c + 1)*p_coarse_mean)
  let bot_2 = 1/(p_top + (c + 1)*p_coarse_mean + 511*p_fine)
  let narrow = top_2 - bot_2
  if top_1 - bot_1 < narrow
    let narrow = top_1 - bot_1
  end
  let overlap = 100*(top_2 - bot_1)/narrow
  if overlap < overlap_min
    let overlap_min = overlap
  end
  let c = c + 1
end

* measured pair at the 800 MHz band
let top_800 = 1/p_top
let bot_next = 1/(1/f_seg[3] + 511*p_fine)
let narrow = f_seg[3] - bot_next
if top_800 - f_seg[2] < narrow
  let narrow = top_800 - f_seg[2]
end
let overlap = 100*(f_seg[3] - f_seg[2])/narrow
if overlap < overlap_min
  let overlap_min = overlap
end

* ------------------------------------------------------------------------
* Gain and FLL crossover estimate at the 800 MHz code
* ------------------------------------------------------------------------
* The crossover is |K|*(I_IN*m/f)/(2*pi*C_int), with C_int = 20 pF at
* the corner's capacitor scale.
let k_vco = (f_seg[2] - f_a)/(vgp_seg[2] - vgp_seg[0])
let gain_sc = 2*0.4/(r_unit*f_a)
let fll_ugf = abs(k_vco)*gain_sc/(2*pi*20e-12*c_scale)

* ------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------
let f_mhz = f_a/1e6
let f_low_mhz = f_seg[4]/1e6
let f_high_mhz = top_800/1e6
let vgp_800 = vgp_seg[0]
let k_mhz_per_v = k_vco/1e6
let fll_ugf_mhz = fll_ugf/1e6
let power_mw = -i_dd*v(vdd)[0]*1e3
echo "fll_sign = $&fll_sign"
echo "coarse_800 = $&coarse_800"
echo "fine_800 = $&fine_800"
echo "f_mhz = $&f_mhz"
echo "vgp_800_v = $&vgp_800"
echo "settle_ns = $&settle_ns"
echo "fine_step_error_pct = $&fine_step_error"
echo "f_low_mhz = $&f_low_mhz"
echo "f_high_mhz = $&f_high_mhz"
echo "overlap_min_pct = $&overlap_min"
echo "superposition_error_pct = $&superposition_error"
echo "k_mhz_per_v = $&k_mhz_per_v"
echo "fll_ugf_mhz = $&fll_ugf_mhz"
echo "power_mw = $&power_mw"
.endc
.end
