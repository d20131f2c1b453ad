* ------------------------------------------------------------------------
* swcap_core.sp  Switched-capacitor frequency sensor and current mirror
* ------------------------------------------------------------------------
.subckt swcap_core vdd vss vg phi1 phi2
+ coarse4 coarse3 coarse2 coarse1 coarse0
+ fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dsm
+ trim3 trim2 trim1 trim0 err_p err_n

* ------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------
.subckt swcap_inv vdd vss a y
xmp y a vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xmn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends swcap_inv

.subckt swcap_nand vdd vss a b y
xmpa y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmpb y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmna y a mid vss sg13_lv_nmos w=0.6u l=0.13u
xmnb mid b vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends swcap_nand

* ------------------------------------------------------------------------
* Trim unit
* ------------------------------------------------------------------------
.subckt swcap_unit vdd vss vg phi1 phi2 en err_p err_n
+ c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b f8 f7 f6 f5 f4 f3 f2 f1 f0 dsm

xinven vdd vss en enb swcap_inv

* regulators, matched in density
* M1 feeds the mirror diode and M2 the copy, so a bank that draws too much
* charge lifts err_n and the integrator pulls vctl down. M2, R_u's
* conductance and the copy are three quarters of M1, R0 and the diode, which
* takes the FLL's crossover at the fast corner below 5 MHz and leaves the
* law f = 8/(R0 C) as it was.
xm2 err_n gr r vss sg13_lv_nmos w=150u l=0.5u ng=15
xm1 err_p gr s vss sg13_lv_nmos w=200u l=0.5u ng=20    $ weak inversion, gm for the s pole

* regulator gates, off in an idle unit
* An idle M1 on vg would go on charging its reservoir in weak inversion for
* microseconds, a current that the mirror reads as bank charge, and it
* drifted the settled frequency by up to 3% a us at the fast corner.
xgrn vg  en  gr  vss sg13_lv_nmos w=2u l=0.13u
xgrp vg  enb gr  vdd sg13_lv_pmos w=4u l=0.13u
xgro gr  enb vss vss sg13_lv_nmos w=1u l=0.13u

* The bank's charge pulses reach the regulator gates through their gate
* capacitance, and without this capacitor they rang the bias through vg for
* microseconds at the slow corner.
xcgr gr  vss cap_cmim w=29u l=29u                       $ 1.25 pF

* reservoir keeper, idle units only
* It holds an idle reservoir near V_R from vdd, so enabling the unit draws
* little charge through M1.
xkp  vk  en  vdd vdd sg13_lv_pmos w=1u l=0.13u
xkn  vk  vg  s   vss sg13_lv_nmos w=2u l=0.5u            $ 1/100 of M1

* R_u's node keeper, idle units only
* With R_u open, an idle M2 at zero V_GS leaked microamperes into err_n at
* the fast corner while its floating C_R charged, which drifted the error
* current for microseconds after power-on. Held near V_R, M2 sits at
* -V_R and C_R is charged when the unit is enabled.
xkrp vkr en  vdd vdd sg13_lv_pmos w=1u l=0.13u
xkrn vkr vg  r   vss sg13_lv_nmos w=1.5u l=0.5u          $ 1/100 of M2

* R_u, opened at its ground end in an idle unit
xru  r  rb vss rppd w=2u l=32.75u                     $ R_u 4.27 kohm = R0/0.75, p+ poly for its small spread
xrsw rb en vss vss sg13_lv_nmos w=40u l=0.13u ng=8    $ 5 ohm

* R_u's own reservoir
* Noise on vg moves V_R and V_S together, but only S has a capacitor, so at
* 1 MHz M1 passed a share that M2 did not, about a third of the FLL noise.
* C_R gives r nearly the time constant of s, and the two branches cancel.
* Exact cancellation takes 0.75 C_S, which the area does not leave.
xcr  r  vss cap_cmim w=115.5u l=115.5u                $ C_R 20 pF, 0.67 C_S

* reservoir C_S
xcs s vss cap_cmim w=100u l=100u m=2                  $ 30 pF

* mirror slice, switched with the unit
* The gates are switched, never the drains, so no switch carries the
* mirror current. An idle slice has its gate at vdd. The switches are wide
* for the large mirror gates: with 1 um switches the gate node lagged at
* 1 MHz, and the switches and the bias added 29% to the slow corner's noise.
xgn  err_p en  gu  vss sg13_lv_nmos w=8u  l=0.13u
xgp  err_p enb gu  vdd sg13_lv_pmos w=16u l=0.13u
xgof gu  en  vdd vdd sg13_lv_pmos w=1u l=0.13u

