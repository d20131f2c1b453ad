Suitra model bench: ring supply pushing at fixed control
* ------------------------------------------------------------------------
* ring_push.sp  Open-loop pushing of the ring at the 800 MHz control
* ------------------------------------------------------------------------
* The control is held at the DCO's settled value at its base code, so the
* ring runs near 800 MHz. The supply steps by 1% down and up from nominal.
.include @HEADER@
.include @NETLIST@

* ------------------------------------------------------------------------
* Supply, control and range select
* ------------------------------------------------------------------------
vsup vdd 0 pwl(0 0 1n {vdd} @T1@ {vdd} @T1E@ {0.99*vdd} @T2@ {0.99*vdd} @T2E@ {1.01*vdd})
vctl ctlset 0 @CONTROL@
rctl ctlset vctl 2k                        $ integrator output resistance
rsel1 vdd rsel1 1k
rsel0 vdd rsel0 1k

* ------------------------------------------------------------------------
* Ring and its load
* ------------------------------------------------------------------------
xring vdd 0 vctl rsel1 rsel0 osc ring

* wire to div2, the fb retime flip-flop and outbuf, one inverter each
xwire osc 0 cparasitic c=20f
xdivp ldiv osc vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xdivn ldiv osc 0   0   sg13_lv_nmos w=0.74u l=0.13u
xretp lret osc vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xretn lret osc 0   0   sg13_lv_nmos w=0.74u l=0.13u
xbufp lbuf osc vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xbufn lbuf osc 0   0   sg13_lv_nmos w=0.74u l=0.13u

.control
set num_threads=1
option method=trap
tran 10p @STOP@ 0 10p
set wr_singlescale
set wr_vecnames
wrdata ring_push.txt v(osc)
.endc
.end
