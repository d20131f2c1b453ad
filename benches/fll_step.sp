fll_step testbench: FLL step response at each trim from power-on, rsel 3
* ------------------------------------------------------------------------
* fll_step.sp  FLL small-step response at m = 1 to 4
* ------------------------------------------------------------------------
.include spice/dco.sp

.param c4=0 c3=0 c2=0 c1=0 c0=0 f8=0 f7=0 f6=0 f5=0 f3=0 f2=0 f1=0 f0=0

* ------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------
* Power-on at m = 1 from a 0.2 us supply ramp, then a trim change every
* 0.6 us. Each trim settles for 0.3 us before fine4 toggles (16 LSB,
* about 1%), and the response is read for the 0.25 us after it. The read
* must end before the next trim change, whose kick would void it, so the
* trim changes 0.3 us after each step and the run ends 0.35 us after the
* last.
.param tramp=0.2u
.param tm2=1.9u tm3=2.5u tm4=3.1u tend=3.75u
.param ts1=1.6u ts2=2.2u ts3=2.8u ts4=3.4u

* ------------------------------------------------------------------------
* Supply and enable
* ------------------------------------------------------------------------
vdd vdd 0 pwl(0 0 {tramp} {vdd})
ren vdd en 1k
rhi vdd hi 1k
rlo lo 0 1k

* ------------------------------------------------------------------------
* Codes and trim, 30 ps edges through 1 kohm
* ------------------------------------------------------------------------
vk4 k4s 0 {c4*vdd}
vk3 k3s 0 {c3*vdd}
vk2 k2s 0 {c2*vdd}
vk1 k1s 0 {c1*vdd}
vk0 k0s 0 {c0*vdd}
vj8 j8s 0 {f8*vdd}
vj7 j7s 0 {f7*vdd}
vj6 j6s 0 {f6*vdd}
vj5 j5s 0 {f5*vdd}
vj3 j3s 0 {f3*vdd}
vj2 j2s 0 {f2*vdd}
vj1 j1s 0 {f1*vdd}
vj0 j0s 0 {f0*vdd}
vj4 j4s 0 pwl(0 0 {ts1} 0 {ts1+30p} {vdd} {ts2} {vdd} {ts2+30p} 0 {ts3} 0 {ts3+30p} {vdd} {ts4} {vdd} {ts4+30p} 0)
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

vt1 t1s 0 pwl(0 0 {tm2} 0 {tm2+30p} {vdd})
vt2 t2s 0 pwl(0 0 {tm3} 0 {tm3+30p} {vdd})
vt3 t3s 0 pwl(0 0 {tm4} 0 {tm4+30p} {vdd})
rt1 t1s trim1 1k
rt2 t2s trim2 1k
rt3 t3s trim3 1k

* ------------------------------------------------------------------------
* DCO, rsel 3, dsm low
* ------------------------------------------------------------------------
xdco vdd 0 en hi hi coarse4 coarse3 coarse2 coarse1 coarse0
+ fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 lo
+ trim3 trim2 trim1 hi osc div2 div2b tap8 vctl dco

* next stages: output buffer, counter and logic inputs
xlop osc_b osc vdd vdd sg13_lv_pmos w=2u l=0.13u
xlon osc_b osc 0 0 sg13_lv_nmos w=1u l=0.13u
xlrp osc_r osc vdd vdd sg13_lv_pmos w=2u l=0.13u   $ counter's fb retime clock
xlrn osc_r osc 0 0 sg13_lv_nmos w=3u l=0.13u
xlap div2_b div2 vdd vdd sg13_lv_pmos w=1u l=0.13u   $ counter's clock buffers
xlan div2_b div2 0 0 sg13_lv_nmos w=0.5u l=0.13u
xlbp div2bb div2b vdd vdd sg13_lv_pmos w=1u l=0.13u
xlbn div2bb div2b 0 0 sg13_lv_nmos w=0.5u l=0.13u
xltp tap_b tap8 vdd vdd sg13_lv_pmos w=1u l=0.13u
xltn tap_b tap8 0 0 sg13_lv_nmos w=0.5u l=0.13u
xlwa div2 0 cparasitic c=3f   $ wire to the counter
xlwb div2b 0 cparasitic c=3f