* Each device sits in its own well tied to its source, so the 0.1 V of
* degeneration costs no body effect in the headroom at 1.14 V. Fingers are
* 5 um wide, because 30 um fingers raised V_SG by 60 mV at the slow corner.
xmpd err_p gu sd sd sg13_lv_pmos w=1200u l=1u ng=240   $ diode, long for flicker at 1 MHz
xmpo err_n gu so so sg13_lv_pmos w=900u  l=1u ng=180   $ copy, 3/4

* source degeneration, 267 ohm segments
* The diode has three and the copy four, so the 3/4 ratio is kept by the
* segment count at every corner.
xsd1 vdd sd1 vss rppd w=4u l=3.3u
xsd2 sd1 sd2 vss rppd w=4u l=3.3u
xsd3 sd2 sd  vss rppd w=4u l=3.3u                    $ 87 mV at 125 uA
xso1 vdd so1 vss rppd w=4u l=3.3u
xso2 so1 so2 vss rppd w=4u l=3.3u
xso3 so2 so3 vss rppd w=4u l=3.3u
xso4 so3 so  vss rppd w=4u l=3.3u

* The bank's charge pulses swung err_p by up to 290 mV at the slow corner,
* which took M1 and M2 out of saturation at its foot, so each unit holds
* err_p up with its own capacitor. The capacitors stay on err_p in idle
* units too: on each unit's gate node, behind its gate switches, the pulses
* left M2 short of saturation by up to 8 mV at the slow corner, so at m = 1
* the four capacitors set the mirror's pole with one diode's conductance.
xcm  vdd err_p cap_cmim w=73u l=73u                    $ 8 pF

* phase clocks of this unit
xp1n  vdd vss phi1 en p1b swcap_nand
xp1ip p1u p1b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xp1in p1u p1b vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xp2n  vdd vss phi2 en p2b swcap_nand
xp2ip p2u p2b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xp2in p2u p2b vss vss sg13_lv_nmos w=3u l=0.13u ng=2

* bus switches and C_fix
* The bus carries every code switch, so its junctions belong to C_fix.
xshare s   p1u bus vss sg13_lv_nmos w=24u l=0.13u ng=4   $ 30 ohm, 20 pF settles in phi1 at 400 MHz
xempty bus p2u vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xcfix  bus vss cap_cmim w=29.7u l=29.7u                     $ C_fix 1.67 pF with bus parasitics

* ------------------------------------------------------------------------
* Code-switched cells
* ------------------------------------------------------------------------
* A code switch holds its state for a whole tap period, so its cells are
* charged from the bus in phi1 and emptied through the bus in phi2. The
* plate-side junction and overlap of a cell count as part of its value.

* coarse, binary of C_u = 0.60 pF
* A coarse cell charges from S only while phi1 lasts, about 4.5 ns at 800 MHz.
* With 2 um switches at the slow corner, whose overdrive at V_S is about
* 0.15 V, a cell ended phi1 15 mV short of S, and that shortfall moved the
* settled frequency by -1350 ppm per 1% of supply. At 8 um it moved -410.
* Their bus junctions are part of C_fix, and each cell is drawn about 20 fF
* small for its switch's channel and plate-side junction, as the 800 and 400
* MHz codes read at the three corners. An off cell's plate is held at
* ground, because at 125 C a floating plate charged through its off switch
* for microseconds and drifted the settled frequency after every code change.
xk4s bus c4 t4 vss sg13_lv_nmos w=8u l=0.13u m=16
xk4c t4 vss cap_cmim w=19.45u l=19.45u m=16
xk4g t4 c4b vss vss sg13_lv_nmos w=0.5u l=0.13u m=16
xk3s bus c3 t3 vss sg13_lv_nmos w=8u l=0.13u m=8
xk3c t3 vss cap_cmim w=19.45u l=19.45u m=8
xk3g t3 c3b vss vss sg13_lv_nmos w=0.5u l=0.13u m=8
xk2s bus c2 t2 vss sg13_lv_nmos w=8u l=0.13u m=4
xk2c t2 vss cap_cmim w=19.45u l=19.45u m=4
xk2g t2 c2b vss vss sg13_lv_nmos w=0.5u l=0.13u m=4
xk1s bus c1 t1 vss sg13_lv_nmos w=8u l=0.13u m=2
xk1c t1 vss cap_cmim w=19.45u l=19.45u m=2
xk1g t1 c1b vss vss sg13_lv_nmos w=0.5u l=0.13u m=2
xk0s bus c0 t0 vss sg13_lv_nmos w=8u l=0.13u
xk0c t0 vss cap_cmim w=19.45u l=19.45u
xk0g t0 c0b vss vss sg13_lv_nmos w=0.5u l=0.13u

