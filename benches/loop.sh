#!/bin/sh
# ------------------------------------------------------------------------
# loop.sh  Closed transistor loop with the logic co-simulated
# ------------------------------------------------------------------------
# A settled run of the whole transistor loop takes over 30 CPU-minutes a
# corner (stopped unfinished after 54 at the typical corner), so three runs
# serve, as the specification allows. Each figure names its run:
#   fit          transistor DCO alone at two fine codes; sets the preset
#   settle_*     settling run: behavioural oscillator and dividers fitted
#                to the fit run, behavioural detector, the real logic
#   transistor_* the whole transistor analog top with the logic, started
#                in lock from the preset, for twelve reference cycles
set -eu

root=$(pwd)
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
vdd=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
meas=$root/build/bin/suitra_meas

fail() { echo "loop: $*" >&2; exit 1; }
calc() { awk "BEGIN { printf \"%.6g\", $1 }"; }
[ -x "$meas" ] || fail "$meas is not built (run make all)"
for file in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST"; do
    [ -r "$file" ] || fail "cannot read $file"
done

# ------------------------------------------------------------------------
# Operating point and run lengths
# ------------------------------------------------------------------------
n=16                              # 800 MHz from 50 MHz
trim=3                            # two trim units, m = 2
fit_step=96                       # fine LSB either side of the prediction
fit_segment=130                   # ns a fit segment, 42 ns settling included
lead_ps=${LOOP_LEAD_PS:-20}       # ref ahead of fb after the phase step
cycles=${LOOP_CYCLES:-12}         # reference cycles after the phase step
settle_lag_ps=300                 # phase error of the settling run
window_ps=62.5                    # lock: within 5% of the 800 MHz period
start_ns=190                      # restart falls at 125 ns, step near 165 ns

cd "$run"

# ------------------------------------------------------------------------
# Kit set-up
# ------------------------------------------------------------------------
{
    echo "set num_threads=1"
    echo "setcs sourcepath = ( \$sourcepath '$root' )"
    for model in psp103 psp103_nqs r3_cmc mosvar; do
        echo "osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/$model.osdi'"
    done
} > .spiceinit

