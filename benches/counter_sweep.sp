counter sweep: every N from 8 to 16, restart latency and power
* ------------------------------------------------------------------------
* counter_sweep.sp  Every division ratio, restart latency, power
* ------------------------------------------------------------------------

.param nn        = 16
.param fosc      = 880e6
.param t_release = 5.23n
.param t_again   = 200n

* ------------------------------------------------------------------------
* Supplies, oscillator and div2
* ------------------------------------------------------------------------

vdd  vdd     0 {vdd}
vdiv vdd_div 0 {vdd}
vcnt vdd_cnt 0 {vdd}

* 40 ps edges, buffered by an inverter pair as the ring output would be
vsrc  src   0   pulse(0 {vdd} 0 40p 40p {0.5/fosc - 40p} {1/fosc})
xdp1  osc_n src   vdd vdd sg13_lv_pmos w=2.0u l=0.13u
xdn1  osc_n src   0   0   sg13_lv_nmos w=1.0u l=0.13u
xdp2  osc   osc_n vdd vdd sg13_lv_pmos w=4.0u l=0.13u
xdn2  osc   osc_n 0   0   sg13_lv_nmos w=2.0u l=0.13u
xwosc osc   0     cparasitic c=5f                      $ wire estimate

xdiv  vdd_div 0 osc div2 div2b div2
xwq   div2  0 cparasitic c=3f                          $ wire estimate
xwqb  div2b 0 cparasitic c=3f                          $ wire estimate

* ------------------------------------------------------------------------
* Division ratio and restart
* ------------------------------------------------------------------------

vn4 n4_src 0 {vdd * floor(nn / 16)}
vn3 n3_src 0 {vdd * (floor(nn / 8) - 2 * floor(nn / 16))}
vn2 n2_src 0 {vdd * (floor(nn / 4) - 2 * floor(nn / 8))}
vn1 n1_src 0 {vdd * (floor(nn / 2) - 2 * floor(nn / 4))}
vn0 n0_src 0 {vdd * (nn - 2 * floor(nn / 2))}
rn4 n4_src n4 10k
rn3 n3_src n3 10k
rn2 n2_src n2 10k
rn1 n1_src n1 10k
rn0 n0_src n0 10k

* released at t_release, raised for six osc periods, released again at
* t_release + t_again with the other div2 phase
vrs  rs_src 0 pulse({vdd} 0 {t_release} 40p 40p {t_again - 6/fosc} {t_again})
xrp1 rs_n    rs_src vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xrn1 rs_n    rs_src 0   0   sg13_lv_nmos w=0.3u l=0.13u
xrp2 restart rs_n   vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xrn2 restart rs_n   0   0   sg13_lv_nmos w=0.3u l=0.13u

* ------------------------------------------------------------------------
* Counter, loaded by the bbpfd input
* ------------------------------------------------------------------------

xdut vdd_cnt 0 osc div2 div2b n4 n3 n2 n1 n0 restart fb counter

xwfb   fb   0 cparasitic c=5f                          $ wire estimate
xfbp   fb_l fb   vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xfbn   fb_l fb   0   0   sg13_lv_nmos w=0.15u l=0.13u

* ------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------

.control
set num_threads=1
option method=trap

* vectors that outlive a run must be made before the first one
let period   = 1 / 880e6
let rises    = vector(16)
let errors   = 0
let gap      = 0
let t_first  = 0
let t_second = 0
let tstop    = 0
let tmax     = 0
let t_start  = 0
let t_stop   = 0

foreach ratio 8 9 10 11 12 13 14 15 16
  * second release an odd number of osc periods after the first
  let gap = (9 * $ratio + 11 + $ratio - 2 * floor($ratio / 2)) * period
  alterparam nn = $ratio
  alterparam t_again = $&gap
  reset
  let t_first  = 5.23e-9
  let t_second = t_first + gap
  let tstop = t_second + ($ratio + 4) * period
  let tmax  = period / 50
  tran $&tmax $&tstop 0 $&tmax

  let n     = length(time)
  let half  = mean(v(vdd)) / 2
  let tnext = time[1,n-1]
  let first_run = (tnext gt t_first) and (tnext lt t_second)
  let fb_hi = v(fb) gt half
  let fb_up = ((fb_hi[1,n-1] - fb_hi[0,n-2]) gt 0.5) and first_run
  let fb_count = floor(mean(fb_up) * length(fb_up) + 0.5)
  let fb_count = (fb_count gt 16) ? 16 : fb_count
  let k = 0
  while k lt fb_count
    let edge = k + 1
    meas tran t_edge when v(fb)=$&half rise=$&edge from=$&t_first > /dev/null
    let rises[k] = t_edge
    let k = k + 1
  end
  let wrong = (fb_count lt 9) ? 9 - fb_count : 0
  let k = 1
  while k lt fb_count
    let cycles = (rises[k] - rises[k-1]) / period
    let wrong = wrong + ((abs(cycles - $ratio) gt 0.25) ? 1 : 0)
    let k = k + 1
  end
  let errors = errors + wrong

  * latency after each release, in osc periods and in launching osc rises
  let latency1 = (rises[0] - t_first) / period
  meas tran osc1 when v(osc)=$&half rise=1 from=$&t_first > /dev/null
  let t_from = rises[0] - period
  meas tran launch1 when v(osc)=$&half rise=1 from=$&t_from > /dev/null
  let edge1 = floor((launch1 - osc1) / period + 0.5) + 1
  meas tran fb2 when v(fb)=$&half rise=1 from=$&t_second > /dev/null
  let latency2 = (fb2 - t_second) / period
  meas tran osc2 when v(osc)=$&half rise=1 from=$&t_second > /dev/null
  let t_from = fb2 - period
  meas tran launch2 when v(osc)=$&half rise=1 from=$&t_from > /dev/null
  let edge2 = floor((launch2 - osc2) / period + 0.5) + 1
  echo "N $ratio: fb rises $&fb_count, wrong or missing periods $&wrong, latency $&latency1 and $&latency2 periods, launched by osc rise $&edge1 and $&edge2 after release"
end
echo "every N: wrong or missing periods $&errors"

* power at 800 MHz and N = 16, over four fb periods after eight
alterparam fosc = 800e6
alterparam nn = 16
alterparam t_again = 1
reset
let period = 1 / 800e6
let t_start = 5.23e-9 + 8 * 16 * period
let t_stop  = t_start + 4 * 16 * period
let tmax    = period / 50
tran $&tmax $&t_stop 0 $&tmax
meas tran i_div avg i(vdiv) from=$&t_start to=$&t_stop > /dev/null
meas tran i_cnt avg i(vcnt) from=$&t_start to=$&t_stop > /dev/null
let p_div = -i_div * mean(v(vdd)) * 1e6
let p_cnt = -i_cnt * mean(v(vdd)) * 1e6
echo "power at 800 MHz, N 16: div2 $&p_div uW, counter $&p_cnt uW"
.endc

.end
