Ring oscillator frequency range and start-up over rsel and vctl
* ------------------------------------------------------------------------
* ring.sp  Ring frequency range and power-up start
* ------------------------------------------------------------------------

.csparam vsupply = {vdd}

* ------------------------------------------------------------------------
* Supply, control and range select
* ------------------------------------------------------------------------
* Every transient starts from a dead supply, so each grid point is also a
* power-up start at that control voltage.
vsup vdd 0 pwl(0 0 1n {vdd})

vamp ampout 0 0.6
ramp ampout vctl 2k                       $ amplifier output resistance

vsel1 rsel1set 0 0
vsel0 rsel0set 0 0
rsel1 rsel1set rsel1 1k
rsel0 rsel0set rsel0 1k

* ------------------------------------------------------------------------
* Ring and its load
* ------------------------------------------------------------------------
xdut vdd 0 vctl rsel1 rsel0 osc ring

* wire estimate to div2, the fb retime flip-flop and outbuf
xwire osc 0 cparasitic c=20f

* one smallest kit inverter for each clock input
xdivp ldiv osc vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xdivn ldiv osc 0   0   sg13_lv_nmos w=0.74u l=0.13u
xretp lret osc vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xretn lret osc 0   0   sg13_lv_nmos w=0.74u l=0.13u
xbufp lbuf osc vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xbufn lbuf osc 0   0   sg13_lv_nmos w=0.74u l=0.13u

* ------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------
.control
set num_threads=1
option method=trap
save osc

let half = vsupply/2
let flow = 1e6
let fhigh = 0
let failed = 0

foreach sel 0 1 2 3
  let bit1 = floor($sel/2)
  let bit0 = $sel - 2*bit1
  let level1 = bit1*vsupply
  let level0 = bit0*vsupply
  alter vsel1 dc = $&level1
  alter vsel0 dc = $&level0
  set row = ""

  foreach step 0 1 2 3 4 5 6
    let vg = 0.15 + $step*(vsupply - 0.3)/6
    alter vamp dc = $&vg

    * Slow points get a longer run for six edges and a coarser step that
    * still gives more than 50 steps a cycle below 1 GHz.
    if vg > 0.5
      tran 10p 30n 0 10p
    else
      tran 15p 100n 0 15p
    end

    let period = 0
    meas tran period trig v(osc) val=$&half rise=3 targ v(osc) val=$&half rise=6
    let fmhz = 0
    if period > 0
      let fmhz = 3/period/1e6
    else
      let failed = 1
    end
    if fmhz < flow
      let flow = fmhz
    end
    if fmhz > fhigh
      let fhigh = fmhz
    end
    set row = "$row $&fmhz"
    destroy all
  end

  echo rsel $sel MHz at vctl from 0.15 V to vdd - 0.15 V in six steps: $row
end

* A stopped ring fails both rows.
if failed > 0
  let flow = 1e6
  let fhigh = 0
end
echo f_low_mhz = $&flow
echo f_high_mhz = $&fhigh
.endc

.end