* fine and dsm, binary of c_f = 2.5 fF (least switch, least MIM)
* Bits above 16 cells are built of separate 16-cell instances, so a
* mismatch sample draws each group on its own as silicon does.
xj8s0  bus f8 u8 vss sg13_lv_nmos w=0.15u l=0.13u m=16
xj8s1  bus f8 u8 vss sg13_lv_nmos w=0.15u l=0.13u m=16
xj8s2  bus f8 u8 vss sg13_lv_nmos w=0.15u l=0.13u m=16
xj8s3  bus f8 u8 vss sg13_lv_nmos w=0.15u l=0.13u m=16
xj8s4  bus f8 u8 vss sg13_lv_nmos w=0.15u l=0.13u m=16
xj8s5  bus f8 u8 vss sg13_lv_nmos w=0.15u l=0.13u m=16
xj8s6  bus f8 u8 vss sg13_lv_nmos w=0.15u l=0.13u m=16
xj8s7  bus f8 u8 vss sg13_lv_nmos w=0.15u l=0.13u m=16
xj8s8  bus f8 u8 vss sg13_lv_nmos w=0.15u l=0.13u m=16
xj8s9  bus f8 u8 vss sg13_lv_nmos w=0.15u l=0.13u m=16
xj8s10 bus f8 u8 vss sg13_lv_nmos w=0.15u l=0.13u m=16
xj8s11 bus f8 u8 vss sg13_lv_nmos w=0.15u l=0.13u m=16
xj8s12 bus f8 u8 vss sg13_lv_nmos w=0.15u l=0.13u m=16
xj8s13 bus f8 u8 vss sg13_lv_nmos w=0.15u l=0.13u m=16
xj8s14 bus f8 u8 vss sg13_lv_nmos w=0.15u l=0.13u m=16
xj8s15 bus f8 u8 vss sg13_lv_nmos w=0.15u l=0.13u m=16
xj8c0  u8 vss cap_cmim w=1.14u l=1.18u m=16
xj8c1  u8 vss cap_cmim w=1.14u l=1.18u m=16
xj8c2  u8 vss cap_cmim w=1.14u l=1.18u m=16
xj8c3  u8 vss cap_cmim w=1.14u l=1.18u m=16
xj8c4  u8 vss cap_cmim w=1.14u l=1.18u m=16
xj8c5  u8 vss cap_cmim w=1.14u l=1.18u m=16
xj8c6  u8 vss cap_cmim w=1.14u l=1.18u m=16
xj8c7  u8 vss cap_cmim w=1.14u l=1.18u m=16
xj8c8  u8 vss cap_cmim w=1.14u l=1.18u m=16
xj8c9  u8 vss cap_cmim w=1.14u l=1.18u m=16
xj8c10 u8 vss cap_cmim w=1.14u l=1.18u m=16
xj8c11 u8 vss cap_cmim w=1.14u l=1.18u m=16
xj8c12 u8 vss cap_cmim w=1.14u l=1.18u m=16
xj8c13 u8 vss cap_cmim w=1.14u l=1.18u m=16
xj8c14 u8 vss cap_cmim w=1.14u l=1.18u m=16
xj8c15 u8 vss cap_cmim w=1.14u l=1.18u m=16
xj7s0  bus f7 u7 vss sg13_lv_nmos w=0.15u l=0.13u m=16
xj7s1  bus f7 u7 vss sg13_lv_nmos w=0.15u l=0.13u m=16
xj7s2  bus f7 u7 vss sg13_lv_nmos w=0.15u l=0.13u m=16
xj7s3  bus f7 u7 vss sg13_lv_nmos w=0.15u l=0.13u m=16
xj7s4  bus f7 u7 vss sg13_lv_nmos w=0.15u l=0.13u m=16
xj7s5  bus f7 u7 vss sg13_lv_nmos w=0.15u l=0.13u m=16
xj7s6  bus f7 u7 vss sg13_lv_nmos w=0.15u l=0.13u m=16
xj7s7  bus f7 u7 vss sg13_lv_nmos w=0.15u l=0.13u m=16
xj7c0  u7 vss cap_cmim w=1.14u l=1.18u m=16
xj7c1  u7 vss cap_cmim w=1.14u l=1.18u m=16
xj7c2  u7 vss cap_cmim w=1.14u l=1.18u m=16
xj7c3  u7 vss cap_cmim w=1.14u l=1.18u m=16
xj7c4  u7 vss cap_cmim w=1.14u l=1.18u m=16
xj7c5  u7 vss cap_cmim w=1.14u l=1.18u m=16
xj7c6  u7 vss cap_cmim w=1.14u l=1.18u m=16
xj7c7  u7 vss cap_cmim w=1.14u l=1.18u m=16
xj6s0  bus f6 u6 vss sg13_lv_nmos w=0.15u l=0.13u m=16
xj6s1  bus f6 u6 vss sg13_lv_nmos w=0.15u l=0.13u m=16
xj6s2  bus f6 u6 vss sg13_lv_nmos w=0.15u l=0.13u m=16
xj6s3  bus f6 u6 vss sg13_lv_nmos w=0.15u l=0.13u m=16
xj6c0  u6 vss cap_cmim w=1.14u l=1.18u m=16
xj6c1  u6 vss cap_cmim w=1.14u l=1.18u m=16
xj6c2  u6 vss cap_cmim w=1.14u l=1.18u m=16
xj6c3  u6 vss cap_cmim w=1.14u l=1.18u m=16
xj5s0  bus f5 u5 vss sg13_lv_nmos w=0.15u l=0.13u m=16
xj5s1  bus f5 u5 vss sg13_lv_nmos w=0.15u l=0.13u m=16
xj5c0  u5 vss cap_cmim w=1.14u l=1.18u m=16
xj5c1  u5 vss cap_cmim w=1.14u l=1.18u m=16
xj4s   bus f4 u4 vss sg13_lv_nmos w=0.15u l=0.13u m=16
xj4c   u4 vss cap_cmim w=1.14u l=1.18u m=16
xj3s   bus f3 u3 vss sg13_lv_nmos w=0.15u l=0.13u m=8
xj3c   u3 vss cap_cmim w=1.14u l=1.18u m=8
xj2s   bus f2 u2 vss sg13_lv_nmos w=0.15u l=0.13u m=4
xj2c   u2 vss cap_cmim w=1.14u l=1.18u m=4
xj1s   bus f1 u1 vss sg13_lv_nmos w=0.15u l=0.13u m=2
xj1c   u1 vss cap_cmim w=1.14u l=1.18u m=2
xj0s   bus f0 u0 vss sg13_lv_nmos w=0.15u l=0.13u
xj0c   u0 vss cap_cmim w=1.14u l=1.18u
xjds   bus dsm ud vss sg13_lv_nmos w=0.15u l=0.13u
xjdc   ud vss cap_cmim w=1.14u l=1.18u
.ends swcap_unit

