* ------------------------------------------------------------------------
* tapdiv.sp  Free-running divide-by-four of div2 for tap8
* ------------------------------------------------------------------------

* ------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------

.subckt tapdiv_inv a y vdd vss wn=0.3u wp=0.6u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u
.ends tapdiv_inv

* static master-slave, rising edge, own clock phases, as in the counter
.subckt tapdiv_dff d clk q vdd vss
xc1 clk cn vdd vss tapdiv_inv
xc2 cn  cp vdd vss tapdiv_inv

* master, open while clk is low
xm1 d  cn m  vss sg13_lv_nmos w=0.3u l=0.13u
xm2 d  cp m  vdd sg13_lv_pmos w=0.3u l=0.13u
xm3 m  mb vdd vss tapdiv_inv
xm4 k1 mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xm5 m  cn k1  vdd sg13_lv_pmos w=0.3u l=0.13u
xm6 m  cp k2  vss sg13_lv_nmos w=0.15u l=0.13u
xm7 k2 mb vss vss sg13_lv_nmos w=0.15u l=0.13u

* slave, open while clk is high
xs1 mb cp s  vss sg13_lv_nmos w=0.3u l=0.13u
xs2 mb cn s  vdd sg13_lv_pmos w=0.3u l=0.13u
xs3 s  q  vdd vss tapdiv_inv wn=0.5u wp=1.0u
xs4 k3 q  vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xs5 s  cp k3  vdd sg13_lv_pmos w=0.3u l=0.13u
xs6 s  cn k4  vss sg13_lv_nmos w=0.15u l=0.13u
xs7 k4 q  vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends tapdiv_dff

* ------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------

.subckt tapdiv vdd vss div2 tap8

* clock buffer
* The buffer drives two flip-flops only. A minimum first stage into a wide
* second one keeps tap8 at the delay from osc that it had on the counter's
* more heavily loaded clock.
xc1 div2 c1 vdd vss tapdiv_inv
xc2 c1   c  vdd vss tapdiv_inv wn=1.2u wp=2.4u

* Johnson pair, every state on the one cycle, so no reset
xj1n j1 j1n vdd vss tapdiv_inv
xj0  j1n c j0 vdd vss tapdiv_dff
xj1  j0  c j1 vdd vss tapdiv_dff

* output sized for sc_phase and wire
xt1  j1    tap8n vdd vss tapdiv_inv
xt2  tap8n tap8  vdd vss tapdiv_inv wn=0.6u wp=1.2u

.ends tapdiv
