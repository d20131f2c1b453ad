* ------------------------------------------------------------------------
* outbuf.sp  Glitch-free enable and clock output driver
* ------------------------------------------------------------------------

.subckt outbuf vdd vss in en out

* ------------------------------------------------------------------------
* enable synchroniser
* ------------------------------------------------------------------------

* Two flip-flops clocked on the falling edge of in. en is asynchronous, so
* the first may go metastable and gets a whole period to resolve. The
* second changes en_s just after in falls, while the gate below is closed.

* clock, kept off the main path
xk1  ck    in    vdd  vdd sg13_lv_pmos w=1.0u  l=0.13u
xk2  ck    in    vss  vss sg13_lv_nmos w=0.5u  l=0.13u
xk3  ckb   ck    vdd  vdd sg13_lv_pmos w=1.0u  l=0.13u
xk4  ckb   ck    vss  vss sg13_lv_nmos w=0.5u  l=0.13u

* first flip-flop, master, minimum size throughout
xf1  f_m1  ckb   en   vss sg13_lv_nmos w=0.3u  l=0.13u
xf2  f_m1  ck    en   vdd sg13_lv_pmos w=0.3u  l=0.13u
xf3  f_m2  f_m1  vdd  vdd sg13_lv_pmos w=0.6u  l=0.13u
xf4  f_m2  f_m1  vss  vss sg13_lv_nmos w=0.3u  l=0.13u
xf5  f_m3  f_m2  vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u
xf6  f_m3  f_m2  vss  vss sg13_lv_nmos w=0.3u  l=0.13u
xf7  f_m1  ck    f_m3 vss sg13_lv_nmos w=0.3u  l=0.13u
xf8  f_m1  ckb   f_m3 vdd sg13_lv_pmos w=0.3u  l=0.13u

* first flip-flop, slave
xf9  f_s1  ck    f_m2 vss sg13_lv_nmos w=0.3u  l=0.13u
xf10 f_s1  ckb   f_m2 vdd sg13_lv_pmos w=0.3u  l=0.13u
xf11 f_s2  f_s1  vdd  vdd sg13_lv_pmos w=0.6u  l=0.13u
xf12 f_s2  f_s1  vss  vss sg13_lv_nmos w=0.3u  l=0.13u
xf13 f_s3  f_s2  vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u
xf14 f_s3  f_s2  vss  vss sg13_lv_nmos w=0.3u  l=0.13u
xf15 f_s1  ckb   f_s3 vss sg13_lv_nmos w=0.3u  l=0.13u
xf16 f_s1  ck    f_s3 vdd sg13_lv_pmos w=0.3u  l=0.13u

* second flip-flop, master, takes f_s2 (= en)
xg1  g_m1  ckb   f_s2 vss sg13_lv_nmos w=0.3u  l=0.13u
xg2  g_m1  ck    f_s2 vdd sg13_lv_pmos w=0.3u  l=0.13u
xg3  g_m2  g_m1  vdd  vdd sg13_lv_pmos w=0.6u  l=0.13u
xg4  g_m2  g_m1  vss  vss sg13_lv_nmos w=0.3u  l=0.13u
xg5  g_m3  g_m2  vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u
xg6  g_m3  g_m2  vss  vss sg13_lv_nmos w=0.3u  l=0.13u
xg7  g_m1  ck    g_m3 vss sg13_lv_nmos w=0.3u  l=0.13u
xg8  g_m1  ckb   g_m3 vdd sg13_lv_pmos w=0.3u  l=0.13u

* second flip-flop, slave
xg9  g_s1  ck    g_m2 vss sg13_lv_nmos w=0.3u  l=0.13u
xg10 g_s1  ckb   g_m2 vdd sg13_lv_pmos w=0.3u  l=0.13u
xg11 en_s  g_s1  vdd  vdd sg13_lv_pmos w=0.6u  l=0.13u
xg12 en_s  g_s1  vss  vss sg13_lv_nmos w=0.3u  l=0.13u
xg13 g_s3  en_s  vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u
xg14 g_s3  en_s  vss  vss sg13_lv_nmos w=0.3u  l=0.13u
xg15 g_s1  ckb   g_s3 vss sg13_lv_nmos w=0.3u  l=0.13u
xg16 g_s1  ck    g_s3 vdd sg13_lv_pmos w=0.3u  l=0.13u
xg17 en_sb en_s  vdd  vdd sg13_lv_pmos w=1.6u  l=0.13u
xg18 en_sb en_s  vss  vss sg13_lv_nmos w=0.8u  l=0.13u

* ------------------------------------------------------------------------
* gate and driver
* ------------------------------------------------------------------------

* input, sized to the gate it drives
xd1  inb   in    vdd  vdd sg13_lv_pmos w=2.0u  l=0.13u
xd2  inb   in    vss  vss sg13_lv_nmos w=1.0u  l=0.13u

* in and en_s, as NOR of inb and en_sb. The series pull-up is wide so
* that rise and fall, and so the duty cycle, stay balanced.
xd3  o_x   en_sb vdd  vdd sg13_lv_pmos w=5.0u  l=0.13u
xd4  o_1   inb   o_x  vdd sg13_lv_pmos w=5.0u  l=0.13u
xd5  o_1   inb   vss  vss sg13_lv_nmos w=1.2u  l=0.13u
xd6  o_1   en_sb vss  vss sg13_lv_nmos w=1.2u  l=0.13u

* driver for 100 fF, tapered by about 3
xd7  o_2   o_1   vdd  vdd sg13_lv_pmos w=5.0u  l=0.13u
xd8  o_2   o_1   vss  vss sg13_lv_nmos w=2.5u  l=0.13u
xd9  out   o_2   vdd  vdd sg13_lv_pmos w=16u   l=0.13u ng=4
xd10 out   o_2   vss  vss sg13_lv_nmos w=8u    l=0.13u ng=2

.ends outbuf
