bias testbench
* ------------------------------------------------------------------------
* bias.sp  Start-up, V_R and output currents
* ------------------------------------------------------------------------

* supply ramps in 1 us with en low, en rises at 2 us through 1 kohm
vdd vdd 0 pwl(0 0 1u {vdd})
ven ens 0 pwl(0 0 2u 0 2.05u {vdd})
ren ens en 1k

xdut vdd 0 en vr ib_amp ib_ring vg bias

* loads: fll_amp mirror, ring spare, regulator gates, idle reservoirs
xlamp ib_amp ib_amp 0 0 sg13_lv_nmos w=4u l=1u
xlrng ib_ring ib_ring 0 0 sg13_lv_nmos w=4u l=1u
xlvg  vr vg vr 0 sg13_lv_nmos w=1600u l=0.5u ng=160   $ gates of M1 and M2 in four units
xlres vr 0 cap_cmim w=100u l=100u m=4                  $ two idle 30 pF reservoirs

.save v(vr) v(vg) v(vdd) i(vdd) @n.xlamp.nsg13_lv_nmos[ids]

.control
set num_threads=1
option method=trap
tran 1n 6u

meas tran v_r find v(vr) at=5.9u
meas tran v_g find v(vg) at=5.9u
meas tran v_r_off find v(vr) at=1.9u
meas tran v_supply find v(vdd) at=5.9u
let v_settle = 0.95*v_r
meas tran t_on when v(vr)=v_settle rise=1 td=2u
let start_ns = (t_on - 2e-6)*1e9
let vgs = v_g - v_r
echo "vr_v = $&v_r"
echo "vg_minus_vr_v = $&vgs"
echo "vr_off_v = $&v_r_off"
echo "start_ns = $&start_ns"

* output current and supply power once settled
meas tran i_amp find @n.xlamp.nsg13_lv_nmos[ids] at=5.9u
meas tran i_dd find i(vdd) at=5.9u
let i_amp_ua = i_amp*1e6
let power_uw = -i_dd*v_supply*1e6
echo "ib_amp_ua = $&i_amp_ua"
echo "power_uw = $&power_uw"
.endc
.end