* corner scale: a unit resistor at V_R and a coarse unit capacitor
vrt rt 0 dc 0.4 ac 1
xrt rt 0 0 rppd w=2u l=24.45u
vct ct 0 dc 0 ac 1
xct ct 0 cap_cmim w=19.9u l=19.9u

.save v(vdd) v(vctl) v(tap8) v(xdco.vr) v(xdco.ok) i(vrt) i(vct)

.control
set num_threads=1
option method=trap

* ------------------------------------------------------------------------
* Code for 780 MHz from the corner's own R and C
* ------------------------------------------------------------------------
* The supply source reads 0 V at t = 0, so this operating point is the
* unpowered chip and converges at once.
op
let r_unit = -0.4/i(vrt)
set r_unit_s = "$&r_unit"
ac lin 1 1e6 1e6
let c_scale = mag(i(vct))/(2*pi*1e6)/0.6e-12
let c_sub = 8/($r_unit_s*c_scale*0.95*780e6)
let code_coarse = floor((c_sub - 1.67e-12 - 100*2.5e-15)/0.6e-12)
if code_coarse < 0
  let code_coarse = 0
end
if code_coarse > 31
  let code_coarse = 31
end
let code_fine = floor((c_sub - 1.67e-12 - code_coarse*0.6e-12)/2.5e-15)
if code_fine > 480
  let code_fine = 480
end
if code_fine < 0
  let code_fine = 0
end
echo "preset coarse $&code_coarse fine $&code_fine"

* code bits, fine4 left to the step source
let b_c4 = floor(code_coarse/16) - 2*floor(code_coarse/32)
let b_c3 = floor(code_coarse/8) - 2*floor(code_coarse/16)
let b_c2 = floor(code_coarse/4) - 2*floor(code_coarse/8)
let b_c1 = floor(code_coarse/2) - 2*floor(code_coarse/4)
let b_c0 = code_coarse - 2*floor(code_coarse/2)
let b_f8 = floor(code_fine/256) - 2*floor(code_fine/512)
let b_f7 = floor(code_fine/128) - 2*floor(code_fine/256)
let b_f6 = floor(code_fine/64) - 2*floor(code_fine/128)
let b_f5 = floor(code_fine/32) - 2*floor(code_fine/64)
let b_f3 = floor(code_fine/8) - 2*floor(code_fine/16)
let b_f2 = floor(code_fine/4) - 2*floor(code_fine/8)
let b_f1 = floor(code_fine/2) - 2*floor(code_fine/4)
let b_f0 = code_fine - 2*floor(code_fine/2)
alterparam c4 = $&b_c4
alterparam c3 = $&b_c3
alterparam c2 = $&b_c2
alterparam c1 = $&b_c1
alterparam c0 = $&b_c0
alterparam f8 = $&b_f8
alterparam f7 = $&b_f7
alterparam f6 = $&b_f6
alterparam f5 = $&b_f5
alterparam f3 = $&b_f3
alterparam f2 = $&b_f2
alterparam f1 = $&b_f1
alterparam f0 = $&b_f0
reset

* ------------------------------------------------------------------------
* Power-on and the four steps
* ------------------------------------------------------------------------
tran 20p 3.75u

let v_half = 0.5*v(vdd)[length(v(vdd))-1]
meas tran t_ok when v(xdco.ok)=v_half rise=1

