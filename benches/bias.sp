bias testbench: start from a supply ramp and from en, V_R over temperature
* ------------------------------------------------------------------------
* bias.sp  Start-up, bias good, V_R and output currents
* ------------------------------------------------------------------------

* ------------------------------------------------------------------------
* Supply and enable
* ------------------------------------------------------------------------
* The supply ramps in 1 us with en following it, so the first start is
* from the ramp. en then falls at 3 us and rises again at 4 us for the
* start from en. Both run through a 1 kohm source impedance.
.param tramp=1u toff=3u ton=4u
vdd vdd 0 pwl(0 0 {tramp} {vdd})
ven ens 0 pwl(0 0 {tramp} {vdd} {toff} {vdd} {toff+50p} 0 {ton} 0 {ton+50p} {vdd})
ren ens en 1k

xdut vdd 0 en vr ib_amp ib_ring vg ok bias

* ------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------
xlamp ib_amp  ib_amp  0  0 sg13_lv_nmos w=4u    l=1u            $ fll_amp bias mirror
xlrng ib_ring ib_ring 0  0 sg13_lv_nmos w=4u    l=1u            $ spare output
xlvg  vr      vg      vr 0 sg13_lv_nmos w=1600u l=0.5u ng=160   $ gates of M1 and M2 in four units
xlok  okl     ok      0  0 sg13_lv_nmos w=0.5u  l=0.13u         $ fll_amp enable gate
xwvr  vr  0 cparasitic c=10f                                     $ wire estimate
xwvg  vg  0 cparasitic c=30f                                     $ wire estimate across four units
xwok  ok  0 cparasitic c=10f                                     $ wire estimate

.save v(vr) v(vg) v(vdd) v(ok) i(vdd) @n.xlamp.nsg13_lv_nmos[ids]

.control
set num_threads=1
option method=trap

* ------------------------------------------------------------------------
* Power-on and restart from en
* ------------------------------------------------------------------------
tran 1n 6u

meas tran v_r      find v(vr)  at=2.9u
meas tran v_r_end  find v(vr)  at=5.9u
meas tran v_g      find v(vg)  at=5.9u
meas tran v_r_off  find v(vr)  at=3.9u
meas tran ok_off   find v(ok)  at=3.9u
meas tran v_supply find v(vdd) at=5.9u

* settled check: both starts end at the same V_R
let v_step = abs(v_r_end - v_r)/v_r
if v_step > 0.005
  echo "error: V_R differs by $&v_step between the two starts"
  quit 1
end

let v_settle = 0.95*v_r_end
let v_half = 0.5*v_supply
meas tran t_ramp when v(vr)=v_settle rise=1
meas tran t_en   when v(vr)=v_settle rise=1 td=4u
meas tran t_ok1  when v(ok)=v_half   rise=1
meas tran t_ok2  when v(ok)=v_half   rise=1 td=4u

* start times from the end of the ramp and from en
* V_R good before the ramp ends counts as no delay
let start_ramp_ns = (t_ramp - 1e-6)*1e9
if start_ramp_ns < 0
  let start_ramp_ns = 0
end
let start_en_ns   = (t_en - 4e-6)*1e9
let start_ns = start_ramp_ns
if start_en_ns > start_ns
  let start_ns = start_en_ns
end

* ok must follow V_R at a settled supply. During the ramp the multiplier
* itself is starved, so ok can rise with V_R still tracking the supply.
let ok_after_vr_ns = (t_ok2 - t_en)*1e9
let ok_delay_ns = (t_ok2 - 4e-6)*1e9
meas tran v_r_ok1 find v(vr) at=t_ok1
meas tran v_r_ok2 find v(vr) at=t_ok2
let vr_at_ok_pct = 100*v_r_ok2/v_r_end
let vr_at_ok_ramp_pct = 100*v_r_ok1/v_r_end

