Suitra model bench: device noise of one ring stage over its cycle
* ------------------------------------------------------------------------
* ring_noise.sp  Noise current into n1 at the cycle's bias points
* ------------------------------------------------------------------------
* Every ring node and the starve gates are held at their values at one
* phase of the free cycle, and .noise gives the current noise that the
* devices on n1 put into its holding source. Holding vgp and vgn leaves
* out the control transconductor's noise, which is common to all stages
* and which the FLL suppresses inside its bandwidth.
.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}
vctl ctlset 0 @CONTROL@
rctl ctlset vctl 2k
rsel1 vdd rsel1 1k
rsel0 vdd rsel0 1k

xring vdd 0 vctl rsel1 rsel0 osc ring
xwire osc 0 cparasitic c=20f
xbufp lbuf osc vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xbufn lbuf osc 0   0   sg13_lv_nmos w=0.74u l=0.13u

* held nodes, and the n1 current as a voltage across 1 ohm
vn1  xring.n1 0 dc 0.6 ac 1
vn2  xring.n2 0 dc 0.6
vn3  xring.n3 0 dc 0.6
vvgp xring.vgp 0 dc 0.7
vvgn xring.vgn 0 dc 0.4
hsense isense 0 vn1 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Bias points, one noise sweep each, written by suitra_fit noise-plan
@POINTS@
.endc
.end
