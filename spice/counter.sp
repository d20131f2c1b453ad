* ------------------------------------------------------------------------
* counter.sp  Programmable feedback divider
* ------------------------------------------------------------------------

* ------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------

* unit n 0.3 um and p 0.6 um, series devices widened by the stack depth

.subckt counter_inv a y vdd vss wn=0.3u wp=0.6u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u
.ends counter_inv

.subckt counter_nand2 a b y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpb y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xna y a x   vss sg13_lv_nmos w=0.6u l=0.13u
xnb x b vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends counter_nand2

.subckt counter_nand3 a b c y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpb y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpc y c vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xna y a x1  vss sg13_lv_nmos w=0.9u l=0.13u
xnb x1 b x2 vss sg13_lv_nmos w=0.9u l=0.13u
xnc x2 c vss vss sg13_lv_nmos w=0.9u l=0.13u
.ends counter_nand3

.subckt counter_nor2 a b y vdd vss
xpa x a vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xpb y b x   vdd sg13_lv_pmos w=1.2u l=0.13u
xna y a vss vss sg13_lv_nmos w=0.3u l=0.13u
xnb y b vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends counter_nor2

.subckt counter_nor3 a b c y vdd vss
xpa x1 a vdd vdd sg13_lv_pmos w=1.8u l=0.13u
xpb x2 b x1  vdd sg13_lv_pmos w=1.8u l=0.13u
xpc y  c x2  vdd sg13_lv_pmos w=1.8u l=0.13u
xna y a vss vss sg13_lv_nmos w=0.3u l=0.13u
xnb y b vss vss sg13_lv_nmos w=0.3u l=0.13u
xnc y c vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends counter_nor3

* y = !(a & b | c & d)
.subckt counter_aoi22 a b c d y vdd vss
xpa x a vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xpb x b vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xpc y c x   vdd sg13_lv_pmos w=1.2u l=0.13u
xpd y d x   vdd sg13_lv_pmos w=1.2u l=0.13u
xna y a x1  vss sg13_lv_nmos w=0.6u l=0.13u
xnb x1 b vss vss sg13_lv_nmos w=0.6u l=0.13u
xnc y c x2  vss sg13_lv_nmos w=0.6u l=0.13u
xnd x2 d vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends counter_aoi22

.subckt counter_xor2 a b y vdd vss
xia a an vdd vss counter_inv
xib b bn vdd vss counter_inv
xg  a b an bn y vdd vss counter_aoi22
.ends counter_xor2

.subckt counter_xnor2 a b y vdd vss
xia a an vdd vss counter_inv
xib b bn vdd vss counter_inv
xg  a bn an b y vdd vss counter_aoi22
.ends counter_xnor2

* y = s ? b : a
.subckt counter_mux2 a b s y vdd vss
xis s sn vdd vss counter_inv
xg  s b sn a yn vdd vss counter_aoi22
xo  yn y vdd vss counter_inv
.ends counter_mux2

* ------------------------------------------------------------------------
* Flip-flops
* ------------------------------------------------------------------------

* static master-slave, rising edge, own clock phases
* Keepers are clocked off during a write and kept at minimum width.
.subckt counter_dff d clk q vdd vss
xc1 clk cn vdd vss counter_inv
xc2 cn  cp vdd vss counter_inv

* master, open while clk is low
xm1 d  cn m  vss sg13_lv_nmos w=0.3u l=0.13u
xm2 d  cp m  vdd sg13_lv_pmos w=0.3u l=0.13u
xm3 m  mb vdd vss counter_inv
xm4 k1 mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xm5 m  cn k1  vdd sg13_lv_pmos w=0.3u l=0.13u
xm6 m  cp k2  vss sg13_lv_nmos w=0.15u l=0.13u
xm7 k2 mb vss vss sg13_lv_nmos w=0.15u l=0.13u

* slave, open while clk is high
xs1 mb cp s  vss sg13_lv_nmos w=0.3u l=0.13u
xs2 mb cn s  vdd sg13_lv_pmos w=0.3u l=0.13u
xs3 s  q  vdd vss counter_inv wn=0.5u wp=1.0u
xs4 k3 q  vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xs5 s  cp k3  vdd sg13_lv_pmos w=0.3u l=0.13u
xs6 s  cn k4  vss sg13_lv_nmos w=0.15u l=0.13u
xs7 k4 q  vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends counter_dff

