fll_amp testbench
* ------------------------------------------------------------------------
* fll_amp.sp  Open-loop gain, crossover and phase margin
* ------------------------------------------------------------------------
* inn is held at the mirror voltage by a bench follower, so the enabled
* integrating slices load out as their whole capacitance. In the FLL out
* sees them in series with the inn node, a lighter load, so the margin
* there is larger than the one measured here. All four slices are enabled
* (m = 4, 80 pF), the heaviest load.

* ------------------------------------------------------------------------
* Supply, bias and input common mode
* ------------------------------------------------------------------------
vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en vr ib_amp ib_ring vg ok bias
xlrng ib_ring ib_ring 0 0 sg13_lv_nmos w=4u l=1u
xlvg  vr vg vr 0 sg13_lv_nmos w=1600u l=0.5u ng=160   $ regulator gates of swcap_core

* mirror diode of swcap_core at two units, 250 uA, with its degeneration
imir cm 0 250u
xmir cm cm sm sm sg13_lv_pmos w=1200u l=1u ng=240 m=2
xrm1 vdd rm1 0 rppd w=8u l=3.3u
xrm2 rm1 rm2 0 rppd w=8u l=3.3u
xrm3 rm2 sm  0 rppd w=8u l=3.3u

* ------------------------------------------------------------------------
* Amplifier, loaded by the ring
* ------------------------------------------------------------------------
* The open-loop gain is read from inn, because inp reaches the first stage
* through the amplifier's 2 us reference low-pass.
ehold innh 0 cm 0 1
vinn inn innh dc 0 ac 1
vin inp cm dc 0
vdda vdda 0 {vdd}
xdut vdda 0 inp inn out ib_amp en ok en en en en fll_amp
xlring vgpl out sgml 0 sg13_lv_nmos w=8u l=0.5u ng=2    $ control transconductor of the ring
xlrdeg sgml 0 0 rhigh w=1u l=2u
xlrdio vgpl vgpl vdd vdd sg13_lv_pmos w=4u l=0.26u ng=4
xwout out 0 cparasitic c=10f                             $ wire estimate

.control
set num_threads=1

* transfer and input offset
dc vin -20m 20m 20u
let gain = abs(deriv(v(out)))
let gain_max = vecmax(gain)
let gain_db = 20*log10(gain_max)
meas dc v_os when v(out)=0.6
echo "gain_db = $&gain_db"

* open loop with the offset nulled
alter vin dc=v_os
ac dec 40 1e3 1e9
let a_mag = mag(v(out))
let a_deg = 180*cph(-v(out))/pi
meas ac ugf when a_mag=1 fall=last
meas ac a_at_ugf find a_deg at=ugf
let pm = 180 + a_at_ugf
let ugf_mhz = ugf/1e6
echo "ugf_mhz = $&ugf_mhz"
echo "phase_margin_deg = $&pm"

* supply power of the amplifier
op
let power_uw = -i(vdda)*v(vdda)*1e6
echo "power_uw = $&power_uw"
.endc
.end
