Ring oscillator range, supply pushing and relative gain over rsel and vctl
* ------------------------------------------------------------------------
* ring.sp  Ring range, supply pushing and gain
* ------------------------------------------------------------------------

.csparam vsupply = {vdd}

* ------------------------------------------------------------------------
* Supply, control and range select
* ------------------------------------------------------------------------
* Every transient starts from a dead supply. vstep adds the supply steps
* and vkick the control step of the pushing runs.
vsup   vnom   0      pwl(0 0 1n {vdd})
vstep  vdd    vnom   pwl(0 0 1 0)
vring  vdd    vddr   0

vamp   ampset 0      0.6
vkick  ampout ampset pwl(0 0 1 0)
ramp   ampout vctl   2k                  $ amplifier output resistance

vsel1  rsel1set 0    0
vsel0  rsel0set 0    0
rsel1  rsel1set rsel1 1k
rsel0  rsel0set rsel0 1k

* ------------------------------------------------------------------------
* Ring and its load
* ------------------------------------------------------------------------
xdut   vddr 0 vctl rsel1 rsel0 osc ring

* wire estimate to div2, the fb retime flip-flop and outbuf
xwire  osc 0 cparasitic c=20f

* one smallest kit inverter for each clock input
xdivp  ldiv osc vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xdivn  ldiv osc 0   0   sg13_lv_nmos w=0.74u l=0.13u
xretp  lret osc vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xretn  lret osc 0   0   sg13_lv_nmos w=0.74u l=0.13u
xbufp  lbuf osc vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xbufn  lbuf osc 0   0   sg13_lv_nmos w=0.74u l=0.13u

.control
set num_threads=1
option method=trap
save osc i(vring)

* ------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------
* Every run takes 100 time steps a period of its expected frequency. At
* 100 steps the frequency at 800 and 400 MHz reads 0.034% below a run at
* 400 steps a period, and pushing and gain agree within 0.2%. The error
* grows as the square of the step, so no run is accepted below 90 steps.
let half      = vsupply/2
let spanlow   = 0.15
let spanhigh  = vsupply - 0.15
let gridtol   = 5e-3
let searchtol = 2e-3
let pushtol   = 1e-4
let dv        = 0.01
let stepfrac  = 0.01
let steps     = 100

* results and search state
let fgrid   = vector(20)*0
let frail   = vector(2)*0
let target  = vector(2)*0
let selop   = vector(2)*0
let vop     = vector(2)*0
let found   = vector(2)*0
let vlo     = vector(2)*0
let flo     = vector(2)*0
let vhi     = vector(2)*0
let fhi     = vector(2)*0
let side    = vector(2)*0
let target[0] = 800e6
let target[1] = 400e6
let selop[0]  = 3
let selop[1]  = 0
let fa      = 0
let fb      = 0
let npts    = 0
let simtime = 0
let flow    = 1e6
let fhigh   = 0
let failed  = 0