# Code lines of a DCO deck, 30 ps edges through 1 kohm, from a schedule
# of "time code" pairs for one bus
code_sources() {
    bus=$1 width=$2 schedule=$3
    bit=$((width - 1))
    while [ $bit -ge 0 ]; do
        printf 'v%s%d %s%ds 0 pwl(' "$bus" $bit "$bus" $bit
        first=1
        for entry in $schedule; do
            time=${entry%:*} code=${entry#*:}
            level=$(( (code >> bit) & 1 ))
            if [ $first -eq 1 ]; then
                printf '0 %s' "$(calc "$level * $vdd")"
                first=0
            else
                printf ' %sn %s %sn %s' "$time" "$previous" "$(calc "$time + 0.03")" \
                    "$(calc "$level * $vdd")"
            fi
            previous=$(calc "$level * $vdd")
        done
        printf ')\nr%s%d %s%ds %s%d 1k\n' "$bus" $bit "$bus" $bit "$bus" $bit
        bit=$((bit - 1))
    done
}

# ------------------------------------------------------------------------
# Run 1: DCO alone at two codes
# ------------------------------------------------------------------------
# The prediction scales the design values by the corner's own rhigh and
# MIM, measured on one kit resistor and capacitor, as the dco bench does.
cat > predict.sp <<EOF
* Suitra loop preset prediction
.include $SIGNOFF_HEADER
vrt rt 0 dc 0.4 ac 1
xrt rt 0 0 rhigh w=2u l=4.4u
vct ct 0 dc 0 ac 1
xct ct 0 cap_cmim w=19.9u l=19.9u
.control
set num_threads=1
ac lin 1 1e6 1e6
let r_unit  = -1/real(i(vrt))
let c_scale = mag(i(vct))/(2*pi*1e6)/0.6e-12
let c_800   = 8/(r_unit*c_scale*0.97*800e6)
let coarse  = floor((c_800 - 1.67e-12 - 100*2.5e-15)/0.6e-12)
if coarse < 0
  let coarse = 0
end
let fine    = floor((c_800 - 1.67e-12 - coarse*0.6e-12)/2.5e-15 + 0.5)
echo "prediction $&coarse $&fine"
.endc
.end
EOF
ngspice -b predict.sp > predict.log 2>&1 || fail "prediction run failed (see predict.log)"
set -- $(awk '/^prediction/ {printf "%d %d", $2, $3}' predict.log)
[ $# -eq 2 ] || fail "no prediction in predict.log"
coarse=$1 fine_guess=$2
fine_low=$((fine_guess - fit_step)); [ $fine_low -lt 0 ] && fine_low=0
fine_high=$((fine_low + 2 * fit_step)); [ $fine_high -gt 511 ] && fine_high=511

segment_end=$((2 * fit_segment))
{
    echo "* Suitra DCO at two fine codes"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $root/spice/dco.sp"
    echo "vdd vdd 0 {vdd}"
    echo "vhi hi 0 {vdd}"
    echo "vlo lo 0 0"
    code_sources coarse 5 "0:$coarse"
    code_sources fine 9 "0:$fine_low $fit_segment:$fine_high"
    cat <<EOF
xdco vdd 0 hi hi hi coarse4 coarse3 coarse2 coarse1 coarse0
+ fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 lo
+ lo lo hi hi hi lo lo lo lo lo osc fb tap8 vgp dco
.param vs0=0.4
.ic v(vgp)=0.45 v(xdco.xcore.xu0.s)={vs0} v(xdco.xcore.xu1.s)={vs0}
* next stages
xlop osc_b osc vdd vdd sg13_lv_pmos w=2u l=0.13u
xlon osc_b osc 0 0 sg13_lv_nmos w=1u l=0.13u
xltp tap_b tap8 vdd vdd sg13_lv_pmos w=1u l=0.13u
xltn tap_b tap8 0 0 sg13_lv_nmos w=0.5u l=0.13u
.control
set num_threads=1
option method=trap
* The enabled reservoirs start at V_R from an operating point, so M1
* conducts at once and the FLL does not start against a rail. A 2 ns
* power-up stands in where the operating point does not converge.
optran 1 1 1 10p 2n 0
op
let v_r = v(xdco.vr)
echo "reservoir \$&v_r"
alterparam vs0 = \$&v_r
reset
tran 20p ${segment_end}n 0 20p
set wr_singlescale
set wr_vecnames
wrdata fit.txt v(tap8) v(vgp)
.endc
.end
EOF
} > fit.sp
ngspice -b fit.sp > fit.log 2>&1 || fail "DCO fit run failed (see fit.log)"
[ -s fit.txt ] || fail "DCO fit run wrote no waveform"

settle=60
"$meas" freqs fit.txt 'v(tap8)' --threshold "$(calc "$vdd / 2")" \
    --windows "${settle}e-9,${fit_segment}e-9,$((fit_segment + settle))e-9,${segment_end}e-9" \
    > fit.figures || fail "no frequency in the fit run"
set -- $(awk '/^freq_mhz_0 =/ {a = $3} /^freq_mhz_2 =/ {b = $3} END {print a, b}' fit.figures)
[ $# -eq 2 ] || fail "fit run gave no frequencies"
f_low=$1 f_high=$2

# The tap8 period (ns) is linear in the fine code to 0.2 LSB over this
# span. The middle window of the three holds the code step.
fine=$(awk -v fl="$f_low" -v fh="$f_high" -v cl="$fine_low" -v ch="$fine_high" 'BEGIN {
    tl = 1e3 / fl; th = 1e3 / fh; target = 8e3 / 800;
    code = cl + (target - tl) / (th - tl) * (ch - cl);
    printf "%d", code + 0.5 }')
[ "$fine" -ge 0 ] && [ "$fine" -le 511 ] || fail "preset fine code $fine is outside 0 to 511"
vgp=$(awk -v seg="${fit_segment}e-9" -v cl="$fine_low" -v ch="$fine_high" -v code="$fine" '
    NR > 1 && $1 > 0.7 * seg && $1 < seg     {low += $3; nl++}
    NR > 1 && $1 > 1.7 * seg && $1 < 2 * seg {high += $3; nh++}
    END {if (nl && nh) printf "%.4f", low / nl + (high / nh - low / nl) * (code - cl) / (ch - cl)}' fit.txt)
[ -n "$vgp" ] || fail "no vgp in the fit run"

v_reservoir=$(awk '/^reservoir/ {printf "%.4f", $2}' fit.log)
[ -n "$v_reservoir" ] || fail "no V_R in the fit run"

echo "fit_coarse = $coarse"
echo "fit_fine = $fine"
echo "fit_f_low_mhz = $(calc "8 * $f_low")"
echo "fit_f_high_mhz = $(calc "8 * $f_high")"

# ------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------
iverilog -g2012 -s suitra_cosim -o suitra_cosim.vvp \
    -Psuitra_cosim.START_COARSE="$coarse" -Psuitra_cosim.START_FINE="$fine" \
    -Psuitra_cosim.START_TRIM="$trim" \
    "$root"/rtl/suitra_pkg.sv "$root"/rtl/suitra_reset_sync.sv \
    "$root"/rtl/suitra_control.sv "$root"/rtl/suitra_loop_filter.sv \
    "$root"/rtl/suitra_code_fifo.sv "$root"/rtl/suitra_code_drive.sv \
    "$root"/rtl/suitra_logic.sv "$root"/benches/cosim/suitra_cosim.sv \
    > logic.log 2>&1 || fail "logic does not compile (see logic.log)"

# ------------------------------------------------------------------------
# Run 2: settling run on the fitted oscillator
# ------------------------------------------------------------------------
slope=$(calc "(1e3 / $f_high - 1e3 / $f_low) / ($fine_high - $fine_low)")
sed -e "s/^\.param fit_period  = 0 /.param fit_period  = $(calc "1e3 / $f_low") /" \
    -e "s/^\.param fit_slope   = 0 /.param fit_slope   = $slope /" \
    -e "s/^\.param fit_code    = 0/.param fit_code    = $fine_low/" \
    -e "s/^\.param preset_fine = 235/.param preset_fine = $fine/" \
    -e "s/^\.param lag_start = 300/.param lag_start = $settle_lag_ps/" \
    -e "s/^\.param vdd       = 1.2/.param vdd       = $vdd/" \
    -e "s/\"+coarse=2\" \"+fine=235\"/\"+coarse=$coarse\" \"+fine=$fine\"/" \
    "$root/benches/loop_behav.sp" > settle.sp
for fitted in "fit_period  = $(calc "1e3 / $f_low") " "fit_slope   = $slope " \
              "fit_code    = $fine_low" "preset_fine = $fine" "+fine=$fine\""; do
    grep -qF "$fitted" settle.sp || fail "settling deck was not fitted ($fitted)"
done
ngspice -b settle.sp > settle.log 2>&1 || fail "settling run failed (see settle.log)"
"$meas" lock loop_behav.txt --ref 'v(ref)' --fb 'v(fb)' --osc 'v(tap8)' --bb 'v(bb)' \
    --n $((n / 8)) --threshold "$(calc "$vdd / 2")" --window_ps "$window_ps" \
    --csv settle_phase.csv > settle.figures || fail "lock measurement of the settling run failed"
awk '/^cycles =/                    {print "settle_cycles = " $3}
     /^lock_cycles =/               {print "lock_cycles = " $3}
     /^phase_error_rms_locked_ps =/ {print "settle_phase_error_rms_ps = " $3}' settle.figures

# ------------------------------------------------------------------------
# Run 3: transistor loop started in lock
# ------------------------------------------------------------------------
stop_ns=$((start_ns + 20 * cycles))
cat > loop.sp <<EOF
* Suitra closed loop on transistors
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/spice/suitra_analog.sp

vdd vdd 0 {vdd}
vhi hi 0 {vdd}

* The analog enable is held high from the start, so the FLL settles from
* its preset before restart falls.
xtop vdd 0 hi ref out_en rsel1 rsel0 coarse4 coarse3 coarse2 coarse1 coarse0
+ fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dsm
+ trim3 trim2 trim1 trim0 n4 n3 n2 n1 n0 restart
+ bb tap8 fb osc clk_out vgp suitra_analog
.ic v(vgp)=$vgp v(xtop.xdco.xcore.xu0.s)=$v_reservoir v(xtop.xdco.xcore.xu1.s)=$v_reservoir

* clock-tree input
xload clk_out 0 cap_cmim w=8.16u l=8.16u

* reference through its source impedance
rref ref_drive ref 200

* logic
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=30p t_fall=30p
ain [ref tap8 bb fb] [d_ref d_tap8 d_bb d_fb] to_digital
alogic [d_ref d_tap8 d_bb d_fb]
+ [d_coarse4 d_coarse3 d_coarse2 d_coarse1 d_coarse0
+  d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+  d_dsm d_trim3 d_trim2 d_trim1 d_trim0 d_rsel1 d_rsel0
+  d_n4 d_n3 d_n2 d_n1 d_n0 d_restart d_analog_en d_out_en d_ref_out] suitra_logic
.model suitra_logic d_cosim delay=20p simulation="ivlng"
+ sim_args=["suitra_cosim.vvp" "+n=$n" "+reset_cycles=1" "+restart_cycles=2"
+           "+align_ps=$lead_ps"]
aout
+ [d_coarse4 d_coarse3 d_coarse2 d_coarse1 d_coarse0
+  d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+  d_dsm d_trim3 d_trim2 d_trim1 d_trim0 d_rsel1 d_rsel0
+  d_n4 d_n3 d_n2 d_n1 d_n0 d_restart d_analog_en d_out_en d_ref_out]
+ [coarse4 coarse3 coarse2 coarse1 coarse0
+  fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+  dsm trim3 trim2 trim1 trim0 rsel1 rsel0
+  n4 n3 n2 n1 n0 restart analog_en out_en ref_drive] to_analog

.control
set num_threads=1
option method=trap
* The ring has no stable operating point, and ngspice's default 10 us
* transient search for one never ends here, so a 2 ns power-up serves.
optran 1 1 1 10p 2n 0
* The record starts after restart falls (125 ns), so no cycle of the held
* divider is measured.
tran 20p ${stop_ns}n 150n 20p
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(ref) v(fb) v(osc) v(bb) i(vdd) v(vgp)
.endc
.end
EOF
ngspice -b loop.sp > loop.log 2>&1 || fail "loop run failed (see loop.log)"
[ -s loop.txt ] || fail "loop run wrote no waveform"

# ------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------
"$meas" lock loop.txt --ref 'v(ref)' --fb 'v(fb)' --osc 'v(osc)' --bb 'v(bb)' \
    --n "$n" --threshold "$(calc "$vdd / 2")" --window_ps "$window_ps" \
    --csv transistor_phase.csv > transistor.figures || fail "lock measurement of the transistor run failed"
awk '/^cycles =/              {print "transistor_cycles_run = " $3}
     /^transistor_cycles =/   {print "transistor_cycles = " $3}
     /^lock_cycles =/         {print "transistor_lock_cycles = " $3}
     /^phase_error_last_ps =/ {print "transistor_phase_error_last_ps = " $3}' transistor.figures

# power over the cycles after the phase step, where the loop holds lock
power_from=$(calc "$start_ns * 1e-9")
"$meas" power loop.txt --current 'i(vdd)' --vdd "$vdd" \
    --from "$power_from" --to "${stop_ns}e-9" || fail "power measurement failed"
