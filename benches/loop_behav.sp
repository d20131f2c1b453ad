Suitra behavioural closed loop around the loop logic
* ------------------------------------------------------------------------
* loop_behav.sp  Behavioural PLL around the co-simulated logic
* ------------------------------------------------------------------------
* Run from a folder that holds the loop bench's loop_cosim.vvp.

.param vdd       = 1.2
.param fref      = 50e6
.param r0        = 1.6k     $ R_u/m at m = 2
.param cfine     = 2.5f
.param creserve  = 60p      $ C_S of two trim units
.param tfll      = 50n      $ FLL step lag, the preset run's at a corner
.param lag_start = 300      $ fb behind ref at restart, ps
.param detune    = 1        $ preset fine code above the lock code, LSB
.param freq_step = 0        $ relative DCO step at step_time
.param step_time = 12u
.param gear_time = {128/fref}
.param stop_time = 16u

* A transistor fit at a corner replaces the design values: the tap8
* period at fit_code and its slope per fine LSB, with the preset fine code.
.param fit_period  = 0      $ ns, 0 keeps the design values
.param fit_slope   = 0      $ ns a fine LSB
.param fit_code    = 0
.param preset_fine = 235

* C_sub of the preset codes (coarse 2, fine 235) is 1395 c_f. The offset
* puts the lock code detune LSB below the preset, so the DCO starts slow
* and the phase error grows until the loop corrects it.
.param csub_lock   = {8/(r0*2*cfine*(800e6 - 8/(r0*creserve)))}
.param csub_offset = {csub_lock - 1395 + detune}

.options method=trap

* ------------------------------------------------------------------------
* Reference and supply
* ------------------------------------------------------------------------

vdd vdd 0 {vdd}
vref ref 0 pulse(0 {vdd} 5n 30p 30p {0.5/fref-30p} {1/fref})

* ------------------------------------------------------------------------
* Loop logic
* ------------------------------------------------------------------------

.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=30p t_fall=30p

aref_in [ref tap8] [d_ref d_tap8] to_digital

alogic [d_ref d_tap8 d_bb d_fb]
+ [d_coarse4 d_coarse3 d_coarse2 d_coarse1 d_coarse0
+  d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+  d_dsm d_trim3 d_trim2 d_trim1 d_trim0 d_rsel1 d_rsel0
+  d_n4 d_n3 d_n2 d_n1 d_n0 d_restart d_analog_en d_out_en d_ref_unused] suitra_logic
.model suitra_logic d_cosim delay=20p simulation="ivlng"
+ sim_args=["loop_cosim.vvp" "+n=16" "+gear_length=2"]

alogic_out
+ [d_coarse4 d_coarse3 d_coarse2 d_coarse1 d_coarse0
+  d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+  d_dsm d_trim3 d_trim2 d_trim1 d_trim0 d_rsel1 d_rsel0
+  d_n4 d_n3 d_n2 d_n1 d_n0 d_restart d_analog_en d_out_en]
+ [coarse4 coarse3 coarse2 coarse1 coarse0
+  fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+  dsm trim3 trim2 trim1 trim0 rsel1 rsel0
+  n4 n3 n2 n1 n0 restart analog_en out_en] to_analog

* ------------------------------------------------------------------------
* DCO with FLL lag
* ------------------------------------------------------------------------

* C_sub in units of c_f, frequency in GHz
bcsub csub 0 v = 680 + (240*(16*v(coarse4) + 8*v(coarse3) + 4*v(coarse2) + 2*v(coarse1) + v(coarse0))
+ + 256*v(fine8) + 128*v(fine7) + 64*v(fine6) + 32*v(fine5) + 16*v(fine4)
+ + 8*v(fine3) + 4*v(fine2) + 2*v(fine1) + v(fine0) + v(dsm)) / {vdd}
bfine finecode 0 v = (256*v(fine8) + 128*v(fine7) + 64*v(fine6) + 32*v(fine5) + 16*v(fine4)
+ + 8*v(fine3) + 4*v(fine2) + 2*v(fine1) + v(fine0) + v(dsm)) / {vdd}
bfcode fcode 0 v = ({fit_period} > 0
+ ? 8/({fit_period} + {fit_slope}*(v(finecode) - {fit_code}))
+ : (8/({r0}*2*{cfine}*(v(csub) + {csub_offset})) + 8/({r0}*{creserve})) * 1e-9)
+ * (1 + {freq_step} * u(time - {step_time}))

