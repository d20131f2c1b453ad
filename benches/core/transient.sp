Suitra core bench: error current of the core against the tap8 rate
* ------------------------------------------------------------------------
* transient.sp  Core from power-on through its code and rate schedule
* ------------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@

* ------------------------------------------------------------------------
* Bias and core, trim 0011, dsm low
* ------------------------------------------------------------------------
* A mismatch sample draws each device in the order of its instance, so the
* bias and the core come first here and in the noise deck, which then
* draw them alike.
xbias vdd 0 en vr ib_amp ib_ring vg ok bias
xlok  okl ok 0 0 sg13_lv_nmos w=0.6u l=0.13u          $ fll_amp enable gate
xlamp ib_amp ib_amp 0 0 sg13_lv_nmos w=4u l=1u        $ fll_amp input mirror
xlrng ib_ring ib_ring 0 0 sg13_lv_nmos w=4u l=1u

xdut vdd 0 vg phi1 phi2 coarse4 coarse3 coarse2 coarse1 coarse0
+ fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 lo
+ lo lo hi hi err_p err_n swcap_core

* ------------------------------------------------------------------------
* Supply, clock and code sources
* ------------------------------------------------------------------------
@SOURCES@

ren vdd en 1k
rhi vdd hi 1k
rlo lo 0 1k

* ------------------------------------------------------------------------
* tap8 driver, as the counter's output stage
* ------------------------------------------------------------------------
rclk clks clkr 200
xd1p clkb clkr vdd vdd sg13_lv_pmos w=2u l=0.13u
xd1n clkb clkr 0   0   sg13_lv_nmos w=1u l=0.13u
xd2p tap8 clkb vdd vdd sg13_lv_pmos w=4u l=0.13u
xd2n tap8 clkb 0   0   sg13_lv_nmos w=2u l=0.13u
xltp tap_b tap8 vdd vdd sg13_lv_pmos w=1u l=0.13u    $ logic's tap8 input
xltn tap_b tap8 0   0   sg13_lv_nmos w=0.5u l=0.13u
xwt  tap8 0 cparasitic c=10f                          $ wire estimate

* ------------------------------------------------------------------------
* Phase clocks
* ------------------------------------------------------------------------
xph  vdd 0 tap8 phi1 phi2 sc_phase
xwp1 phi1 0 cparasitic c=10f                          $ wire estimate
xwp2 phi2 0 cparasitic c=10f                          $ wire estimate
xwvg vg 0 cparasitic c=30f                            $ wire estimate

* ------------------------------------------------------------------------
* Codes through 1 kohm
* ------------------------------------------------------------------------
rk4 k4s coarse4 1k
rk3 k3s coarse3 1k
rk2 k2s coarse2 1k
rk1 k1s coarse1 1k
rk0 k0s coarse0 1k
rj8 j8s fine8 1k
rj7 j7s fine7 1k
rj6 j6s fine6 1k
rj5 j5s fine5 1k
rj4 j4s fine4 1k
rj3 j3s fine3 1k
rj2 j2s fine2 1k
rj1 j1s fine1 1k
rj0 j0s fine0 1k


* ------------------------------------------------------------------------
* err_n held at err_p, as fll_amp holds it
* ------------------------------------------------------------------------
* The 10 ohm keeps the held loop from stalling the time step at clock
* edges, and it moves err_n by less than 1 mV at the largest error.
eh    eh 0 err_p 0 1
rmeas eh ehr 10
vmeas ehr err_n 0

.save v(tap8) i(vmeas) v(vdd)
+ @n.xdut.xu0.xm1.nsg13_lv_nmos[ids] @n.xdut.xu1.xm1.nsg13_lv_nmos[ids]
+ v(xdut.xu0.s) v(xdut.xu1.s)

.control
set num_threads=1
option method=trap reltol=@RELTOL@
let r_u0_draw = @n.xdut.xu0.xru.nr1[nsmm_rsh]
echo "r_u0_draw = $&r_u0_draw"
tran @STEP@ @STOP@
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wave.txt v(tap8) i(vmeas) @n.xdut.xu0.xm1.nsg13_lv_nmos[ids] @n.xdut.xu1.xm1.nsg13_lv_nmos[ids] v(xdut.xu0.s) v(xdut.xu1.s)
.endc
.end
