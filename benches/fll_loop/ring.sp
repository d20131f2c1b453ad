Suitra fll_loop bench: the ring's relative gain at the control for 800 MHz
* ------------------------------------------------------------------------
* ring.sp  Control ladder of the ring at rsel 3
* ------------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@

vsup vdd 0 pwl(0 0 1n {vdd})
@LADDER@
rctl ctlset vctl 2k                        $ integrator output resistance
rsel1 vdd rsel1 1k
rsel0 vdd rsel0 1k

xring vdd 0 vctl rsel1 rsel0 osc ring

* next stages: div2, the fb retime flip-flop and outbuf, one inverter each
xwire osc 0 cparasitic c=20f
xdivp ldiv osc vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xdivn ldiv osc 0 0 sg13_lv_nmos w=0.56u l=0.13u
xretp lret osc vdd vdd sg13_lv_pmos w=2u l=0.13u
xretn lret osc 0 0 sg13_lv_nmos w=3u l=0.13u
xbufp lbuf osc vdd vdd sg13_lv_pmos w=2u l=0.13u
xbufn lbuf osc 0 0 sg13_lv_nmos w=1u l=0.13u

.control
set num_threads=1
option method=trap
tran 10p @STOP@ 0 10p
set wr_singlescale
set wr_vecnames
wrdata ring.txt v(osc)
.endc
.end