* ------------------------------------------------------------------------
* Inverted coarse code, shared by the units
* ------------------------------------------------------------------------
xci4 vdd vss coarse4 coarse4b swcap_inv
xci3 vdd vss coarse3 coarse3b swcap_inv
xci2 vdd vss coarse2 coarse2b swcap_inv
xci1 vdd vss coarse1 coarse1b swcap_inv
xci0 vdd vss coarse0 coarse0b swcap_inv

* ------------------------------------------------------------------------
* Four trim units
* ------------------------------------------------------------------------
xu0 vdd vss vg phi1 phi2 trim0 err_p err_n
+ coarse4 coarse3 coarse2 coarse1 coarse0 coarse4b coarse3b coarse2b coarse1b coarse0b
+ fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dsm swcap_unit
xu1 vdd vss vg phi1 phi2 trim1 err_p err_n
+ coarse4 coarse3 coarse2 coarse1 coarse0 coarse4b coarse3b coarse2b coarse1b coarse0b
+ fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dsm swcap_unit
xu2 vdd vss vg phi1 phi2 trim2 err_p err_n
+ coarse4 coarse3 coarse2 coarse1 coarse0 coarse4b coarse3b coarse2b coarse1b coarse0b
+ fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dsm swcap_unit
xu3 vdd vss vg phi1 phi2 trim3 err_p err_n
+ coarse4 coarse3 coarse2 coarse1 coarse0 coarse4b coarse3b coarse2b coarse1b coarse0b
+ fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dsm swcap_unit

.ends swcap_core
