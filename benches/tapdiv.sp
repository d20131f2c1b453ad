tapdiv testbench: tap8 duty cycle at 880 MHz
* ------------------------------------------------------------------------
* tapdiv.sp  tap8 duty cycle
* ------------------------------------------------------------------------

.param fosc = 880e6

* ------------------------------------------------------------------------
* Supply, oscillator and div2
* ------------------------------------------------------------------------

* The supply ramps from 0 V, because the operating point on a full supply
* does not converge at the slow corner.
vdd  vdd 0 pwl(0 0 10n {vdd})

* 40 ps edges, buffered by an inverter pair as the ring output would be
vsrc  src   0   pulse(0 {vdd} 0 40p 40p {0.5/fosc - 40p} {1/fosc})
xdp1  osc_n src   vdd vdd sg13_lv_pmos w=2.0u l=0.13u
xdn1  osc_n src   0   0   sg13_lv_nmos w=1.0u l=0.13u
xdp2  osc   osc_n vdd vdd sg13_lv_pmos w=4.0u l=0.13u
xdn2  osc   osc_n 0   0   sg13_lv_nmos w=2.0u l=0.13u
xwosc osc   0     cparasitic c=5f                      $ wire estimate

xdiv  vdd 0 osc div2 div2b div2

* counter clock-buffer inputs
xwq   div2  0 cparasitic c=3f                          $ wire estimate
xwqb  div2b 0 cparasitic c=3f                          $ wire estimate
xcap  ca1 div2  vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xcan  ca1 div2  0   0   sg13_lv_nmos w=0.5u l=0.13u
xcbp  cb1 div2b vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xcbn  cb1 div2b 0   0   sg13_lv_nmos w=0.5u l=0.13u

* ------------------------------------------------------------------------
* Divider, loaded by sc_phase
* ------------------------------------------------------------------------

xwdiv div2  0 cparasitic c=2f                          $ wire estimate
xdut  vdd 0 div2 tap8 tapdiv

xwtap  tap8 0 cparasitic c=10f                         $ wire estimate
xphase vdd 0 tap8 phi1 phi2 sc_phase
xwphi1 phi1 0 cparasitic c=50f
xwphi2 phi2 0 cparasitic c=50f

* ------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------

.control
set num_threads=1
option method=trap

* The first eight tap8 periods are left for settling, and the next eight
* are measured, with two more in hand.
let period = 1 / 880e6
let t_skip = 8 * 8 * period
let tstop  = 18 * 8 * period + 2 * period
let tmax   = period / 50
tran $&tmax $&tstop 0 $&tmax

let n     = length(time)
let supply = v(vdd)
let rail  = supply[n-1]
let half  = rail / 2
let tnext = time[1,n-1]
let after = tnext gt t_skip

* rises counted first, so no measure can fail
let tap_hi = v(tap8) gt half
let tap_up = ((tap_hi[1,n-1] - tap_hi[0,n-2]) gt 0.5) and after
let tap_count = floor(mean(tap_up) * length(tap_up) + 0.5)

let worst = (tap_count lt 9) ? 100 : 0
let k = (tap_count lt 9) ? tap_count : 1
let k_end = (tap_count lt 9) ? tap_count : 9
while k lt k_end
  meas tran t_up   when v(tap8)=$&half rise=$&k from=$&t_skip > /dev/null
  meas tran t_down when v(tap8)=$&half fall=1 from=$&t_up > /dev/null
  let edge = k + 1
  meas tran t_next when v(tap8)=$&half rise=$&edge from=$&t_skip > /dev/null
  let duty_error = abs((t_down - t_up) / (t_next - t_up) - 0.5) * 100

  * a tap8 period other than eight osc periods is a fault as well
  let duty_error = (abs((t_next - t_up) / period - 8) gt 0.25) ? 100 : duty_error
  let worst = (duty_error gt worst) ? duty_error : worst
  let k = k + 1
end
let tap8_duty_error_pct = worst
echo "tap8 rises $&tap_count, worst duty error $&worst %"

print tap8_duty_error_pct
.endc

.end
