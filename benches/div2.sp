div2 testbench: input frequency range of the TSPC divide-by-two
* ------------------------------------------------------------------------
* div2.sp  Input frequency range of div2
* ------------------------------------------------------------------------

.param fin_mhz = 300

* ------------------------------------------------------------------------
* Supply and input
* ------------------------------------------------------------------------

vdd  vdd 0 {vdd}

* 40 ps edges, buffered by an inverter pair as the ring output would be
vsrc  src   0   pulse(0 {vdd} 0 40p 40p {0.5e-6/fin_mhz - 40p} {1e-6/fin_mhz})
xdp1  osc_n src   vdd vdd sg13_lv_pmos w=2.0u l=0.13u
xdn1  osc_n src   0   0   sg13_lv_nmos w=1.0u l=0.13u
xdp2  osc   osc_n vdd vdd sg13_lv_pmos w=4.0u l=0.13u
xdn2  osc   osc_n 0   0   sg13_lv_nmos w=2.0u l=0.13u
xwosc osc   0     cparasitic c=5f                      $ wire estimate

* ------------------------------------------------------------------------
* Divider, loaded by the counter and tapdiv
* ------------------------------------------------------------------------

xdut vdd 0 osc q qb div2
xwq  q   0 cparasitic c=3f                             $ wire estimate
xwqb qb  0 cparasitic c=3f                             $ wire estimate

* N = 16, restart low, through source resistance
vhi  hi 0 {vdd}
rn4  hi n4 10k
rn3  n3 0  10k
rn2  n2 0  10k
rn1  n1 0  10k
rn0  n0 0  10k
rrs  restart 0 10k

xload vdd 0 osc q qb n4 n3 n2 n1 n0 restart fb counter
xwqt  q   0 cparasitic c=2f                            $ wire estimate
xtap  vdd 0 q tap8 tapdiv

* bbpfd and sc_phase inputs
xwfb   fb   0 cparasitic c=5f                          $ wire estimate
xfbp   fb_l fb   vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xfbn   fb_l fb   0   0   sg13_lv_nmos w=0.15u l=0.13u
xwtap  tap8 0 cparasitic c=5f                          $ wire estimate
xtapp  tap_l tap8 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xtapn  tap_l tap8 0   0   sg13_lv_nmos w=0.15u l=0.13u

* ------------------------------------------------------------------------
* Frequency runs
* ------------------------------------------------------------------------

.control
set num_threads=1
option method=trap

* A run passes when, over 16 input cycles after 8 cycles of settling,
* q and qb each rise exactly 8 times and swing to within 10% of the rails.
let fmin_ok  = 0
let fmax_mhz = 0
let fast_failed = 0

foreach fmhz 300 1100 1400 1800 2200 2800
  if fast_failed = 0
    alterparam fin_mhz = $fmhz
    reset
    let period = 1e-6 / $fmhz
    let tstop  = 24 * period
    let tmax   = period / 50
    tran $&tmax $&tstop 0 $&tmax

    let n     = length(time)
    let rail  = mean(v(vdd))
    let tnext = time[1,n-1]
    let win   = (tnext gt 8 * period) and (tnext lt 24 * period)
    let osc_hi = v(osc) gt rail / 2
    let q_hi   = v(q) gt rail / 2
    let qb_hi  = v(qb) gt rail / 2
    let osc_up = ((osc_hi[1,n-1] - osc_hi[0,n-2]) gt 0.5) and win
    let q_up   = ((q_hi[1,n-1] - q_hi[0,n-2]) gt 0.5) and win
    let qb_up  = ((qb_hi[1,n-1] - qb_hi[0,n-2]) gt 0.5) and win
    let osc_rises = mean(osc_up) * length(osc_up)
    let q_rises   = mean(q_up) * length(q_up)
    let qb_rises  = mean(qb_up) * length(qb_up)

    let inside = time gt 8 * period
    let q_top  = vecmax(v(q) * inside)
    let qb_top = vecmax(v(qb) * inside)
    let q_bottom  = vecmin(v(q) * inside + rail * (1 - inside))
    let qb_bottom = vecmin(v(qb) * inside + rail * (1 - inside))

    * counts are sums of floats, so compare within half a count
    let ok = (abs(osc_rises - 16) lt 0.5) and (abs(q_rises - 8) lt 0.5)
    let ok = ok and (abs(qb_rises - 8) lt 0.5)
    let ok = ok and (q_top gt 0.9 * rail) and (qb_top gt 0.9 * rail)
    let ok = ok and (q_bottom lt 0.1 * rail) and (qb_bottom lt 0.1 * rail)
    echo "run $fmhz MHz: input rises $&osc_rises, q rises $&q_rises, qb rises $&qb_rises, pass $&ok"

    if $fmhz = 300
      let fmin_ok = ok
    else
      if ok = 1
        let fmax_mhz = $fmhz
      else
        let fast_failed = 1
      end
    end
  end
end

print fmax_mhz
print fmin_ok
.endc

.end