* ------------------------------------------------------------------------
* Power-up runs
* ------------------------------------------------------------------------
* Jobs 0 and 1 start at the control rails (vctl = 0 with rsel 0, vctl =
* vdd with rsel 3). Jobs 2 to 21 walk five vctl points of each rsel, and
* jobs 22 to 29 search the 800 MHz (rsel 3) and 400 MHz (rsel 0) points by
* false position from the grid, four runs at most for each.
let job = 0
while job < 30
  let skip = 0
  if job < 2
    let vg = job*vsupply
    let sel = 3*job
    let pest = 1/(300e6 + job*1.5e9)
    let plong = 1/(150e6 + job*0.85e9)
  end
  if job >= 2 & job < 22
    let sel = floor((job - 2)/5)
    let k = job - 2 - 5*sel
    let vg = spanlow + k*(spanhigh - spanlow)/4
    * step and length from the neighbour below in vctl or rsel
    let fref = frail[0]
    let jump = 2.6
    if k > 0 & sel = 0
      let ix = k - 1
      let fref = fgrid[ix]
    end
    if sel > 0
      let ix = job - 7
      let fref = fgrid[ix]
      let jump = 1.35
    end
    if fref = 0
      let fref = 150
    end
    let plong = 1/(fref*1e6)
    let pest = plong/jump
  end
  if job >= 22
    let op = floor((job - 22)/4)
    let it = job - 22 - 4*op
    let sel = selop[op]
    let ft = target[op]
    if it = 0
      let base = 2 + 5*sel
      let kb = -1
      let k = 0
      while k < 4
        let ix = base - 2 + k
        let iy = ix + 1
        let fk0 = fgrid[ix]*1e6
        let fk1 = fgrid[iy]*1e6
        if fk0 <= ft & fk1 > ft & kb < 0
          let kb = k
        end
        let k = k + 1
      end
      if kb < 0
        let skip = 1
      else
        let vlo[op] = spanlow + kb*(spanhigh - spanlow)/4
        let vhi[op] = vlo[op] + (spanhigh - spanlow)/4
        let ix = base - 2 + kb
        let iy = ix + 1
        let flo[op] = fgrid[ix]*1e6
        let fhi[op] = fgrid[iy]*1e6
        let side[op] = 0
      end
    end
    if found[op] > 0
      let skip = 1
    end
    if skip = 0
      let vg = vlo[op] + (ft - flo[op])*(vhi[op] - vlo[op])/(fhi[op] - flo[op])
      let pest = 1/fhi[op]
      let plong = 1/flo[op]
    end
  end

  if skip = 0
    let bit1 = floor(sel/2)
    let bit0 = sel - 2*bit1
    let level1 = bit1*vsupply
    let level0 = bit0*vsupply
    alter vamp dc = $&vg
    alter vsel1 dc = $&level1
    alter vsel0 dc = $&level0
    let tsettle = 6e-9 + 6*plong
    let fpt = 0
    let tries = 0
    while tries < 3
      let tries = tries + 1
      let tlen = tsettle + 9*plong
      let tstep = pest/steps
      tran $&tstep $&tlen 0 $&tstep
      let simtime = simtime + tlen
      let fb = 0
      let fa = 0
      let pone = -1
      let wina = -1
      let winb = -1
      meas tran pone trig v(osc) val=$&half rise=1 td=$&tsettle targ v(osc) val=$&half rise=2 td=$&tsettle
      if pone > 0
        let m = floor((floor((tlen - tsettle)/pone) - 2)/2)
        if m >= 3
          let rb = 1 + m
          let re = 1 + 2*m
          meas tran wina trig v(osc) val=$&half rise=1 td=$&tsettle targ v(osc) val=$&half rise=$&rb td=$&tsettle
          meas tran winb trig v(osc) val=$&half rise=$&rb td=$&tsettle targ v(osc) val=$&half rise=$&re td=$&tsettle
          if wina > 0 & winb > 0
            let fa = m/wina
            let fb = m/winb
          end
        end
      end
      let npts = length(time)
      destroy all

      * A run counts once its two windows agree and it ran at 90 or more
      * steps a period. Otherwise it reruns at the step its last window
      * asks for, with three times the settling time if the windows
      * differed, three runs at most.
      if fb > 0
        let perstep = 1/(fb*tstep)
        let drift = abs(fa - fb)/fb
        echo try $&tries points $&npts steps a period $&perstep drift $&drift
        if drift < gridtol & perstep > 0.9*steps
          let fpt = fb
          break
        end
        let pest = 1/(1.1*fb)
        let plong = 1.1/fb
        if drift >= gridtol
          let tsettle = 3*tsettle
        end
      else
        echo try $&tries points $&npts without two windows
        let pest = pest/1.5
        let plong = 3*plong
        let tsettle = 3*tsettle
      end
    end

    if job < 2
      let frail[job] = fpt/1e6
    end
    if job >= 2 & job < 22
      let ix = job - 2
      let fgrid[ix] = fpt/1e6
      if fpt > 0
        if fpt/1e6 < flow
          let flow = fpt/1e6
        end
        if fpt/1e6 > fhigh
          let fhigh = fpt/1e6
        end
      end
    end
    if job >= 22 & fpt > 0
      if abs(fpt/ft - 1) < searchtol
        let found[op] = 1
        let vop[op] = vg
      end
      if fpt < ft
        let vlo[op] = vg
        let flo[op] = fpt
        if side[op] < 0
          let fhi[op] = ft + (fhi[op] - ft)/2
        end
        let side[op] = -1
      else
        let vhi[op] = vg
        let fhi[op] = fpt
        if side[op] > 0
          let flo[op] = ft - (ft - flo[op])/2
        end
        let side[op] = 1
      end
    end
    if fpt = 0
      let failed = 1
    end
    let fmhz = fpt/1e6
    echo job $&job rsel $&sel vctl $&vg MHz $&fmhz tries $&tries
  end
  let job = job + 1
end

