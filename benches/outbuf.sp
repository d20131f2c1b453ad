outbuf testbench: 800 MHz into 100 fF with asynchronous enable
* ------------------------------------------------------------------------
* outbuf.sp  Edge, duty and runt test of outbuf
* ------------------------------------------------------------------------

* ------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------

.param tp = 1.25n
.param te = 40p
.param r0 = 1n
.param f0 = {r0 + tp/2}

* en edges, each named by where it falls against in
.param e1 = {r0 + 4*tp + 300p}
.param e2 = {r0 + 12*tp + 20p}
.param e3 = {r0 + 18*tp - 10p}
.param e4 = {f0 + 26*tp - 10p}
.param e5 = {f0 + 32*tp}
.param e6 = {f0 + 40*tp}
.param e7 = {f0 + 46*tp + 10p}
.param e8 = {f0 + 54*tp + 300p}
.param e9 = {r0 + 60*tp + 100p}
.param e10 = {r0 + 60*tp + 400p}
.param e11 = {f0 + 64*tp - 100p}
.param e12 = {f0 + 64*tp + 150p}

* ------------------------------------------------------------------------
* Supplies and sources
* ------------------------------------------------------------------------

vdut vdd  0 {vdd}
vaux vaux 0 {vdd}

vin  is 0 pulse(0 {vdd} {r0} {te} {te} {tp/2-te} {tp})
rin  is in 200

* e1 mid-high, e2 just after a rising edge, e3 just before one, e4 just
* before a falling edge, e5 and e6 on it, e7 just after it, e8 mid-low,
* e9 to e10 a short pulse while in is high, e11 to e12 one across a fall
ven  es 0 pwl(
+ {e1}  0     {e1+te}  {vdd}
+ {e2}  {vdd} {e2+te}  0
+ {e3}  0     {e3+te}  {vdd}
+ {e4}  {vdd} {e4+te}  0
+ {e5}  0     {e5+te}  {vdd}
+ {e6}  {vdd} {e6+te}  0
+ {e7}  0     {e7+te}  {vdd}
+ {e8}  {vdd} {e8+te}  0
+ {e9}  0     {e9+te}  {vdd}
+ {e10} {vdd} {e10+te} 0
+ {e11} 0     {e11+te} {vdd}
+ {e12} {vdd} {e12+te} 0 )
ren  es en 200

* ------------------------------------------------------------------------
* Buffer and its load
* ------------------------------------------------------------------------

xdut vdd 0 in en out outbuf

* clock-tree input, 100 fF in all
xw1  out  0    cparasitic c=92f $ wire estimate
xl1  ct   out  vaux vaux sg13_lv_pmos w=4.48u l=0.13u
xl2  ct   out  0    0    sg13_lv_nmos w=2.96u l=0.13u

* ------------------------------------------------------------------------
* Run and measures
* ------------------------------------------------------------------------

.control
set num_threads=1
option method=trap
tran 1p 88n 0 5p

let supply = v(vdd)
let vs = supply[0]
let lo = 0.1*vs
let mid = 0.5*vs
let hi = 0.9*vs
let p20 = 0.2*vs
let p80 = 0.8*vs
let period = 1.25e-9

* edges and duty over four steady cycles after e3
let slew = 0
let duty = 0
let k = 0
while k < 4
  let tstart = 1e-9 + (21+k)*period - 0.2e-9
  let trise = 1
  let tfall = 1
  let tr = 1
  let tf = 1
  meas tran trise trig v(out) val=$&p20 rise=1 td=$&tstart targ v(out) val=$&p80 rise=1 td=$&tstart > /dev/null
  meas tran tfall trig v(out) val=$&p80 fall=1 td=$&tstart targ v(out) val=$&p20 fall=1 td=$&tstart > /dev/null
  meas tran tr when v(out)=$&mid rise=1 td=$&tstart > /dev/null
  meas tran tf when v(out)=$&mid fall=1 td=$&tstart > /dev/null
  if trise = 1 | tfall = 1 | tr = 1 | tf = 1
    echo "outbuf bench error: no steady pulse in cycle $&k"
    quit 1
  end
  if trise > slew
    let slew = trise
  end
  if tfall > slew
    let slew = tfall
  end
  let error = abs((tf - tr)/period - 0.5)
  if error > duty
    let duty = error
  end
  let k = k + 1
end

* out must stay low while en is low
let held = 1
let peak = -1
meas tran peak max v(out) from=3.5n to=8.4n > /dev/null
if peak > lo | peak < -0.5
  let held = 0
end
let peak = -1
meas tran peak max v(out) from=19.5n to=24.5n > /dev/null
if peak > lo | peak < -0.5
  let held = 0
end

* runts: excursions that miss the upper rail or are narrow at mid-rail
let above = v(out) gt lo
let n = length(above)
let step = above[1,n-1] - above[0,n-2]
let starts = step gt 0.5
let count_lo = floor(mean(starts)*length(starts) + 0.5)
let above = v(out) gt hi
let step = above[1,n-1] - above[0,n-2]
let starts = step gt 0.5
let count_hi = floor(mean(starts)*length(starts) + 0.5)
let above = v(out) gt mid
let step = above[1,n-1] - above[0,n-2]
let starts = step gt 0.5
let count_mid = floor(mean(starts)*length(starts) + 0.5)
if count_mid < 20
  echo "outbuf bench error: only $&count_mid pulses at out"
  quit 1
end
let runts = count_lo - count_hi
let k = 1
while k <= count_mid
  let tr = -1
  meas tran tr when v(out)=$&mid rise=$&k > /dev/null
  let tf = -1
  meas tran tf when v(out)=$&mid fall=1 td=$&tr > /dev/null
  if tr < 0 | tf < 0
    echo "outbuf bench error: pulse $&k has no end"
    quit 1
  end
  if tf - tr < 0.4*period
    let runts = runts + 1
  end
  let k = k + 1
end

* driver power at 800 MHz
let power = 1
meas tran power avg i(vdut) from=27.25n to=32.25n > /dev/null
if power > 0
  echo "outbuf bench error: no supply current"
  quit 1
end
let power_uw = -power*vs*1e6

let slew_ps = slew*1e12
let duty_error_pct = duty*100
echo "slew_ps = $&slew_ps"
echo "duty_error_pct = $&duty_error_pct"
echo "runts = $&runts"
echo "held_low = $&held"
echo "pulses = $&count_mid"
echo "power_uw = $&power_uw"
.endc

.end
