counter testbench: division ratio and fb skew at 880 MHz
* ------------------------------------------------------------------------
* counter.sp  Division ratio and fb skew
* ------------------------------------------------------------------------

.param nn        = 16
.param fosc      = 880e6
.param t_release = 5.23n

* ------------------------------------------------------------------------
* Supply, oscillator and div2
* ------------------------------------------------------------------------

vdd  vdd 0 {vdd}

* 40 ps edges, buffered by an inverter pair as the ring output would be
vsrc  src   0   pulse(0 {vdd} 0 40p 40p {0.5/fosc - 40p} {1/fosc})
xdp1  osc_n src   vdd vdd sg13_lv_pmos w=2.0u l=0.13u
xdn1  osc_n src   0   0   sg13_lv_nmos w=1.0u l=0.13u
xdp2  osc   osc_n vdd vdd sg13_lv_pmos w=4.0u l=0.13u
xdn2  osc   osc_n 0   0   sg13_lv_nmos w=2.0u l=0.13u
xwosc osc   0     cparasitic c=5f                      $ wire estimate

xdiv  vdd 0 osc div2 div2b div2
xwq   div2  0 cparasitic c=3f                          $ wire estimate
xwqb  div2b 0 cparasitic c=3f                          $ wire estimate

* ------------------------------------------------------------------------
* Division ratio and restart
* ------------------------------------------------------------------------

* n4..n0 is nn in binary, each bit through a source resistance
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

* restart held from power-up, released away from any osc edge
vrs  rs_src 0 pulse({vdd} 0 {t_release} 40p 40p 1 2)
xrp1 rs_n    rs_src vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xrn1 rs_n    rs_src 0   0   sg13_lv_nmos w=0.3u l=0.13u
xrp2 restart rs_n   vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xrn2 restart rs_n   0   0   sg13_lv_nmos w=0.3u l=0.13u

* ------------------------------------------------------------------------
* Counter, loaded by the bbpfd input
* ------------------------------------------------------------------------

xdut vdd 0 osc div2 div2b n4 n3 n2 n1 n0 restart fb counter

xwfb   fb   0 cparasitic c=5f                          $ wire estimate
xfbp   fb_l fb   vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xfbn   fb_l fb   0   0   sg13_lv_nmos w=0.15u l=0.13u

* tapdiv clock-buffer input, beside the counter on div2
xwtap  div2  0 cparasitic c=2f                         $ wire estimate
xtapp  tap_c div2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xtapn  tap_c div2 0   0   sg13_lv_nmos w=0.3u l=0.13u

* ------------------------------------------------------------------------
* Runs at N = 8, 15 and 16
* ------------------------------------------------------------------------

.control
set num_threads=1
option method=trap

* vectors that outlive a run must be made before the first one
let period       = 1 / 880e6
let periods_min  = 8
let count_errors = 0
let fb_skew_ps   = 0
let rises = vector(16)
let tstop = 0
let tmax  = 0

foreach ratio 8 15 16
  alterparam nn = $ratio
  reset
  let tstop = 5.23e-9 + ($ratio * (periods_min + 1) + 4) * period
  let tmax  = period / 50
  tran $&tmax $&tstop 0 $&tmax

  let n     = length(time)
  let rail  = mean(v(vdd))
  let half  = rail / 2
  let tnext = time[1,n-1]
  let after = tnext gt 5.23e-9

  * fb edges after restart falls, counted first so no measure can fail
  let fb_hi = v(fb) gt half
  let fb_up = ((fb_hi[1,n-1] - fb_hi[0,n-2]) gt 0.5) and after
  let fb_count = floor(mean(fb_up) * length(fb_up) + 0.5)
  let fb_count = (fb_count gt 16) ? 16 : fb_count
  let k = 0
  while k lt fb_count
    let edge = k + 1
    meas tran t_edge when v(fb)=$&half rise=$&edge from=5.23e-9 > /dev/null
    let rises[k] = t_edge
    let k = k + 1
  end

  * osc periods between successive fb rises, and periods never seen
  let seen = fb_count - 1
  let missing = (seen lt periods_min) ? periods_min - seen : 0
  let wrong = 0
  let k = 1
  while k lt fb_count
    let cycles = (rises[k] - rises[k-1]) / period
    let wrong = wrong + ((abs(cycles - $ratio) gt 0.25) ? 1 : 0)
    let k = k + 1
  end
  let count_errors = count_errors + wrong + missing
  echo "N $ratio: fb rises $&fb_count, wrong counts $&wrong, periods missing $&missing"

  * delay from the launching osc rise to each fb rise
  if $ratio = 15
    let shortest = 1
    let longest  = 0
    let k = 0
    while k lt fb_count
      let t_from = rises[k] - period
      meas tran t_launch when v(osc)=$&half rise=1 from=$&t_from > /dev/null
      let delay = rises[k] - t_launch
      let shortest = (delay lt shortest) ? delay : shortest
      let longest  = (delay gt longest) ? delay : longest
      let k = k + 1
    end
    let fb_skew_ps = (fb_count gt 1) ? (longest - shortest) * 1e12 : 1000
    echo "fb delay from osc: $&shortest to $&longest s"
  end
end

print count_errors
print fb_skew_ps
.endc

.end