* The FLL starts from the preset codes' frequency and holds it until
* analog_en rises.
.param fosc_preset = {fit_period > 0
+ ? 8/(fit_period + fit_slope*(preset_fine - fit_code))
+ : (8/(r0*2*cfine*(1395 + csub_offset)) + 8/(r0*creserve)) * 1e-9}
sfll fcode fcode_on analog_en 0 hold_switch
rfll fcode_on fosc 1k
cfll fosc 0 {tfll/1k}
.ic v(fosc)={fosc_preset}

* ------------------------------------------------------------------------
* Divider and detector
* ------------------------------------------------------------------------

* The lag of fb behind ref, in ps, is the charge on 1 pF from a current of
* 1 - f/(N fref) A. The divider holds it at lag_start while restart is high.
* bb is taken from this lag rather than from edges, so a decision errs by at
* most the lag's change over one time step (0.1 ps at 0.1% off frequency).
bdivide ndiv 0 v = (16*v(n4) + 8*v(n3) + 4*v(n2) + 2*v(n1) + v(n0)) / {vdd}
blag 0 lag i = 1 - v(fosc)*1e9 / (max(v(ndiv), 1) * {fref})
clag lag 0 1p
.ic v(lag)={lag_start}
vlag_start preset 0 {lag_start}
shold lag preset restart 0 hold_switch
.model hold_switch sw vt={vdd/2} vh=0 ron=1 roff=1e12

* fb and tap8 are drawn from the same phase, and tap8 clocks the logic
bfb fb_phase 0 v = sin(2*pi*{fref}*(time - 5n - v(lag)*1e-12)) * (v(restart) < {vdd/2})
btap tap_phase 0 v = sin(2*pi*{fref}*v(ndiv)/8*(time - 5n - v(lag)*1e-12))
.model zero_cross adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p
aphase [fb_phase tap_phase lag] [d_fb d_tap8_out d_late] zero_cross
atap_out [d_fb d_tap8_out] [fb tap8] to_analog

* Bang-bang detector, bb high when fb is behind ref at the ref edge
.model detector d_dff clk_delay=30p set_delay=30p reset_delay=30p rise_delay=20p fall_delay=20p
adetect d_late d_ref d_zero d_zero d_bb d_bb_n detector
.model tie_low d_pulldown
azero d_zero tie_low
abb_out [d_bb] [bb] to_analog

* Case settings, read back by the measures
vcase_gear case_gear 0 {gear_time}
vcase_step case_step 0 {freq_step}
vcase_step_time case_step_time 0 {step_time}

* ------------------------------------------------------------------------
* Run and measures
* ------------------------------------------------------------------------

.control
set num_threads=1
set stop_time = 16u
tran 20p $stop_time 0 100p

let coarse_code = (16*v(coarse4) + 8*v(coarse3) + 4*v(coarse2) + 2*v(coarse1) + v(coarse0)) / 1.2
let fine_code = (256*v(fine8) + 128*v(fine7) + 64*v(fine6) + 32*v(fine5) + 16*v(fine4)
+ + 8*v(fine3) + 4*v(fine2) + 2*v(fine1) + v(fine0)) / 1.2
set wr_singlescale
set wr_vecnames
wrdata loop_behav.txt v(ref) v(fb) v(fb_phase) v(bb) v(tap8) v(restart) v(lag) coarse_code fine_code v(dsm)

* Case settings as vectors
let stop = $stop_time
let gear_span = v(case_gear)[0]
let step_size = v(case_step)[0]
let step_at = v(case_step_time)[0]

* Sentinels, because a failed measure keeps its old value
let release = -1
let lag_first = -1e9
let above = -1
let below = -1
let lag_high = -1e9
let lag_low = 1e9
let fosc_mean = -1

