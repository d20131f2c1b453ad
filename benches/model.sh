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
first_ns=900                      # .ic state to the first settled window
segment_ns=800                    # one code step, settling and window
supply_ns=900                     # supply step, settling and window
control_guess=0.52                # vctl at the start, near its 800 MHz value
units=2                           # trim 0011
output_hz=800e6

# A code step is estimated to settle to a hundredth in about 400 ns at the
# typical corner, and the DCO costs about 18 CPU-minutes a simulated
# microsecond. So one fine and one coarse bit are run and the others are
# scaled from them by their cell counts.
bits=fine8,coarse0
kicks=30                          # charge kicks through one ring cycle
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
# DCO code steps
# ------------------------------------------------------------------------
deck predict
spice predict
step plan plan --predict predict.log --vdd "$vdd" --schedule schedule.txt --sources codes.inc \
    --first-ns "$first_ns" --segment-ns "$segment_ns" --supply-ns "$supply_ns" --bits "$bits"

deck dco_steps STOP="$(value dco_stop_s plan.figures)" CONTROL_GUESS="$control_guess"
spice dco_steps
step dco dco --schedule schedule.txt --wave dco.txt --vdd "$vdd" --control 'v(vctl)'
control=$(value dco_control_800mhz_v dco.figures)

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
# FLL reference noise
# ------------------------------------------------------------------------
deck fll_noise
spice fll_noise
step fll fll --figures predict.log,fll_noise.log --units "$units" --output-hz "$output_hz" \
    --temp "$temp" --mirror-ratio 0.75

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
"$fit" params --corner "$corner" --vdd "$vdd" dco.figures pushing.figures noise.figures \
    fll.figures detector.figures > suitra_params.txt || fail "parameter file is incomplete"

grep -hv '^#' cpu.figures dco.figures pushing.figures isf.figures noise.figures fll.figures \
    detector.figures
"$model" figures --params suitra_params.txt > model.figures 2> model.log ||
    fail "model run failed (see model.log)"
cat model.figures

if [ "$next" = loop ]; then
    cd "$root"
    exec sh benches/loop.sh "$run/suitra_params.txt"
fi
