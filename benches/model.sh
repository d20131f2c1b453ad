#!/bin/sh
# ------------------------------------------------------------------------
# model.sh  Transistor fits at the corner, then the loop model
# ------------------------------------------------------------------------
# With the argument "loop" the script goes on to benches/loop.sh with the
# parameter file that it wrote.
set -eu

root=$(pwd)
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
vdd=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
corner=${SIGNOFF_CORNER:?SIGNOFF_CORNER is not set}
temp=${SIGNOFF_TEMP:?SIGNOFF_TEMP is not set}
fit=$root/build/bin/suitra_fit
model=$root/build/bin/suitra_model
next=${1:-}

fail() { echo "model: $*" >&2; exit 1; }
[ -z "$next" ] || [ "$next" = loop ] || fail "unknown argument $next (only loop)"
for tool in "$fit" "$model"; do
    [ -x "$tool" ] || fail "$tool is not built (run make all)"
done
for file in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST"; do
    [ -r "$file" ] || fail "cannot read $file"
done

# ------------------------------------------------------------------------
# Operating point and run lengths
# ------------------------------------------------------------------------
# The DCO runs a 16-LSB fine step (fine bit 4) at m = 2 in the band that
# holds 800 MHz, from a preset held for hold_ns, then a 5% supply step with
# the codes frozen (down at tt and fast, up at slow, inside 1.14 to
# 1.26 V). The step segment is the settling target of the FLL (300 ns at
# tt and fast, 500 ns at slow), half a window to the window that settles,
# and the last two windows of four tap8 periods, whose mean is the final
# frequency. At the fast corner the same step runs at m = 1 and m = 4,
# each from its own held preset without a supply step.
#
#   corner  base  step  supply  m = 1, m = 4     DCO total
#   tt       450   400     600                    1.45 us
#   slow     800   600     700                    2.10 us
#   fast     400   400     500  2 x (400 + 400)   2.90 us
#
# The base and the supply step are longer than the code step, because the
# release of the preset and the supply step leave a slower tail than the
# step's 30 ns lag (about 60 ns at tt after the release; failure note on
# the held preset). At the slow corner the release rings near 7 MHz and
# was still 0.02% off at 600 ns, so its base runs 800 ns. On the cost
# deck's 997 CPU-s a simulated us (about 500 on the faster machine) the
# DCO is about 1450, 2100 and 2900 CPU-s, and
# the other decks about 180 CPU-s a corner (1071 and 179 CPU-s at tt in
# the run of 85e06f0 on this machine).

# The preset holds err_n and vctl for hold_ns and the amplifier's
# reference low-pass at err_p up to bypass_ns, some 200 ns before the step.
hold_ns=60
case $corner in
    slow) first_ns=800 bypass_ns=350 segment_ns=600 supply_ns=700 supply_step=0.05  trims="" ;;
    fast) first_ns=400 bypass_ns=220 segment_ns=400 supply_ns=500 supply_step=-0.05 trims="1 4" ;;
    *)    first_ns=450 bypass_ns=250 segment_ns=400 supply_ns=600 supply_step=-0.05 trims="" ;;
esac
window=8                          # tap8 periods a settling window
# Halves of four periods: one carries about 25 ppm of numerical noise, so
# the drift allowed is the rule's floor of 100 ppm for the 16-LSB step.
tolerance=0.0075
units=2                           # trim 0011
output_hz=800e6
bits=fine4

# Control ladder of the ring, 30 ns a level after 50 ns at the first
ladder_from=0.40
ladder_step=0.05
ladder_levels=8

kicks=22                          # charge kicks, at least 20 of them read
kick_charge=0.5e-15               # about 1% of a ring node's swing charge

cd "$run"

# ------------------------------------------------------------------------
# Kit set-up and helpers
# ------------------------------------------------------------------------
{
    echo "set num_threads=1"
    echo "setcs sourcepath = ( \$sourcepath '$root' )"
    for osdi in psp103 psp103_nqs r3_cmc mosvar; do
        echo "osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/$osdi.osdi'"
    done
} > .spiceinit

