Suitra model bench: current noise of the FLL reference branches
* ------------------------------------------------------------------------
* fll_noise.sp  Noise of R0, the regulators and the mirror at m = 2
* ------------------------------------------------------------------------
* The switches are open, and a kit resistor of R_u on each enabled reservoir
* stands in for its switched bank at lock, so M1 and the mirror carry their
* operating current. err_n is held at the diode voltage, where fll_amp
* holds it, and the noise current into that source is read at 1 MHz.
.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}
ven en 0 {vdd}

xbias vdd 0 en vr ib_amp ib_ring vg ok bias
xlamp ib_amp ib_amp 0 0 sg13_lv_nmos w=4u l=1u
xlrng ib_ring ib_ring 0 0 sg13_lv_nmos w=4u l=1u
xwok ok 0 cparasitic c=5f

xcore vdd 0 vg 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 vdd vdd err_p err_n swcap_core
xbank0 xcore.xu0.s 0 0 rppd w=2u l=24.45u
xbank1 xcore.xu1.s 0 0 rppd w=2u l=24.45u

vhold err_n 0 dc 0.7 ac 1
hsense isense 0 vhold 1

.control
set num_threads=1

* The core alone found no operating point at the slow corner without the
* 1 Gohm shunts, whose current noise is 4kT/1e9 against about 5e-23 A^2/Hz
option rshunt=1e9
op
let v_errp = v(err_p)
alter vhold dc = $&v_errp
op
let v_r = v(xcore.xu0.r)
let v_err = v(err_p)
echo "v_r = $&v_r"
echo "v_err = $&v_err"
noise v(isense) vhold dec 1 1e6 1e6
let i_noise_density = onoise_spectrum*onoise_spectrum
echo "i_noise_density = $&i_noise_density"
.endc
.end