let vgs = v_g - v_r_end
echo "vr_v = $&v_r_end"
echo "vg_minus_vr_v = $&vgs"
echo "vr_off_v = $&v_r_off"
echo "ok_off_v = $&ok_off"
echo "start_ramp_ns = $&start_ramp_ns"
echo "start_en_ns = $&start_en_ns"
echo "start_ns = $&start_ns"
echo "ok_delay_ns = $&ok_delay_ns"
echo "ok_after_vr_ns = $&ok_after_vr_ns"
echo "vr_at_ok_pct = $&vr_at_ok_pct"
echo "vr_at_ok_ramp_pct = $&vr_at_ok_ramp_pct"

* output current and supply power once settled
meas tran i_amp find @n.xlamp.nsg13_lv_nmos[ids] at=5.9u
meas tran i_dd  find i(vdd) at=5.9u
let i_amp_ua = i_amp*1e6
let power_uw = -i_dd*v_supply*1e6
echo "ib_amp_ua = $&i_amp_ua"
echo "power_uw = $&power_uw"

* ------------------------------------------------------------------------
* Supply sensitivity of V_R and vg
* ------------------------------------------------------------------------
* Relative change of V_R and vg against the relative change of the supply
* over 0.95 to 1.05 of the corner supply, en held high. Each operating
* point opens its own plot, so values are carried in shell variables.
let v_hi_supply = 1.05*v_supply
let v_lo_supply = 0.95*v_supply
set supply_mid = "$&v_supply"
set supply_hi = "$&v_hi_supply"
set supply_lo = "$&v_lo_supply"
set vr_settled = "$&v_r_end"
alter @ven[pwl] = [ 0 $supply_mid 1 $supply_mid ]
alter @vdd[pwl] = [ 0 $supply_mid 1 $supply_mid ]
op
let v_op = v(vr)
let g_op = v(vg)
set vr_mid = "$&v_op"
set vg_mid = "$&g_op"
alter @vdd[pwl] = [ 0 $supply_hi 1 $supply_hi ]
alter @ven[pwl] = [ 0 $supply_hi 1 $supply_hi ]
op
let v_op = v(vr)
let g_op = v(vg)
set vr_hi = "$&v_op"
set vg_hi = "$&g_op"
alter @vdd[pwl] = [ 0 $supply_lo 1 $supply_lo ]
alter @ven[pwl] = [ 0 $supply_lo 1 $supply_lo ]
op
let v_op = v(vr)
let g_op = v(vg)
set vr_lo = "$&v_op"
set vg_lo = "$&g_op"

* The operating points must land on the state that the transient reached,
* not on the multiplier's zero-current state.
let op_error = abs($vr_mid - $vr_settled)/$vr_settled
if op_error > 0.005
  echo "error: V_R at the operating point is $vr_mid against $vr_settled settled"
  quit 1
end

* magnitudes, so a falling V_R cannot pass a lone maximum
let vr_supply_ratio = abs(($vr_hi - $vr_lo)/$vr_mid)/0.1
let vg_supply_ratio = abs(($vg_hi - $vg_lo)/$vg_mid)/0.1
echo "vr_supply_ratio = $&vr_supply_ratio"
echo "vg_supply_ratio = $&vg_supply_ratio"

* V_R over temperature at this process and supply
* ------------------------------------------------------------------------
alter @vdd[pwl] = [ 0 $supply_mid 1 $supply_mid ]
alter @ven[pwl] = [ 0 $supply_mid 1 $supply_mid ]
option temp=-40
op
let v_op = v(vr)
set vr_cold = "$&v_op"
option temp=27
op
let v_op = v(vr)
set vr_room = "$&v_op"
option temp=125
op
let v_op = v(vr)
set vr_hot = "$&v_op"
let v_temp = vector(3)
let v_temp[0] = $vr_cold
let v_temp[1] = $vr_room
let v_temp[2] = $vr_hot
let vr_drift_pct = 100*(vecmax(v_temp) - vecmin(v_temp))/$vr_room
echo "vr_cold_v = $vr_cold"
echo "vr_room_v = $vr_room"
echo "vr_hot_v = $vr_hot"
echo "vr_drift_pct = $&vr_drift_pct"
.endc
.end