# Figure NAME from a file of "name = value" lines
value() {
    awk -v name="$1" '$1 == name && $2 == "=" {found = $3} END {if (found != "") print found}' "$2"
}

# Deck NAME from its template, with @KEY@ replaced for every KEY=VALUE.
# KEY=<FILE puts the lines of FILE in place of a line holding @KEY@ alone.
deck() {
    name=$1
    shift
    set -- "HEADER=$SIGNOFF_HEADER" "NETLIST=$SIGNOFF_NETLIST" "ROOT=$root" "$@"
    script=""
    for pair in "$@"; do
        key=${pair%%=*} text=${pair#*=}
        case $text in
            "<"*) script="$script -e /^@$key@\$/r${text#<} -e /^@$key@\$/d" ;;
            *)    script="$script -e s#@$key@#$text#g" ;;
        esac
    done
    out=${deck_out:-$name}
    # shellcheck disable=SC2086
    sed $script "$root/benches/model/$name.sp" > "$out.sp"
    ! grep -q '@[A-Z_]*@' "$out.sp" || fail "$out.sp keeps a placeholder"
}

# Run NAME.sp alone and record its CPU seconds
spice() {
    if [ -x /usr/bin/time ]; then
        /usr/bin/time -f '%U' -o "$1.cpu" ngspice -b "$1.sp" > "$1.log" 2>&1 ||
            fail "$1 run failed (see $1.log)"
        echo "cpu_s_$1 = $(tail -n 1 "$1.cpu")" >> cpu.figures
    else
        ngspice -b "$1.sp" > "$1.log" 2>&1 || fail "$1 run failed (see $1.log)"
    fi
    ! grep -q '^Error' "$1.log" || fail "$1 run reports an error (see $1.log)"
}

# Fit step NAME: suitra_fit output into NAME.figures
step() {
    name=$1
    shift
    "$fit" "$@" > "$name.figures" || fail "fit of $name failed"
}

: > cpu.figures

# ------------------------------------------------------------------------
# FLL reference noise and V_R
# ------------------------------------------------------------------------
deck predict
spice predict
deck fll_noise
spice fll_noise
step fll fll --figures predict.log,fll_noise.log --units "$units" --output-hz "$output_hz" \
    --temp "$temp" --mirror-ratio 0.75
v_r=$(value v_r fll_noise.log)
v_err=$(value v_err fll_noise.log)
[ -n "$v_r" ] && [ -n "$v_err" ] || fail "fll_noise printed no operating point"

# ------------------------------------------------------------------------
# DCO preset from the ring's control ladder
# ------------------------------------------------------------------------
step plan plan --predict predict.log --vdd "$vdd" --schedule schedule.txt --sources codes.inc \
    --first-ns "$first_ns" --segment-ns "$segment_ns" --supply-ns "$supply_ns" \
    --supply-step "$supply_step" --bits "$bits"
rsel=$(value dco_base_rsel plan.figures)
case $rsel in
    0) rsel1=0 rsel0=0 ;;
    1) rsel1=0 rsel0=$vdd ;;
    2) rsel1=$vdd rsel0=0 ;;
    3) rsel1=$vdd rsel0=$vdd ;;
    *) fail "plan gave no rsel" ;;
