dco_cost testbench: CPU seconds a simulated microsecond of the transistor DCO
* ------------------------------------------------------------------------
* dco_cost.sp  Cost of the transistor DCO from a preset, tt
* ------------------------------------------------------------------------
* The deck only times the DCO. It starts from a preset near its settled
* state at coarse 2, fine 216, trim 0011 and rsel 3 and runs 0.4 us with
* the dco bench's integration settings.
.include spice/dco.sp

* ------------------------------------------------------------------------
* Supply and codes
* ------------------------------------------------------------------------
vdd vdd 0 {vdd}
rhi vdd hi 1k
rlo lo 0 1k

* coarse 00010, fine 011011000
xdco vdd 0 hi hi hi lo lo lo hi lo
+ lo hi hi lo hi hi lo lo lo lo
+ lo lo hi hi osc div2 div2b tap8 vctl dco

* next stages, as in the dco bench
xlop osc_b osc vdd vdd sg13_lv_pmos w=2u l=0.13u
xlon osc_b osc 0 0 sg13_lv_nmos w=1u l=0.13u
xlrp osc_r osc vdd vdd sg13_lv_pmos w=2u l=0.13u
xlrn osc_r osc 0 0 sg13_lv_nmos w=3u l=0.13u
xlap div2_b div2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xlan div2_b div2 0 0 sg13_lv_nmos w=0.5u l=0.13u
xlbp div2bb div2b vdd vdd sg13_lv_pmos w=1u l=0.13u
xlbn div2bb div2b 0 0 sg13_lv_nmos w=0.5u l=0.13u
xltp tap_b tap8 vdd vdd sg13_lv_pmos w=1u l=0.13u
xltn tap_b tap8 0 0 sg13_lv_nmos w=0.5u l=0.13u
xlwa div2 0 cparasitic c=3f
xlwb div2b 0 cparasitic c=3f

* preset: vctl near 800 MHz at rsel 3, reservoirs and err_p at their levels
.ic v(vctl)=0.55 v(xdco.xcore.xu0.s)=0.40 v(xdco.xcore.xu1.s)=0.40

.save v(tap8) v(vctl)

.control
set num_threads=1
option method=trap
option rshunt=1e9
tran 20p 0.4u 0 20p
meas tran f_tap8_cycles trig v(tap8) val=0.6 rise=2 targ v(tap8) val=0.6 rise=12
let f_tap8_mhz = 10/f_tap8_cycles*1e-6
echo "f_tap8_mhz = $&f_tap8_mhz"
shell sh $ROOT/benches/cost/cpu_seconds.sh cpu_s_per_us 0.4
.endc
.end