* Settling into +-10 ps
meas tran release when v(restart)=0.6 fall=1
let first_edge = release + 20n
meas tran lag_first find v(lag) at=$&first_edge
meas tran above when v(lag)=10 cross=last
meas tran below when v(lag)=-10 cross=last

* Limit cycle and frequency over the last 4 us
let tail_start = stop - 4u
meas tran lag_high max v(lag) from=$&tail_start to=$&stop
meas tran lag_low min v(lag) from=$&tail_start to=$&stop
meas tran fosc_mean avg v(fosc) from=$&tail_start to=$&stop

let stop_reached = time[length(time) - 1]
if stop_reached < stop - 10n
  echo "error: the run stopped early"
  quit 1
end
if release < 0
  echo "error: restart was never released"
  quit 1
end
if lag_first < -1e8
  echo "error: no phase error at the first comparison"
  quit 1
end
if lag_high < -1e8
  echo "error: no limit cycle measured"
  quit 1
end
if lag_low > 1e8
  echo "error: no limit cycle measured"
  quit 1
end
if fosc_mean < 0
  echo "error: no mean frequency measured"
  quit 1
end

* Largest excursion after each gear change, over one gear length. The
* filter starts one cycle after restart falls.
let gear1_start = release + 20n + gear_span
let gear2_start = gear1_start + gear_span
let gear3_start = gear2_start + gear_span
let gear3_end = gear3_start + gear_span
let gear1_high = -1e9
let gear1_low = 1e9
let gear2_high = -1e9
let gear2_low = 1e9
let gear3_high = -1e9
let gear3_low = 1e9
meas tran gear1_high max v(lag) from=$&gear1_start to=$&gear2_start
meas tran gear1_low min v(lag) from=$&gear1_start to=$&gear2_start
meas tran gear2_high max v(lag) from=$&gear2_start to=$&gear3_start
meas tran gear2_low min v(lag) from=$&gear2_start to=$&gear3_start
meas tran gear3_high max v(lag) from=$&gear3_start to=$&gear3_end
meas tran gear3_low min v(lag) from=$&gear3_start to=$&gear3_end
if gear1_high < -1e8 | gear2_high < -1e8 | gear3_high < -1e8
  echo "error: no excursion measured after a gear change"
  quit 1
end
if gear1_low > 1e8 | gear2_low > 1e8 | gear3_low > 1e8
  echo "error: no excursion measured after a gear change"
  quit 1
end
let gear1_excursion = max(gear1_high, -gear1_low)
let gear2_excursion = max(gear2_high, -gear2_low)
let gear3_excursion = max(gear3_high, -gear3_low)

* Lock is judged from the edges by the lock measurement, so a run whose
* phase error never crosses a 10 ps band edge prints -1 here.
let settled = max(above, below)
let settle_cycles = floor((settled - release) * 50e6 + 0.5)
if above < 0 | below < 0
  let settle_cycles = -1
end
let limit_cycle_ps = lag_high - lag_low
let frequency_error_ppm = (fosc_mean / 0.8 - 1) * 1e6
let release_ns = release * 1e9
echo "loop_release_ns = $&release_ns"
echo "loop_initial_error_ps = $&lag_first"
echo "loop_settle_cycles = $&settle_cycles"
echo "loop_limit_cycle_ps = $&limit_cycle_ps"
echo "loop_frequency_error_ppm = $&frequency_error_ppm"
echo "loop_gear1_excursion_ps = $&gear1_excursion"
echo "loop_gear2_excursion_ps = $&gear2_excursion"
echo "loop_gear3_excursion_ps = $&gear3_excursion"

* Frequency step: a phase error beyond one reference period is a slip
if step_size > 0
  let step_high = -1e9
  let step_low = 1e9
  meas tran step_high max v(lag) from=$&step_at to=$&stop
  meas tran step_low min v(lag) from=$&step_at to=$&stop
  if step_high < -1e8 | step_low > 1e8
    echo "error: no excursion measured after the frequency step"
    quit 1
  end
  let step_excursion = max(step_high, -step_low)
  let step_slip = 0
  if step_excursion > 20000
    let step_slip = 1
  end
  echo "loop_step_excursion_ps = $&step_excursion"
  echo "loop_step_slip = $&step_slip"
end
.endc

.end