esac
ladder=$(awk -v from="$ladder_from" -v step="$ladder_step" -v count="$ladder_levels" 'BEGIN {
    pwl = sprintf("0 %.4f", from); levels = ""
    for (i = 0; i < count; i++) {
        volts = from + i * step; end = 50 + 30 * i
        if (i > 0) pwl = pwl sprintf(" %dn %.4f %.1fn %.4f", end - 30, volts - step, end - 29.9, volts)
        levels = levels sprintf("%s%de-9:%.4f", i ? "," : "", end, volts)
    }
    printf "%s;%s;%dn\n", pwl, levels, 50 + 30 * (count - 1)
}')
echo "vctl ctlset 0 pwl(${ladder%%;*})" > ladder.inc
deck ring_sweep LADDER="<ladder.inc" RSEL1="$rsel1" RSEL0="$rsel0" STOP="${ladder##*;}"
spice ring_sweep
levels=${ladder#*;}
levels=${levels%;*}
step preset control --wave ring_sweep.txt --osc 'v(osc)' --vdd "$vdd" --levels "$levels" \
    --target "$(value dco_base_hz plan.figures)"

# ------------------------------------------------------------------------
# DCO code step and supply residue
# ------------------------------------------------------------------------
# Trim lines, trim3 first, and the .ic of each enabled reservoir for m units
trim_lines() {
    case $1 in
        1) echo "lo lo lo hi" ;;
        2) echo "lo lo hi hi" ;;
        4) echo "hi hi hi hi" ;;
        *) fail "no trim code for m = $1" ;;
    esac
}
reservoirs() {
    unit=0
    while [ $unit -lt "$1" ]; do
        echo ".ic v(xdco.xcore.xu$unit.s)=$v_r"
        unit=$((unit + 1))
    done > "reservoirs_m$1.inc"
}

# DCO run NAME at M units from the code sources CODES, to 2.01 ns past the
# schedule's END. A transient whose stop time fell on a whole count of
# its 20 ps steps failed on that last point with the time step too small
# (1.06 and 1.062 us at tt), so the stop time lies between two steps.
dco_run() {
    run_name=$1 m=$2 codes=$3
    stop=$(awk -v end="$4" 'BEGIN { printf "%.8g", end + 2.01e-9 }')
    reservoirs "$m"
    # shellcheck disable=SC2046
    set -- $(trim_lines "$m")
    deck_out=$run_name
    deck dco_steps CODES="$codes" WAVE="$run_name.txt" STOP="$stop" \
        CONTROL_PRESET="$(value control_preset_v preset.figures)" V_R="$v_r" V_ERR="$v_err" \
        TRIM3="$1" TRIM2="$2" TRIM1="$3" TRIM0="$4" RESERVOIRS="<reservoirs_m$m.inc" \
        HOLD_NS="$hold_ns" HOLD_END_NS="$hold_ns.1" BYPASS_NS="$bypass_ns" BYPASS_END_NS="$bypass_ns.1"
    deck_out=""
    spice "$run_name"
}

dco_run dco_steps "$units" codes.inc "$(value dco_stop_s plan.figures)"
step dco dco --schedule schedule.txt --wave dco_steps.txt --vdd "$vdd" --control 'v(vctl)' \
    --window "$window" --tolerance "$tolerance" --unsettled refuse
control=$(value dco_control_800mhz_v dco.figures)
[ -n "$(value fll_residue_per_v dco.figures)" ] || fail "the supply segment gave no residue"

# The same step at the other trims, each from its own held preset
: > trims.figures
for m in $trims; do
    step "plan_m$m" plan --predict predict.log --vdd "$vdd" --schedule "schedule_m$m.txt" \
        --sources "codes_m$m.inc" --first-ns "$first_ns" --segment-ns "$segment_ns" --supply-ns 0 \
        --bits "$bits"
    dco_run "dco_steps_m$m" "$m" "codes_m$m.inc" "$(value dco_stop_s "plan_m$m.figures")"
    step "dco_m$m" dco --schedule "schedule_m$m.txt" --wave "dco_steps_m$m.txt" --vdd "$vdd" \
        --control 'v(vctl)' --window "$window" --tolerance "$tolerance" --unsettled refuse
    if [ "$(value fll_settle_refused "dco_m$m.figures")" = 0 ]; then
        echo "fll_settle_m${m}_ns = $(value fll_settle_ns "dco_m$m.figures")"
        echo "fll_overshoot_m${m}_pct = $(value fll_overshoot_pct "dco_m$m.figures")"
    else
        grep '^# no settling' "dco_m$m.figures" | sed -e "s/^# /# m = $m: /"
        echo "fll_settle_m${m}_ns = 9999"
        echo "fll_overshoot_m${m}_pct = 999"
    fi >> trims.figures
done

