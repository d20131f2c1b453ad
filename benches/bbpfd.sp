bbpfd testbench: lead sweep and frequency detection at 50 MHz
* ------------------------------------------------------------------------
* bbpfd.sp  Decision, settling and frequency test of bbpfd
* ------------------------------------------------------------------------

* ------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------

.param t0 = 10n
.param tp = 20n
.param te = 40p
.param ts = {tp/0.9}
.param tf = {tp/1.1}

* fb lead per reference cycle, positive when fb is late
.param c0 = {t0 + 0*tp - 2n}
.param c1 = {t0 + 1*tp + 50p}
.param c2 = {t0 + 2*tp - 50p}
.param c3 = {t0 + 3*tp + 10p}
.param c4 = {t0 + 4*tp - 10p}
.param c5 = {t0 + 5*tp + 3p}
.param c6 = {t0 + 6*tp - 3p}
.param c7 = {t0 + 7*tp + 1p}
.param c8 = {t0 + 8*tp - 1p}

* slow fb from 1 ns ahead of cycle 9, fast fb after it
.param s0 = {t0 + 9*tp - 1n}
.param f0 = {s0 + 10*ts + tf}

* ------------------------------------------------------------------------
* Supplies and sources
* ------------------------------------------------------------------------

vdut vdd   0 {vdd}
vaux vaux  0 {vdd}

vref rs 0 pulse(0 {vdd} {t0} {te} {te} {tp/2-te} {tp})

* The three fb sources are in series and never pulse at the same time.
vfc  fs1 0   pwl(
+ {c0} 0 {c0+te} {vdd} {c0+tp/2} {vdd} {c0+tp/2+te} 0
+ {c1} 0 {c1+te} {vdd} {c1+tp/2} {vdd} {c1+tp/2+te} 0
+ {c2} 0 {c2+te} {vdd} {c2+tp/2} {vdd} {c2+tp/2+te} 0
+ {c3} 0 {c3+te} {vdd} {c3+tp/2} {vdd} {c3+tp/2+te} 0
+ {c4} 0 {c4+te} {vdd} {c4+tp/2} {vdd} {c4+tp/2+te} 0
+ {c5} 0 {c5+te} {vdd} {c5+tp/2} {vdd} {c5+tp/2+te} 0
+ {c6} 0 {c6+te} {vdd} {c6+tp/2} {vdd} {c6+tp/2+te} 0
+ {c7} 0 {c7+te} {vdd} {c7+tp/2} {vdd} {c7+tp/2+te} 0
+ {c8} 0 {c8+te} {vdd} {c8+tp/2} {vdd} {c8+tp/2+te} 0 )
vfs  fs2 fs1 pulse(0 {vdd} {s0} {te} {te} {ts/2-te} {ts} 11)
vff  fs  fs2 pulse(0 {vdd} {f0} {te} {te} {tf/2-te} {tf} 11)

rref rs ref 200
rfb  fs fb  200

* ------------------------------------------------------------------------
* Detector and its load
* ------------------------------------------------------------------------

xdut vdd 0 ref fb bb bbpfd

* logic input, as a library-size inverter
xw1  bb   0    cparasitic c=5f $ wire estimate
xl1  bbl  bb   vaux vaux sg13_lv_pmos w=1.12u l=0.13u
xl2  bbl  bb   0    0    sg13_lv_nmos w=0.74u l=0.13u

* ------------------------------------------------------------------------
* Run and measures
* ------------------------------------------------------------------------

.control
set num_threads=1
option method=trap
tran 1p 625n 0 20p

let supply = v(vdd)
let vs = supply[0]
let hi = 0.9*vs
let lo = 0.1*vs
let first = 10e-9 + 20e-12
let period = 20e-9

* lead sweep, cycles 1 to 8
let lead = vector(8)
let lead[0] = 50
let lead[1] = -50
let lead[2] = 10
let lead[3] = -10
let lead[4] = 3
let lead[5] = -3
let lead[6] = 1
let lead[7] = -1

* Cycle 0 leaves bb low, so each later cycle must move it.
let tsample = first + 10e-9
let level = -999
meas tran level find v(bb) at=$&tsample > /dev/null
if level < -900
  echo "bbpfd bench error: no sample in cycle 0"
  quit 1
end
let previous = 0
if level < lo
  let previous = 1
end

let right = vector(8)*0
let settle = -1
let k = 0
while k < 8
  let tref = first + (k+1)*period
  let tfb = tref + lead[k]*1e-12
  let later = tref
  if tfb > tref
    let later = tfb
  end
  let expect = 0
  if lead[k] > 0
    let expect = 1
  end

  * bb at the falling ref edge and at the next rising one
  let tsample = tref + 10e-9
  let level = -999
  meas tran level find v(bb) at=$&tsample > /dev/null
  let tnext = tref + period
  let held = -999
  meas tran held find v(bb) at=$&tnext > /dev/null
  if level < -900 | held < -900
    echo "bbpfd bench error: no sample in cycle $&k"
    quit 1
  end
  if expect = 1 & level > hi & held > hi
    let right[k] = 1
  end
  if expect = 0 & level < lo & held < lo
    let right[k] = 1
  end

  * settling from the later edge, where bb had to move
  if right[k] = 1 & previous = 1
    let tstart = tref - 1e-9
    let tstop = tref + 10e-9
    let cross = -1
    if expect = 1
      meas tran cross when v(bb)=$&hi rise=last from=$&tstart to=$&tstop > /dev/null
    else
      meas tran cross when v(bb)=$&lo fall=last from=$&tstart to=$&tstop > /dev/null
    end
    if cross < 0
      echo "bbpfd bench error: no settling edge in cycle $&k"
      quit 1
    end
    let delay = cross - later
    if delay > settle
      let settle = delay
    end
  end
  let previous = right[k]
  let k = k + 1
end

* least lead right in both orders, with every larger lead right too
let resolution = 1000
let m = 0
let good = 1
while m < 4
  if right[2*m] = 0 | right[2*m+1] = 0
    let good = 0
  end
  if good = 1
    let resolution = lead[2*m]
  end
  let m = m + 1
end

* frequency test, fb slow in cycles 10 to 19, fast in cycles 21 to 30
let freqok = 1
let k = 10
while k < 31
  if k <> 20
    let tsample = first + k*period + 10e-9
    let level = -999
    meas tran level find v(bb) at=$&tsample > /dev/null
    if level < -900
      echo "bbpfd bench error: no sample in cycle $&k"
      quit 1
    end
    if k < 20 & level < hi
      let freqok = 0
    end
    if k > 20 & level > lo
      let freqok = 0
    end
  end
  let k = k + 1
end

* detector power over the lead sweep
let tstart = first + period
let tstop = first + 9*period
let power = 1
meas tran power avg i(vdut) from=$&tstart to=$&tstop > /dev/null
if power > 0
  echo "bbpfd bench error: no supply current"
  quit 1
end
let power_uw = -power*vs*1e6

let settle_ps = settle*1e12
echo "resolution_ps = $&resolution"
echo "settle_ps = $&settle_ps"
echo "freq_ok = $&freqok"
echo "power_uw = $&power_uw"
.endc

.end
