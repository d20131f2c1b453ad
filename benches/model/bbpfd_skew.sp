Suitra model bench: bang-bang detector offset and resolution
* ------------------------------------------------------------------------
* bbpfd_skew.sp  Skew sweep of fb against ref near zero at 50 MHz
* ------------------------------------------------------------------------
* Each skew runs twice, once after a preset cycle of each sign, so that bb
* must change in one of the two and its decision delay can be read.
.include @HEADER@
.include @NETLIST@

vdut vdd  0 {vdd}
vaux vaux 0 {vdd}

* ref and fb edges of 40 ps through 200 ohm, written by suitra_fit
.include skew.inc
rref refs ref 200
rfb  fbs  fb  200

xdut vdd 0 ref fb bb bbpfd

* logic input, as a library-size inverter
xw1  bb   0    cparasitic c=5f
xl1  bbl  bb   vaux vaux sg13_lv_pmos w=1.12u l=0.13u
xl2  bbl  bb   0    0    sg13_lv_nmos w=0.74u l=0.13u

.control
set num_threads=1
option method=trap
tran 1p @STOP@ 0 20p
set wr_singlescale
set wr_vecnames
wrdata bbpfd_skew.txt v(bb)
.endc
.end