# ------------------------------------------------------------------------
# Ring: pushing, impulse sensitivity and device noise
# ------------------------------------------------------------------------
deck ring_push CONTROL="$control" T1=40n T1E=40.1n T2=70n T2E=70.1n STOP=100n
spice ring_push
step pushing pushing --wave ring_push.txt --osc 'v(osc)' --vdd "$vdd" \
    --windows 40e-9:0,70e-9:-0.01,100e-9:0.01

step kicks kick-plan --frequency "$(value ring_frequency_hz pushing.figures)" \
    --count "$kicks" --charge "$kick_charge"
deck ring_isf CONTROL="$control" CHARGE="$kick_charge" PEAK="$(value kick_peak_a kicks.figures)" \
    KICK_START="$(value kick_start_s kicks.figures)" SPACING="$(value kick_spacing_s kicks.figures)" \
    STOP="$(value isf_stop_s kicks.figures)"
spice ring_isf
step isf isf --wave ring_isf.txt --osc 'v(osc)' --vdd "$vdd" \
    --first "$(value kick_first_s kicks.figures)" --spacing "$(value kick_spacing_s kicks.figures)" \
    --count "$kicks" --charge "$kick_charge" --from "$(value bias_from_s kicks.figures)" \
    --nodes 'v(xring.n1),v(xring.n2),v(xring.n3),v(xring.vgp),v(xring.vgn)' --points 24 --bias bias.txt --isf isf.txt

"$fit" noise-plan --bias bias.txt --sources vn1,vn2,vn3,vvgp,vvgn --output 'v(isense)' --input vn1 \
    > points.inc || fail "no noise plan"
deck ring_noise CONTROL="$control" POINTS="<points.inc"
spice ring_noise
step noise noise --isf isf.txt --bias bias.txt --period "$(value ring_period_s isf.figures)" \
    --stages 3 --white-hz 1e8 --spectra ./

# ------------------------------------------------------------------------
# Detector
# ------------------------------------------------------------------------
step skews detector-plan --vdd "$vdd" --sources skew.inc --cycles cycles.txt
deck bbpfd_skew STOP="$(value bbpfd_stop_s skews.figures)"
spice bbpfd_skew
step detector detector --wave bbpfd_skew.txt --bb 'v(bb)' --cycles cycles.txt --vdd "$vdd"

# ------------------------------------------------------------------------
# Parameter file and model
# ------------------------------------------------------------------------
"$fit" params --corner "$corner" --vdd "$vdd" dco.figures pushing.figures \
    noise.figures fll.figures detector.figures > suitra_params.txt || fail "parameter file is incomplete"

grep -hv '^#' cpu.figures preset.figures dco.figures pushing.figures isf.figures noise.figures \
    fll.figures detector.figures
grep -h '^# no settling' dco.figures || true
if [ "$(value fll_settle_refused dco.figures)" != 0 ]; then
    echo "fll_settle_ns = 9999"
    echo "fll_overshoot_pct = 999"
fi
cat trims.figures

# A step shape beyond the fit's bound, or a segment that did not settle,
# leaves the model's rows failing, but its parameter file still goes to the
# loop bench.
if [ "$(value fll_step_refused dco.figures)" = 0 ]; then
    "$model" figures --params suitra_params.txt > model.figures 2> model.log ||
        fail "model run failed (see model.log)"
    cat model.figures
else
    # The model's figures on the refused fit are shown as comments only
    echo "# the DCO step fit was refused (a segment unsettled or fll_step_worst over its bound), so every model row fails"
    if "$model" figures --params suitra_params.txt > model.figures 2> model.log; then
        sed -e 's/^/# on the refused fit: /' model.figures
    else
        echo "# the model did not run on the refused fit (see model.log)"
    fi
    echo "lock_time_us = 999"
    echo "jtf_bw_mhz = 0"
    echo "jtf_bw_mhz = 999"
    echo "jtf_peaking_db = 99"
    echo "jitter_ps = 999"
    echo "monitor_missed = 999"
    echo "monitor_false_flags = 999"
    echo "ripple_jitter_pp_ps = 999"
    echo "trim_error_pct = 999"
fi

if [ "$next" = loop ]; then
    cd "$root"
    exec sh benches/loop.sh "$run/suitra_params.txt"
fi
