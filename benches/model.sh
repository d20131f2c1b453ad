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
# The DCO runs one fine bit 7 step from a preset. A bit 8 step (16% of
# the period) at the slow corner left the band's rsel range and set the FLL
# ringing. The DCO cost 1240 to 1350 CPU-s a simulated us in these runs
# with the machine shared, so the segments are cut to keep each corner
# under 15 CPU-minutes with the other decks (about 300 CPU-s). That is
# shorter than the FLL's slow part needs: the base creeps about 0.03% every
# 10 ns after its first 100 ns at tt, so the fit is refused there (failure
# note on the model bench's preset step).

case $corner in
    slow) first_ns=160 segment_ns=240 ;;
    fast) first_ns=150 segment_ns=230 ;;
    *)    first_ns=200 segment_ns=240 ;;
esac
window=4                          # tap8 periods a settling window
# The halves of a four-period window lie a quarter as far apart as those
# of the sixteen-period rule, so the drift allowed is a quarter of its 3%.
tolerance=0.0075
units=2                           # trim 0011
output_hz=800e6
bits=fine7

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
    # shellcheck disable=SC2086
    sed $script "$root/benches/model/$name.sp" > "$name.sp"
    ! grep -q '@[A-Z_]*@' "$name.sp" || fail "$name.sp keeps a placeholder"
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
    --first-ns "$first_ns" --segment-ns "$segment_ns" --supply-ns 0 --bits "$bits"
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
# DCO code step
# ------------------------------------------------------------------------
deck dco_steps STOP="$(value dco_stop_s plan.figures)" \
    CONTROL_PRESET="$(value control_preset_v preset.figures)" V_R="$v_r" V_ERR="$v_err"
spice dco_steps
step dco dco --schedule schedule.txt --wave dco.txt --vdd "$vdd" --control 'v(vctl)' \
    --window "$window" --tolerance "$tolerance" --unsettled refuse
control=$(value dco_control_800mhz_v dco.figures)

# The FLL's settled supply residue is the core bench's row, so this bench
# carries the architecture's bound of 40 ppm per 1% into the model (it
# only moves the supply-ripple stretch figure) and says so in the file.
residue=$(awk -v vdd="$vdd" 'BEGIN { printf "%.6g", 40e-6 / (0.01 * vdd) }')
{
    echo "# fll_residue_per_v is the architecture's bound, not measured here"
    echo "fll_residue_per_v = $residue"
} > residue.figures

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
"$fit" params --corner "$corner" --vdd "$vdd" dco.figures residue.figures pushing.figures \
    noise.figures fll.figures detector.figures > suitra_params.txt || fail "parameter file is incomplete"

grep -hv '^#' cpu.figures preset.figures dco.figures pushing.figures isf.figures noise.figures \
    fll.figures detector.figures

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