* ------------------------------------------------------------------------
* Supply pushing and relative gain
* ------------------------------------------------------------------------
* One run at each operating point from power-up. The supply steps by +1%
* and -1% of vdd, then returns while vctl steps up by dv. Each segment is
* measured over two windows of four periods after it has settled.
let pushing = vector(2)*0
let kvco    = vector(2)*0
let gain    = vector(2)*0
let valid   = vector(2)*0
let iring   = vector(2)*0
let op = 0
while op < 2
  let pushing[op] = 1e3
  let gain[op] = 1e3
  if found[op] > 0
    let sel = selop[op]
    let vg = vop[op]
    let bit1 = floor(sel/2)
    let bit0 = sel - 2*bit1
    let level1 = bit1*vsupply
    let level0 = bit0*vsupply
    alter vamp dc = $&vg
    alter vsel1 dc = $&level1
    alter vsel0 dc = $&level0
    let per = 1/target[op]
    let m = 4
    let tpow = 20e-9
    let tpre = 8e-9
    let tseg = tpre + (2*m + 3)*per
    let t1 = tpow + (2*m + 3)*per
    let t2 = t1 + tseg
    let t3 = t2 + tseg
    let t4 = t3 + tseg
    let t1e = t1 + 100e-12
    let t2e = t2 + 100e-12
    let t3e = t3 + 100e-12
    let up = stepfrac*vsupply
    let dn = -stepfrac*vsupply
    alter @vstep[pwl] = [ 0 0 $&t1 0 $&t1e $&up $&t2 $&up $&t2e $&dn $&t3 $&dn $&t3e 0 ]
    alter @vkick[pwl] = [ 0 0 $&t3 0 $&t3e $&dv ]
    let fseg = vector(4)*0
    let okseg = vector(4)*0
    let iavg = 0
    let tstep = per/steps
    tran $&tstep $&t4 0 $&tstep
    let simtime = simtime + t4

    let rb = 1 + m
    let re = 1 + 2*m
    let seg = 0
    while seg < 4
      let td = tpow
      if seg > 0
        let td = t1 + (seg - 1)*tseg + tpre
      end
      let wina = -1
      let winb = -1
      meas tran wina trig v(osc) val=$&half rise=1 td=$&td targ v(osc) val=$&half rise=$&rb td=$&td
      meas tran winb trig v(osc) val=$&half rise=$&rb td=$&td targ v(osc) val=$&half rise=$&re td=$&td
      if wina > 0 & winb > 0
        let fa = m/wina
        let fb = m/winb
        let fseg[seg] = fb
        let settle = abs(fa - fb)/fb
        echo segment $&seg MHz $&fb settled to $&settle
        if settle < pushtol
          let okseg[seg] = 1
        end
      end
      let seg = seg + 1
    end

    let wbeg = -1
    let wend = -1
    meas tran wbeg when v(osc)=$&half rise=$&rb td=$&tpow
    meas tran wend when v(osc)=$&half rise=$&re td=$&tpow
    if wbeg > 0 & wend > wbeg
      meas tran iavg avg i(vring) from=$&wbeg to=$&wend
    end
    let iring[op] = abs(iavg)*1e6
    destroy all
    alter @vstep[pwl] = [ 0 0 1 0 ]
    alter @vkick[pwl] = [ 0 0 1 0 ]

    let f0 = fseg[0]
    let fp = fseg[1]
    let fm = fseg[2]
    let fk = fseg[3]
    let ftgt = target[op]
    let okall = okseg[0]*okseg[1]*okseg[2]*okseg[3]
    let offset = abs(f0/ftgt - 1)
    if okall > 0 & offset < 0.01
      let valid[op] = 1
      let pushing[op] = abs(fp - fm)/f0/(2*stepfrac)
      let kvco[op] = (fk - f0)/dv/1e6
      let gain[op] = (fk - f0)/dv/f0
      let signed = (fp - fm)/f0/(2*stepfrac)
      echo operating point $&op signed pushing $&signed
    end
  end
  let op = op + 1
end

* ------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------
* A stopped ring fails both span rows.
if failed > 0
  let flow = 1e6
  let fhigh = 0
end
echo f_low_mhz = $&flow
echo f_high_mhz = $&fhigh
let simns = simtime*1e9
echo simulated $&simns ns in all runs
let fzero = frail[0]
let ftop = frail[1]
echo f_vctl0_mhz = $&fzero
echo f_vctlvdd_mhz = $&ftop

* A failed search or an unsettled run prints 1e3 for both of its rows.
let p800 = pushing[0]
let p400 = pushing[1]
let g800 = gain[0]
let g400 = gain[1]
echo pushing_800_pct_per_pct = $&p800
echo pushing_400_pct_per_pct = $&p400
echo gain_800_per_v = $&g800
echo gain_400_per_v = $&g400
if valid[0] > 0
  let v800 = vop[0]
  let k800 = kvco[0]
  let i800 = iring[0]
  echo vctl_800_v = $&v800
  echo kvco_800_mhz_per_v = $&k800
  echo idd_800_ua = $&i800
end
if valid[1] > 0
  let v400 = vop[1]
  let k400 = kvco[1]
  let i400 = iring[1]
  echo vctl_400_v = $&v400
  echo kvco_400_mhz_per_v = $&k400
  echo idd_400_ua = $&i400
end
.endc

.end
