Suitra model bench: DCO fine step from a held preset, its settling and supply residue
* ------------------------------------------------------------------------
* dco_steps.sp  DCO code steps from a held preset
* ------------------------------------------------------------------------
* The run starts from a preset: vctl at the ring's control for the base
* code's predicted frequency, the enabled reservoirs at V_R and err_p and
* err_n at the comparison's operating point, read from the fll_noise run's
* operating point. The bias reaches that state from power-on at every
* corner (dco bench).
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/dco.sp

* ------------------------------------------------------------------------
* Supply, codes and fixed controls
* ------------------------------------------------------------------------
* Code, rsel and supply schedule, written by suitra_fit plan
.include @CODES@

rhi vdd hi 1k
rlo lo 0 1k

* ------------------------------------------------------------------------
* DCO at trim @TRIM3@ @TRIM2@ @TRIM1@ @TRIM0@
* ------------------------------------------------------------------------
xdco vdd 0 hi rsel1 rsel0 coarse4 coarse3 coarse2 coarse1 coarse0
+ fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dsm
+ @TRIM3@ @TRIM2@ @TRIM1@ @TRIM0@ osc div2 div2b tap8 vctl dco

.ic v(vctl)=@CONTROL_PRESET@ v(xdco.err_p)=@V_ERR@ v(xdco.err_n)=@V_ERR@
@RESERVOIRS@

* Held preset: err_n is switched to err_p and vctl held at its preset for
* the first @HOLD_NS@ ns, so the reservoirs and the mirror settle at the
* ring's frequency before the FLL is released. Released at once, the
* reservoirs' first charges reach the integrator and the base creeps for
* the FLL's slow lag.
slevel xdco.err_n xdco.err_p level 0 level_switch

* The amplifier's reference low-pass (2 us) is held until @BYPASS_NS@ ns,
* as its start bypass holds it after power-on, so that it opens on a
* settled err_p. Opened with the preset, it kept the preset's err_p and the
* base crept by about 1 ppm a ns at fast, since the copy reads about 0.17%
* per mV of drain offset. It is held at err_p's mean and not at err_p
* itself: err_p carries a ripple of about 6 mV at the tap8 rate, and a
* switch opened on err_p kept whatever part of it fell at that instant
* (1.3 mV over the mean at tt, a 0.3% jump that took the 2 us low-pass to
* decay). Two buffered 25 ns lags give the mean to about 25 uV at the
* tap8 rate and follow err_p's settling within about 50 ns, and the
* buffers load err_p with nothing.
eavg1 avg1i 0 xdco.err_p 0 1
ravg1 avg1i avg1 25k
cavg1 avg1 0 1p
eavg2 avg2i 0 avg1 0 1
ravg2 avg2i avg2 25k
cavg2 avg2 0 1p
eavg3 avg3 0 avg2 0 1
sfilter xdco.xamp.inpf avg3 bypass 0 level_switch
vbypass bypass 0 pwl(0 1 @BYPASS_NS@n 1 @BYPASS_END_NS@n 0)
shold vctl control_hold level 0 level_switch
vhold control_hold 0 @CONTROL_PRESET@
vlevel level 0 pwl(0 1 @HOLD_NS@n 1 @HOLD_END_NS@n 0)
.model level_switch sw vt=0.5 vh=0 ron=10 roff=1e12

* next stages: output buffer, counter and logic inputs
xlop osc_b osc vdd vdd sg13_lv_pmos w=2u l=0.13u
xlon osc_b osc 0 0 sg13_lv_nmos w=1u l=0.13u
xlrp osc_r osc vdd vdd sg13_lv_pmos w=2u l=0.13u   $ counter's fb retime clock
xlrn osc_r osc 0 0 sg13_lv_nmos w=3u l=0.13u
xlap div2_b div2 vdd vdd sg13_lv_pmos w=1u l=0.13u   $ counter's clock buffers
xlan div2_b div2 0 0 sg13_lv_nmos w=0.5u l=0.13u
xlbp div2bb div2b vdd vdd sg13_lv_pmos w=1u l=0.13u
xlbn div2bb div2b 0 0 sg13_lv_nmos w=0.5u l=0.13u
xltp tap_b tap8 vdd vdd sg13_lv_pmos w=1u l=0.13u
xltn tap_b tap8 0 0 sg13_lv_nmos w=0.5u l=0.13u
xlwa div2 0 cparasitic c=3f   $ wire to the counter
xlwb div2b 0 cparasitic c=3f

.save v(tap8) v(vctl) v(xdco.vr)

.control
set num_threads=1
option method=trap

* A 1 Gohm shunt on every node lets the initial solution converge with the
* dividers' dynamic nodes. A separate operating point of the whole DCO
* took over 10 CPU-minutes and failed, so the transient starts from the
* .ic values alone.
option rshunt=1e9
tran 20p @STOP@ 0 20p
set wr_singlescale
set wr_vecnames
wrdata @WAVE@ v(tap8) v(vctl)
.endc
.end
