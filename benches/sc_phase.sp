sc_phase testbench: non-overlap gaps at 110 MHz tap8
* ------------------------------------------------------------------------
* sc_phase.sp  Gap and power test of sc_phase
* ------------------------------------------------------------------------

* ------------------------------------------------------------------------
* Supplies and source
* ------------------------------------------------------------------------

.param period = {1/110e6}
.param te = 40p

vdut vdd  0 {vdd}
vaux vaux 0 {vdd}

vtap ts 0 pulse(0 {vdd} 1n {te} {te} {period/2-te} {period})
rtap ts tap8 200

* ------------------------------------------------------------------------
* Phase generator and its loads
* ------------------------------------------------------------------------

xdut vdd 0 tap8 phi1 phi2 sc_phase

* switch drivers, as two library-size inverters on each phase
xw1  phi1 0    cparasitic c=50f $ wire estimate
xl1  d1a  phi1 vaux vaux sg13_lv_pmos w=1.12u l=0.13u
xl2  d1a  phi1 0    0    sg13_lv_nmos w=0.74u l=0.13u
xl3  d1b  phi1 vaux vaux sg13_lv_pmos w=1.12u l=0.13u
xl4  d1b  phi1 0    0    sg13_lv_nmos w=0.74u l=0.13u
xw2  phi2 0    cparasitic c=50f $ wire estimate
xl5  d2a  phi2 vaux vaux sg13_lv_pmos w=1.12u l=0.13u
xl6  d2a  phi2 0    0    sg13_lv_nmos w=0.74u l=0.13u
xl7  d2b  phi2 vaux vaux sg13_lv_pmos w=1.12u l=0.13u
xl8  d2b  phi2 0    0    sg13_lv_nmos w=0.74u l=0.13u

* ------------------------------------------------------------------------
* Run and measures
* ------------------------------------------------------------------------

.control
set num_threads=1
option method=trap
tran 1p 60n 0 20p

let supply = v(vdd)
let vs = supply[0]
let mid = 0.5*vs
let period = 1/110e6
let start = 1e-9 + 20e-12

* both gaps in cycles 1 to 5, by 50% crossings
let gap = 1
let k = 1
while k < 6
  let tfall = start + k*period + period/2 - 0.5e-9
  let trise = start + k*period - 0.5e-9
  let p1fall = -1
  let p2rise = -1
  let p2fall = -1
  let p1rise = -1
  meas tran p1fall when v(phi1)=$&mid fall=1 td=$&tfall > /dev/null
  meas tran p2rise when v(phi2)=$&mid rise=1 td=$&tfall > /dev/null
  meas tran p2fall when v(phi2)=$&mid fall=1 td=$&trise > /dev/null
  meas tran p1rise when v(phi1)=$&mid rise=1 td=$&trise > /dev/null
  if p1fall < 0 | p2rise < 0 | p2fall < 0 | p1rise < 0
    echo "sc_phase bench error: missing edge in cycle $&k"
    quit 1
  end
  let gap12 = p2rise - p1fall
  let gap21 = p1rise - p2fall
  if gap12 < gap
    let gap = gap12
  end
  if gap21 < gap
    let gap = gap21
  end
  let k = k + 1
end

let gap_min_ps = gap*1e12
echo "gap_min_ps = $&gap_min_ps"

* power at 100 MHz
alter @vtap[pulse] = [ 0 $&vs 1n 40p 40p 4.96n 10n ]
tran 1p 60n 0 20p
let supply = v(vdd)
let vs = supply[0]
let power = 1
meas tran power avg i(vdut) from=20n to=60n > /dev/null
if power > 0
  echo "sc_phase bench error: no supply current"
  quit 1
end
let power_uw = -power*vs*1e6
echo "power_uw = $&power_uw"
.endc

.end
