Suitra model bench: ring frequency against its control
* ------------------------------------------------------------------------
* ring_sweep.sp  Control ladder of the ring for the DCO preset
* ------------------------------------------------------------------------
* The control steps through a ladder of levels, written by model.sh, at
* the base code's range select. The DCO run is preset at the control that
* gives the base code's predicted frequency.
.include @HEADER@
.include @NETLIST@

* ------------------------------------------------------------------------
* Supply, control and range select
* ------------------------------------------------------------------------
vsup vdd 0 pwl(0 0 1n {vdd})
* control ladder, written by model.sh
@LADDER@
rctl ctlset vctl 2k                        $ integrator output resistance
vrsel1 rsel1s 0 @RSEL1@
vrsel0 rsel0s 0 @RSEL0@
rsel1 rsel1s rsel1 1k
rsel0 rsel0s rsel0 1k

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
wrdata ring_sweep.txt v(osc)
.endc
.end
