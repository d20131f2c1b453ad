#!/bin/sh
# ------------------------------------------------------------------------
# dco.sh  DCO bench: power-on, FLL sign, range top and supply step
# ------------------------------------------------------------------------
set -eu

root=$(pwd)
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
vdd=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
corner=${SIGNOFF_CORNER:?SIGNOFF_CORNER is not set}
meas=$root/build/bin/suitra_meas

fail() { echo "dco: $*" >&2; exit 1; }
calc() { awk "BEGIN { printf \"%.9g\", $1 }"; }
[ -x "$meas" ] || fail "$meas is not built (run make all)"
for file in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST"; do
    [ -r "$file" ] || fail "cannot read $file"
done

# ------------------------------------------------------------------------
# Run lengths
# ------------------------------------------------------------------------
# Power-on settled within 0.02% by 1.25 us at tt and by about 2 us at slow,
# and a supply step settles with a time constant of about 80 ns at tt and
# 140 ns at slow (architecture, section 5). A step's read waits about five
# of those, which brings a kick of a few percent to a tenth of the window
# limit between halves. The tt down step starts from +5%, twice as far.
# DCO_SCALE stretches every read, for comparisons.
scale=${DCO_SCALE:-1}
case $corner in
    tt)   on_ns=1300 steps="up:440 down:500" ;;
    slow) on_ns=2000 steps="up:640" ;;
    fast) on_ns=1300 steps="down:440" ;;
    *)    fail "no supply step is defined for corner $corner" ;;
esac
periods=4       # whole tap8 periods in a window
drift_max=1e-4  # window halves, a fiftieth of the supply row
rail_v=0.05     # vctl this near a rail leaves a free-running ring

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
    found=$(awk -v name="$1" '$1 == name && $2 == "=" {found = $3} END {print found}' "$2")
    [ -n "$found" ] || fail "no $1 in $2"
    echo "$found"
}

# Deck NAME from its template in DIR, with @KEY@ replaced for every
# KEY=VALUE. KEY=<FILE puts the lines of FILE in place of a line holding
# @KEY@ alone.
deck() {
    dir=$1 name=$2
    shift 2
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
    sed $script "$root/benches/$dir/$name.sp" > "$name.sp"
    ! grep -q '@[A-Z_0-9]*@' "$name.sp" || fail "$name.sp keeps a placeholder"
}

# Run NAME.sp alone and record its CPU seconds
spice() {
    /usr/bin/time -f '%U %S' -o "$1.cpu" ngspice -b "$1.sp" > "$1.log" 2>&1 ||
        fail "$1 run failed (see $1.log)"
    ! grep -q '^Error' "$1.log" || fail "$1 run reports an error (see $1.log)"
    awk -v name="cpu_s_$1" 'END {print name, "=", $1 + $2}' "$1.cpu" >> cpu.figures
}

: > cpu.figures

# ------------------------------------------------------------------------
# Corner scale and codes
# ------------------------------------------------------------------------
deck core replica
spice replica
r_unit=$(value r_unit replica.log)
c_scale=$(value c_scale replica.log)

# The power-on code is the law's code for 830 MHz, because the law's 800 MHz
# code settles 1.5% low on the fast corner's core (788 MHz), where it could
# not show the top of the range.
top_hz=830e6
set -- $(awk -v r="$r_unit" -v s="$c_scale" -v f="$top_hz" 'BEGIN {
    c_fix = 1.67e-12; c_unit = 0.6e-12; c_fine = 2.5e-15
    c_sub = 8 / (r * s * f)
    coarse = int((c_sub - c_fix - 100 * c_fine) / c_unit)
    if (coarse < 0) coarse = 0
    if (coarse > 31) coarse = 31
    fine = int((c_sub - c_fix - coarse * c_unit) / c_fine + 0.5)
    print coarse, fine }')
coarse=$1 fine=$2
[ "$fine" -ge 16 ] && [ "$fine" -le 495 ] || fail "the 830 MHz code's fine $fine lies outside its band"
rsel=3

# ------------------------------------------------------------------------
# Schedule and sources
# ------------------------------------------------------------------------
# Maximum step, a fiftieth of the period
step_ps=$(calc "1e12 / (50 * $top_hz)")
step_ps=$(calc "int($step_ps * 10) / 10")