* frequency over whole tap8 periods, eight osc periods each, placed at
* the middle of its period
let step_list = vector(4)
let step_list[0] = 1.6e-6
let step_list[1] = 2.2e-6
let step_list[2] = 2.8e-6
let step_list[3] = 3.4e-6
let overshoot_max = 0
let settle_max = 0
let rise_min = 1
let failed = 0
let m = 1
while m <= 4
  let index = m - 1
  let t_step = step_list[index]
  let t_from = t_step - 0.08e-6
  let n_edges = 31
  let edges = vector(n_edges)
  let k = 0
  let t_next = t_from
  while k < n_edges
    meas tran t_edge when v(tap8)=v_half rise=1 td=$&t_next
    let edges[k] = t_edge
    let t_next = t_edge + 1e-9
    let k = k + 1
  end
  let freq = 8/(edges[1,n_edges-1] - edges[0,n_edges-2])

  * the read must end before the next trim change
  if m < 4
    if edges[n_edges-1] > t_step + 0.3e-6
      let failed = 1
    end
  end
  let times = (edges[1,n_edges-1] + edges[0,n_edges-2])/2

  * before the step, and settled after it
  let f_before = 0
  let count_before = 0
  let f_after = 0
  let count_after = 0
  let f_after_min = 1e12
  let f_after_max = 0
  let f_before_min = 1e12
  let f_before_max = 0
  let k = 0
  while k < n_edges - 1
    if times[k] < t_step
      let f_before = f_before + freq[k]
      let count_before = count_before + 1
      if freq[k] < f_before_min
        let f_before_min = freq[k]
      end
      if freq[k] > f_before_max
        let f_before_max = freq[k]
      end
    end
    if times[k] > t_step + 0.12e-6
      let f_after = f_after + freq[k]
      let count_after = count_after + 1
      if freq[k] < f_after_min
        let f_after_min = freq[k]
      end
      if freq[k] > f_after_max
        let f_after_max = freq[k]
      end
    end
    let k = k + 1
  end
  let f_before = f_before/count_before
  let f_after = f_after/count_after
  let f_step = f_after - f_before
  let direction = f_step/abs(f_step)
  let f_step_size = abs(f_step)

  * overshoot beyond the settled value in the step's direction
  let peak = 0
  let t_10 = 0
  let t_90 = 0
  let t_settle = 0
  let progress_last = 0
  let time_last = t_step
  let k = 0
  while k < n_edges - 1
    if times[k] > t_step
      let excess = direction*(freq[k] - f_after)
      if excess > peak
        let peak = excess
      end
      let progress = direction*(freq[k] - f_before)/f_step_size
      if t_10 = 0
        if progress >= 0.1
          let t_10 = time_last + (0.1 - progress_last)/(progress - progress_last)*(times[k] - time_last)
        end
      end
      if t_90 = 0
        if progress >= 0.9
          let t_90 = time_last + (0.9 - progress_last)/(progress - progress_last)*(times[k] - time_last)
        end
      end
      if abs(freq[k] - f_after) > 0.05*f_step_size
        let t_settle = times[k]
      end
      let progress_last = progress
      let time_last = times[k]
    end
    let k = k + 1
  end
  let overshoot_pct = 100*peak/f_step_size
  let settle_ns = (t_settle - t_step)*1e9
  let rise_ns = (t_90 - t_10)*1e9
  let crossover_mhz = 0.35e3/rise_ns
  let step_pct = 100*f_step/f_before
  let after_spread = (f_after_max - f_after_min)/f_step_size
  let before_spread = (f_before_max - f_before_min)/f_step_size
  let f_mhz = f_after/1e6
  set mi = "$&m"
  echo "m $&m f_before $&f_before f_after $&f_after step $&step_pct % spread $&before_spread $&after_spread"

  * a step that did not settle, or stepped the wrong way, gives no figure
  if after_spread > 0.2
    let failed = 1
  end
  if before_spread > 0.2
    let failed = 1
  end
  * fine4 rises at odd m, adding capacitance, and falls at even m
  if step_pct*(1 - 2*(m - 2*floor(m/2))) < 0.3
    let failed = 1
  end
  echo "overshoot_m{$mi}_pct_raw $&overshoot_pct settle $&settle_ns rise $&rise_ns"
  if failed = 0
    echo "overshoot_m{$mi}_pct = $&overshoot_pct"
    echo "settle_m{$mi}_ns = $&settle_ns"
    echo "crossover_m{$mi}_mhz = $&crossover_mhz"
    echo "f_m{$mi}_mhz = $&f_mhz"
  end
  if overshoot_pct > overshoot_max
    let overshoot_max = overshoot_pct
  end
  if settle_ns > settle_max
    let settle_max = settle_ns
  end
  let m = m + 1
end

if failed = 0
  echo "overshoot_max_pct = $&overshoot_max"
  echo "settle_max_ns = $&settle_max"
else
  echo "error: a step did not settle or moved the wrong way"
  quit 1
end
.endc
.end
