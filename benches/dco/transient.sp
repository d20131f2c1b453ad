Suitra dco bench: power-on, supply step and band segments from presets
* ------------------------------------------------------------------------
* transient.sp  DCO from power-on, then segments from presets
* ------------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/dco.sp

* ------------------------------------------------------------------------
* Supply, enable and codes
* ------------------------------------------------------------------------
* The codes, rsel and en follow the supply, as the logic driving them does,
* so they stay frozen through the supply step. A segment from a preset
* starts at the full supply with en high and no step.
@SOURCES@

rlo lo 0 1k

* ------------------------------------------------------------------------
* Preset
* ------------------------------------------------------------------------
* Every circuit node has its own .ic parameter. Each is 0 V for power-on,
* where the supply starts at 0 V and the operating point holds every node
* there anyway.
@PRESET@

* ------------------------------------------------------------------------
* DCO at m = 2 (trim 0011), dsm low
* ------------------------------------------------------------------------
xdco vdd 0 en rsel1 rsel0 coarse4 coarse3 coarse2 coarse1 coarse0
+ fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 lo
+ lo lo vdd vdd osc div2 div2b tap8 vctl dco

* next stages: output buffer, counter and logic inputs
xlop osc_b  osc   vdd vdd sg13_lv_pmos w=2u   l=0.13u
xlon osc_b  osc   0   0   sg13_lv_nmos w=1u   l=0.13u
xlrp osc_r  osc   vdd vdd sg13_lv_pmos w=2u   l=0.13u   $ counter's fb retime clock
xlrn osc_r  osc   0   0   sg13_lv_nmos w=3u   l=0.13u
xlap div2_b div2  vdd vdd sg13_lv_pmos w=1u   l=0.13u   $ counter's clock buffers
xlan div2_b div2  0   0   sg13_lv_nmos w=0.5u l=0.13u
xlbp div2bb div2b vdd vdd sg13_lv_pmos w=1u   l=0.13u
xlbn div2bb div2b 0   0   sg13_lv_nmos w=0.5u l=0.13u
xltp tap_b  tap8  vdd vdd sg13_lv_pmos w=1u   l=0.13u
xltn tap_b  tap8  0   0   sg13_lv_nmos w=0.5u l=0.13u
xlwa div2  0 cparasitic c=3f                          $ wire to the counter
xlwb div2b 0 cparasitic c=3f

@SAVE@

.control
set num_threads=1
option method=trap

* KLU ran a fast corner power-on 9% faster than the default solver with
* node voltages within 0.2 uV, and this deck runs no .noise.
option klu

* A 1 Gohm shunt on every node gives the dividers' dynamic nodes a DC
* path at the first time point, and leaks under 0.1% of their charge a
* cycle.
option rshunt=1e9

set wr_singlescale
set wr_vecnames
option numdgt=12

@CONTROL@
.endc
.end