on_end=$(calc "$on_ns * $scale * 1e-9")
windows="on:$on_end:$vdd"
supply_points="0 0 50n $vdd $on_end $vdd"
level=1 at=$on_end
for item in $steps; do
    name=${item%%:*} hold_ns=${item#*:}
    case $name in up) new=1.05 ;; down) new=0.95 ;; esac
    ramp_end=$(calc "$at + 5e-9")
    at=$(calc "$at + $hold_ns * $scale * 1e-9")
    supply_points="$supply_points $ramp_end $(calc "$vdd * $new") $at $(calc "$vdd * $new")"
    windows="$windows,$name:$at:$(calc "$vdd * $new")"
    level=$new
done
stop=$at

# en follows the supply from 60 ns, and every code line follows the supply
# or sits at ground.
{
    echo "vdd vdd 0 pwl($supply_points)"
    echo "ven ens 0 pwl($(echo "$supply_points" | awk '{
        printf "0 0 60n 0 60.03n %s", $4
        for (k = 5; k <= NF; k += 2) printf " %s %s", $k, $(k + 1) }'))"
    echo "ren ens en 1k"
    bit=1
    for line in rsel1 rsel0; do
        printf 'r%s %s %s 1k\n' "$line" "$(if [ $(((rsel >> bit) & 1)) -eq 1 ]; then echo vdd; else echo 0; fi)" "$line"
        bit=$((bit - 1))
    done
    bit=4
    while [ $bit -ge 0 ]; do
        printf 'rcoarse%d %s coarse%d 1k\n' $bit "$(if [ $(((coarse >> bit) & 1)) -eq 1 ]; then echo vdd; else echo 0; fi)" $bit
        bit=$((bit - 1))
    done
    bit=8
    while [ $bit -ge 0 ]; do
        printf 'rfine%d %s fine%d 1k\n' $bit "$(if [ $(((fine >> bit) & 1)) -eq 1 ]; then echo vdd; else echo 0; fi)" $bit
        bit=$((bit - 1))
    done
} > sources.inc

# ------------------------------------------------------------------------
# Transient and windows
# ------------------------------------------------------------------------
deck dco power_on SOURCES="<sources.inc" STEP="${step_ps}p" STOP="$stop"
spice power_on
"$meas" dco wave.txt --window "$windows" --periods $periods --start on > windows.figures ||
    fail "no window in the power-on run (see above)"

# ------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------
# A window counts when its halves agree and vctl keeps off both rails. Each
# figure reads only counted windows, and prints a failing value otherwise.
awk -v vdd="$vdd" -v drift_max="$drift_max" -v rail="$rail_v" -v steps="$steps" '
    $2 == "=" { value[$1] = $3 }
    function good(name,    v) {
        v = value["vctl_" name "_v"]
        return ("f_" name "_mhz" in value) && value["drift_" name] <= drift_max && v > rail && v < vdd - rail
    }
    END {
        n = split(steps, item, " ")
        drift = value["drift_on"]
        all = good("on")
        shift = 0
        sign = good("on")
        for (k = 1; k <= n; k++) {
            split(item[k], part, ":")
            name = part[1]
            if (value["drift_" name] > drift) drift = value["drift_" name]
            all = all && good(name)
            d = value["f_" name "_mhz"] / value["f_on_mhz"] - 1
            if (d < 0) d = -d
            if (d > shift) shift = d
            # A higher supply speeds the ring, so the FLL must take vctl down.
            if (name == "up")   sign = sign && good(name) && value["vctl_up_v"] < value["vctl_on_v"]
            if (name == "down") sign = sign && good(name) && value["vctl_down_v"] > value["vctl_on_v"]
        }
        printf "f_high_mhz = %s\n",       good("on") ? value["f_on_mhz"] : 0
        printf "start_us = %s\n",         good("on") ? value["start_us"] : 1000
        printf "fll_sign = %d\n",         sign ? 1 : 0
        printf "supply_shift_pct = %.6g\n", all ? 100 * shift : 100
        printf "settle_drift_max = %.6g\n", all ? drift : 1
    }' windows.figures > dco.figures

echo "code_top_coarse = $coarse"
echo "code_top_fine = $fine"
echo "step_ps = $step_ps"
echo "stop_us = $(calc "$stop * 1e6")"
cat windows.figures dco.figures cpu.figures