* TSPC, rising edge, static output
* While d is low, s sags at every clk rise until n2 has fallen. The clk
* device sits at the foot of the output stack, n2 discharges through
* wide devices and a weak keeper holds s, so fb stays clean.
.subckt counter_tspc d clk q vdd vss
xm1 a  d   vdd vdd sg13_lv_pmos w=1.0u  l=0.13u
xm2 n1 clk a   vdd sg13_lv_pmos w=1.0u  l=0.13u
xm3 n1 d   vss vss sg13_lv_nmos w=0.5u  l=0.13u
xm4 n2 clk vdd vdd sg13_lv_pmos w=1.0u  l=0.13u
xm5 n2 n1  b   vss sg13_lv_nmos w=2.0u  l=0.13u   $ fast n2 fall
xm6 b  clk vss vss sg13_lv_nmos w=2.0u  l=0.13u
xm7 s  n2  vdd vdd sg13_lv_pmos w=1.0u  l=0.13u
xm8 s  n2  c   vss sg13_lv_nmos w=1.0u  l=0.13u
xm9 c  clk vss vss sg13_lv_nmos w=1.0u  l=0.13u
xmk s  q   vdd vdd sg13_lv_pmos w=0.15u l=0.13u   $ keeper, weak against xm8
xo  s  q   vdd vss counter_inv wn=0.6u wp=1.2u
.ends counter_tspc

* ------------------------------------------------------------------------
* Counter
* ------------------------------------------------------------------------

.subckt counter vdd vss osc div2 div2b n4 n3 n2 n1 n0 restart fb

* clock buffers, equal loads on div2 and div2b
xca1 div2  ca1 vdd vss counter_inv wn=0.5u wp=1.0u
xca2 ca1   ca  vdd vss counter_inv wn=1.0u wp=2.0u
xcb1 div2b cb1 vdd vss counter_inv wn=0.5u wp=1.0u
xcb2 cb1   cb  vdd vss counter_inv wn=1.0u wp=2.0u

* restart synchroniser
* fb first rises on the Nth osc rise after the div2 rise that samples
* restart low, N + 1 or N + 2 osc rises after restart falls.
xrs  restart ca rs vdd vss counter_dff
xrsn rs rsn vdd vss counter_inv

* state, loaded with n4..n1 and counted down
* For odd N the count alternates between n4..n1 and one more div2 period.
* The longer half hands its terminal count to fb through the div2b flop,
* half a div2 period sooner, so every fb period is N osc periods.
xs3 ns3 ca s3 vdd vss counter_dff
xs2 ns2 ca s2 vdd vss counter_dff
xs1 ns1 ca s1 vdd vss counter_dff
xs0 ns0 ca s0 vdd vss counter_dff

* terminal count, one state later in the long half of odd N
xz   s3 s2 s1 zero_high vdd vss counter_nor3
xen  h n0 extn vdd vss counter_nand2
xe   extn ext vdd vss counter_inv
xodd s0 ext last vdd vss counter_xor2
xtc  zero_high last rsn tcn vdd vss counter_nand3
xtci tcn tc vdd vss counter_inv
xld  tcn rsn load vdd vss counter_nand2

* decrement
xd0 s0 dec0 vdd vss counter_inv
xd1 s1 s0 dec1 vdd vss counter_xnor2
xb1 s1 s0 zero10 vdd vss counter_nor2
xd2 s2 zero10 dec2 vdd vss counter_xor2
xb2 s2 s1 s0 zero210 vdd vss counter_nor3
xd3 s3 zero210 dec3 vdd vss counter_xor2

* next state
xn0 dec0 n1 load ns0 vdd vss counter_mux2
xn1 dec1 n2 load ns1 vdd vss counter_mux2
xn2 dec2 n3 load ns2 vdd vss counter_mux2
xn3 dec3 n4 load ns3 vdd vss counter_mux2

* half flag
xh1 h tc hx vdd vss counter_xnor2
xh2 rs hx nh vdd vss counter_nor2
xh  nh ca h vdd vss counter_dff

* terminal count to fb, through div2b after a long half and for even N
xsel  extn n0 sel_b vdd vss counter_nand2
xseln sel_b sel_a vdd vss counter_inv
xda   tcn sel_b da vdd vss counter_nor2
xdb   tcn sel_a db vdd vss counter_nor2
xqa   da ca qa vdd vss counter_dff
xqb   db cb qb vdd vss counter_dff
xpre1 qa qb pren vdd vss counter_nor2
xpre2 pren pre vdd vss counter_inv

* fb retimed on osc, output sized for the bbpfd input and wire
xrt pre osc fb vdd vss counter_tspc

.ends counter
