* ------------------------------------------------------------------------
* sc_phase.sp  Non-overlapping phi1 and phi2 from tap8
* ------------------------------------------------------------------------

.subckt sc_phase vdd vss tap8 phi1 phi2

* ------------------------------------------------------------------------
* input
* ------------------------------------------------------------------------

* tap8b for the phi2 gate
xi1  tap8b tap8  vdd  vdd sg13_lv_pmos w=2.0u  l=0.13u
xi2  tap8b tap8  vss  vss sg13_lv_nmos w=1.0u  l=0.13u

* ------------------------------------------------------------------------
* phi1, high while tap8 is high and phi2 has gone low
* ------------------------------------------------------------------------

* tap8 reaches phi1 through two stages only, so phi1 ends within about
* 100 ps of the falling tap8 edge that launches new codes. The NAND is
* wide enough to drive the output stage in one step.
x1n1 p1b   tap8  vdd  vdd sg13_lv_pmos w=2.4u  l=0.13u
x1n2 p1b   q2    vdd  vdd sg13_lv_pmos w=2.4u  l=0.13u
x1n3 p1b   tap8  p1_x vss sg13_lv_nmos w=2.4u  l=0.13u
x1n4 p1_x  q2    vss  vss sg13_lv_nmos w=2.4u  l=0.13u

* output for 50 fF
x1b1 phi1  p1b   vdd  vdd sg13_lv_pmos w=5.0u  l=0.13u
x1b2 phi1  p1b   vss  vss sg13_lv_nmos w=2.5u  l=0.13u

* Delay taken from the output pin, so the gap holds whatever its slew.
x1d1 p1_e  phi1  vdd  vdd sg13_lv_pmos w=0.4u  l=0.25u $ long channel for delay
x1d2 p1_e  phi1  vss  vss sg13_lv_nmos w=0.2u  l=0.25u
x1d3 p1_f  p1_e  vdd  vdd sg13_lv_pmos w=0.4u  l=0.25u
x1d4 p1_f  p1_e  vss  vss sg13_lv_nmos w=0.2u  l=0.25u
x1d5 q1    p1_f  vdd  vdd sg13_lv_pmos w=1.0u  l=0.13u
x1d6 q1    p1_f  vss  vss sg13_lv_nmos w=0.5u  l=0.13u

* ------------------------------------------------------------------------
* phi2, high while tap8 is low and phi1 has gone low
* ------------------------------------------------------------------------

x2n1 p2b   tap8b vdd  vdd sg13_lv_pmos w=2.4u  l=0.13u
x2n2 p2b   q1    vdd  vdd sg13_lv_pmos w=2.4u  l=0.13u
x2n3 p2b   tap8b p2_x vss sg13_lv_nmos w=2.4u  l=0.13u
x2n4 p2_x  q1    vss  vss sg13_lv_nmos w=2.4u  l=0.13u

* output for 50 fF
x2b1 phi2  p2b   vdd  vdd sg13_lv_pmos w=5.0u  l=0.13u
x2b2 phi2  p2b   vss  vss sg13_lv_nmos w=2.5u  l=0.13u

* delay from the output pin
x2d1 p2_e  phi2  vdd  vdd sg13_lv_pmos w=0.4u  l=0.25u $ long channel for delay
x2d2 p2_e  phi2  vss  vss sg13_lv_nmos w=0.2u  l=0.25u
x2d3 p2_f  p2_e  vdd  vdd sg13_lv_pmos w=0.4u  l=0.25u
x2d4 p2_f  p2_e  vss  vss sg13_lv_nmos w=0.2u  l=0.25u
x2d5 q2    p2_f  vdd  vdd sg13_lv_pmos w=1.0u  l=0.13u
x2d6 q2    p2_f  vss  vss sg13_lv_nmos w=0.5u  l=0.13u

.ends sc_phase
