Suitra model bench: ring impulse sensitivity from charge kicks
* ------------------------------------------------------------------------
* ring_isf.sp  Charge kicks on one ring node at fixed control
* ------------------------------------------------------------------------
* Each kick puts @CHARGE@ C into n1 in a 20 ps triangle. The kick period
* is ten ring periods plus a fraction, so the kicks walk through the cycle
* and the ring settles back to its orbit between them.
.include @HEADER@
.include @NETLIST@

* ------------------------------------------------------------------------
* Supply, control and range select
* ------------------------------------------------------------------------
vsup vdd 0 pwl(0 0 1n {vdd})
vctl ctlset 0 @CONTROL@
rctl ctlset vctl 2k
rsel1 vdd rsel1 1k
rsel0 vdd rsel0 1k

* ------------------------------------------------------------------------
* Ring, its load and the kicks
* ------------------------------------------------------------------------
xring vdd 0 vctl rsel1 rsel0 osc ring

xwire osc 0 cparasitic c=20f
xdivp ldiv osc vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xdivn ldiv osc 0   0   sg13_lv_nmos w=0.74u l=0.13u
xretp lret osc vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xretn lret osc 0   0   sg13_lv_nmos w=0.74u l=0.13u
xbufp lbuf osc vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xbufn lbuf osc 0   0   sg13_lv_nmos w=0.74u l=0.13u

* Ring nodes are reached by their hierarchical names.
ikick 0 xring.n1 pulse(0 @PEAK@ @KICK_START@ 10p 10p 0 @SPACING@)

.control
set num_threads=1
option method=trap
tran 5p @STOP@ 0 5p
set wr_singlescale
set wr_vecnames
wrdata ring_isf.txt v(osc) v(xring.n1) v(xring.n2) v(xring.n3) v(xring.vgp) v(xring.vgn)
.endc
.end
