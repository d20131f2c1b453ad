* ------------------------------------------------------------------------
* div2.sp  TSPC divide-by-two
* ------------------------------------------------------------------------

.subckt div2 vdd vss clk q qb

* precharge-free p latch, p devices twice the n width for mobility
xm1  a     state vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xm2  n1    clk   a   vdd sg13_lv_pmos w=1.0u l=0.13u
xm3  n1    state vss vss sg13_lv_nmos w=0.5u l=0.13u

* precharged n stage, pull-down stack widened to discharge n2 early
xm4  n2    clk   vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xm5  n2    n1    b   vss sg13_lv_nmos w=1.0u l=0.13u
xm6  b     clk   vss vss sg13_lv_nmos w=1.0u l=0.13u

* output latch, fed back as data, stack as wide as the pull-up
xm7  state n2    vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xm8  state clk   c   vss sg13_lv_nmos w=1.0u l=0.13u
xm9  c     n2    vss vss sg13_lv_nmos w=1.0u l=0.13u

* static outputs, sized for the counter clock buffers and 3 fF of wire
xm10 q     state vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xm11 q     state vss vss sg13_lv_nmos w=0.7u l=0.13u
xm12 qb    q     vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xm13 qb    q     vss vss sg13_lv_nmos w=0.7u l=0.13u

.ends div2
