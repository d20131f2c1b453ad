Suitra core bench: noise current of the comparison at the settled bias point
* ------------------------------------------------------------------------
* noise.sp  FLL noise with each bank as its equivalent resistor
* ------------------------------------------------------------------------
* The phase clocks are held low, so every switch is open, and a kit
* resistor on each reservoir draws what the settled bank drew. Units that
* are not enabled keep their resistor, which only loads their keeper.
.include @HEADER@
.include @NETLIST@

.param t3=0 t2=0 t1=1 t0=1

* bias and core first, drawn as in the transient
xbias vdd 0 en vr ib_amp ib_ring vg ok bias
xlok  okl ok 0 0 sg13_lv_nmos w=0.6u l=0.13u
xlamp ib_amp ib_amp 0 0 sg13_lv_nmos w=4u l=1u
xlrng ib_ring ib_ring 0 0 sg13_lv_nmos w=4u l=1u

xdut vdd 0 vg 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ trim3 trim2 trim1 trim0 err_p err_n swcap_core

vdd vdd 0 {vdd}
ven en 0 {vdd}
vt3 trim3 0 {t3*vdd}
vt2 trim2 0 {t2*vdd}
vt1 trim1 0 {t1*vdd}
vt0 trim0 0 {t0*vdd}

* banks, lengths from the settled transient
xbank0 xdut.xu0.s 0 0 rppd w=2u l=@BANK0@u
xbank1 xdut.xu1.s 0 0 rppd w=2u l=@BANK1@u
xbank2 xdut.xu2.s 0 0 rppd w=2u l=@BANK2@u
xbank3 xdut.xu3.s 0 0 rppd w=2u l=@BANK3@u

* err_n held at err_p's voltage, noise current read through the source
vhold err_n 0 dc 0.7 ac 1
hsense isense 0 vhold 1

.control
set num_threads=1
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
  let r_u0_draw = @n.xdut.xu0.xru.nr1[nsmm_rsh]
  echo "r_u0_draw_m$m = $&r_u0_draw"
  op
  let v_errp = v(err_p)
  alter vhold dc = $&v_errp
  op
  let i_compared = @n.xdut.xu0.xm2.nsg13_lv_nmos[ids]
  if $m > 1
    let i_compared = i_compared + @n.xdut.xu1.xm2.nsg13_lv_nmos[ids]
  end
  if $m > 2
    let i_compared = i_compared + @n.xdut.xu2.xm2.nsg13_lv_nmos[ids] + @n.xdut.xu3.xm2.nsg13_lv_nmos[ids]
  end
  let v_r = v(xdut.xu0.r)
  echo "i_compared_m$m = $&i_compared"
  echo "v_r_m$m = $&v_r"
  noise v(isense) vhold dec 1 1e6 1e6
  let i_noise_density = onoise_spectrum*onoise_spectrum
  echo "i_noise_density_m$m = $&i_noise_density"
end
.endc
.end
