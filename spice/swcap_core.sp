* ------------------------------------------------------------------------
* swcap_core.sp  Switched-capacitor frequency sensor and current mirror
* ------------------------------------------------------------------------
.subckt swcap_core vdd vss vr phi1 phi2
+ coarse4 coarse3 coarse2 coarse1 coarse0
+ fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dsm
+ trim3 trim2 trim1 trim0 err_p err_n vg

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
.subckt swcap_unit vdd vss vr vg phi1 phi2 en
+ c4 c3 c2 c1 c0 f8 f7 f6 f5 f4 f3 f2 f1 f0 dsm d1 d2

* enable
xinven vdd vss en enb swcap_inv
xtgn   vg en  vgu vss sg13_lv_nmos w=2u l=0.13u
xtgp   vg enb vgu vdd sg13_lv_pmos w=2u l=0.13u
xoffg  vgu enb vss vss sg13_lv_nmos w=1u l=0.13u
xhold  s enb vr vss sg13_lv_nmos w=1u l=0.13u        $ idle reservoir kept at V_R

* regulators, matched pair
xm2 d2 vgu r vss sg13_lv_nmos w=200u l=0.5u ng=20  $ weak inversion, gm for the s pole
xm1 d1 vgu s vss sg13_lv_nmos w=200u l=0.5u ng=20
xru r vss vss rhigh w=2u l=4.4u                     $ R_u 3.2 kohm

* reservoir C_S
xcs s vss cap_cmim w=100u l=100u m=2                 $ 30 pF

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
xcfix  bus vss cap_cmim w=31.6u l=31.6u                     $ C_fix 1.67 pF with bus parasitics

* ------------------------------------------------------------------------
* Code-switched cells
* ------------------------------------------------------------------------
* A code switch holds its state for a whole tap period, so its cells are
* charged from the bus in phi1 and emptied through the bus in phi2. Each
* bit is m unit cells in parallel, and the plate-side junction and overlap
* of a cell count as part of its value.

* coarse, binary of C_u = 0.60 pF (tau 0.4 ns a cell)
xk4s bus c4 t4 vss sg13_lv_nmos w=2u l=0.13u m=16
xk4c t4 vss cap_cmim w=19.9u l=19.9u m=16
xk3s bus c3 t3 vss sg13_lv_nmos w=2u l=0.13u m=8
xk3c t3 vss cap_cmim w=19.9u l=19.9u m=8
xk2s bus c2 t2 vss sg13_lv_nmos w=2u l=0.13u m=4
xk2c t2 vss cap_cmim w=19.9u l=19.9u m=4
xk1s bus c1 t1 vss sg13_lv_nmos w=2u l=0.13u m=2
xk1c t1 vss cap_cmim w=19.9u l=19.9u m=2
xk0s bus c0 t0 vss sg13_lv_nmos w=2u l=0.13u
xk0c t0 vss cap_cmim w=19.9u l=19.9u

* fine and dsm, binary of c_f = 2.5 fF (least switch, least MIM)
xj8s bus f8  u8 vss sg13_lv_nmos w=0.15u l=0.13u m=256
xj8c u8 vss cap_cmim w=1.14u l=1.18u m=256
xj7s bus f7  u7 vss sg13_lv_nmos w=0.15u l=0.13u m=128
xj7c u7 vss cap_cmim w=1.14u l=1.18u m=128
xj6s bus f6  u6 vss sg13_lv_nmos w=0.15u l=0.13u m=64
xj6c u6 vss cap_cmim w=1.14u l=1.18u m=64
xj5s bus f5  u5 vss sg13_lv_nmos w=0.15u l=0.13u m=32
xj5c u5 vss cap_cmim w=1.14u l=1.18u m=32
xj4s bus f4  u4 vss sg13_lv_nmos w=0.15u l=0.13u m=16
xj4c u4 vss cap_cmim w=1.14u l=1.18u m=16
xj3s bus f3  u3 vss sg13_lv_nmos w=0.15u l=0.13u m=8
xj3c u3 vss cap_cmim w=1.14u l=1.18u m=8
xj2s bus f2  u2 vss sg13_lv_nmos w=0.15u l=0.13u m=4
xj2c u2 vss cap_cmim w=1.14u l=1.18u m=4
xj1s bus f1  u1 vss sg13_lv_nmos w=0.15u l=0.13u m=2
xj1c u1 vss cap_cmim w=1.14u l=1.18u m=2
xj0s bus f0  u0 vss sg13_lv_nmos w=0.15u l=0.13u
xj0c u0 vss cap_cmim w=1.14u l=1.18u
xjds bus dsm ud vss sg13_lv_nmos w=0.15u l=0.13u
xjdc ud vss cap_cmim w=1.14u l=1.18u
.ends swcap_unit

* ------------------------------------------------------------------------
* Four trim units
* ------------------------------------------------------------------------
xu0 vdd vss vr vg phi1 phi2 trim0
+ coarse4 coarse3 coarse2 coarse1 coarse0
+ fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dsm err_n err_p swcap_unit
xu1 vdd vss vr vg phi1 phi2 trim1
+ coarse4 coarse3 coarse2 coarse1 coarse0
+ fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dsm err_n err_p swcap_unit
xu2 vdd vss vr vg phi1 phi2 trim2
+ coarse4 coarse3 coarse2 coarse1 coarse0
+ fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dsm err_n err_p swcap_unit
xu3 vdd vss vr vg phi1 phi2 trim3
+ coarse4 coarse3 coarse2 coarse1 coarse0
+ fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dsm err_n err_p swcap_unit

* ------------------------------------------------------------------------
* PMOS mirror
* ------------------------------------------------------------------------
* err_p is the diode fed by the R_u branches, err_n the copy that meets
* the reservoir branches. fll_amp holds err_n at err_p.
xmpd err_p err_p vdd vdd sg13_lv_pmos w=200u l=0.5u ng=20   $ low V_SG for headroom at 1.14 V
xmpo err_n err_p vdd vdd sg13_lv_pmos w=200u l=0.5u ng=20

.ends swcap_core
