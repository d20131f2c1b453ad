swcap_core noise testbench
* ------------------------------------------------------------------------
* swcap_noise.sp  FLL reference noise at 1 MHz against the trim
* ------------------------------------------------------------------------
* Every reservoir carries a kit resistor of R0 in place of its switched
* bank, so an enabled M1 and the mirror carry their lock current. An idle
* unit's resistor does not reach err_n, because its M1 and mirror slice are
* off. err_n is held at err_p, as fll_amp holds it, and the noise current
* into that source is read at 1 MHz and 800 MHz with the compared current
* I = 3/4 V_R m / R0, as the model's fit reads it.

* ------------------------------------------------------------------------
* Supply, bias and its loads
* ------------------------------------------------------------------------
vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en vr ib_amp ib_ring vg ok bias
xlamp ib_amp ib_amp 0 0 sg13_lv_nmos w=4u l=1u          $ fll_amp input mirror
xlrng ib_ring ib_ring 0 0 sg13_lv_nmos w=4u l=1u
xwok ok 0 cparasitic c=5f                               $ wire estimate

* ------------------------------------------------------------------------
* Core with its banks as R0
* ------------------------------------------------------------------------
.param t3=0 t2=0 t1=0
vt3 trim3 0 {t3*vdd}
vt2 trim2 0 {t2*vdd}
vt1 trim1 0 {t1*vdd}
vt0 trim0 0 {vdd}
xcore vdd 0 vg 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ trim3 trim2 trim1 trim0 err_p err_n swcap_core
xbank0 xcore.xu0.s 0 0 rppd w=2u l=24.45u
xbank1 xcore.xu1.s 0 0 rppd w=2u l=24.45u
xbank2 xcore.xu2.s 0 0 rppd w=2u l=24.45u
xbank3 xcore.xu3.s 0 0 rppd w=2u l=24.45u

* R0 of this corner
vrt rt 0 dc 0.4
xrt rt 0 0 rppd w=2u l=24.45u

vhold err_n 0 dc 0.7 ac 1
hsense isense 0 vhold 1

.control
set num_threads=1

* ------------------------------------------------------------------------
* Trim of 1, 2 and 4 units
* ------------------------------------------------------------------------
foreach units 1 2 4
  if $units = 2
    alterparam t1=1
    reset
  end
  if $units = 4
    alterparam t3=1
    alterparam t2=1
    reset
  end
  op
  let v_errp = v(err_p)
  alter vhold dc = $&v_errp
  op
  let compared = 0.75*v(xcore.xu0.r)*$units/(-0.4/i(vrt))
  let v_r = v(xcore.xu0.r)
  set compared_a = "$&compared"
  set v_r_v = "$&v_r"

  noise v(isense) vhold dec 1 1e6 1e6
  let density = onoise_spectrum*onoise_spectrum
  let level = 10*log10(0.5*800*800*density/($compared_a*$compared_a))
  echo "fll_noise_m{$units}_a2_hz = $&density"
  echo "fll_noise_m{$units}_dbc_hz = $&level"
end

echo "v_r_v = $v_r_v"
.endc
.end
