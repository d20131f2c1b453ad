#!/bin/sh
# ------------------------------------------------------------------------
# dco.sh  DCO bench: power-on, supply step, range and band overlap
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
# Power-on settled within 0.02% by 1.25 us at tt and by about 2 us at slow
# (architecture, section 5), but the slow corner's window at 2.0 us in this
# bench's runs of commit 7b74c22 still differed by 1.1e-4 between halves. In
# the first runs a 5% supply step kicked the frequency by 13% and then
# settled with a time constant of about 70 ns at tt and 90 to 130 ns at
# slow, so a step's read waits about eight of those, which brings the kick
# to 1e-4. Every step starts from the power-on's state. A band segment from
# a preset waits four time constants, and the first at each fine end, whose
# preset comes from another fine end, six. DCO_SCALE stretches every read,
# for comparisons.
scale=${DCO_SCALE:-1}
case $corner in
    tt)   on_ns=1300 split_ns=300 steps="up:580 down:580" tau_ns=70 ;;
    slow) on_ns=2200 split_ns=700 steps="up:1000" tau_ns=120 ;;
    fast) on_ns=1300 split_ns=200 steps="down:580" tau_ns=70 ;;
    *)    fail "no supply step is defined for corner $corner" ;;
esac
first_tau=6
next_tau=4

# Until the FLL starts, the ring runs at 184 to 201 MHz with vctl at ground
# (runs of commit 7b74c22, the FLL starting at about 0.24, 0.37 and 0.78 us
# at fast, tt and slow). The power-on's first SPLIT_NS therefore takes the
# step of a 260 MHz ring, and the rest continues from its whole state. The
# bench fails if the ring ran faster than that before the split.
split_mhz=260
periods=4       # whole tap8 periods in a window
drift_max=1e-4  # window halves, a fiftieth of the supply row
rail_v=0.05     # vctl this near a rail leaves a free-running ring

cd "$run"

# ------------------------------------------------------------------------
# Kit set-up and helpers
# ------------------------------------------------------------------------
. "$root/benches/common.sh"

: > cpu.figures

# ------------------------------------------------------------------------
# Corner scale and codes
# ------------------------------------------------------------------------
deck core replica
spice replica
r_unit=$(value r_unit replica.log)
c_scale=$(value c_scale replica.log)

# Codes come from the law f = 8/(R_u C_sub) at the corner's R_u and C. The
# power-on code is the law's code for 830 MHz, because the law's 800 MHz
# code settles 1.5% low on the fast corner's core (788 MHz), where it could
# not show the top of the range. The lowest band is the first whose fine
# end reaches the law's 385 MHz. Of the adjacent bands from the one holding
# 800 MHz down to it, the two pairs with the least overlap by the law are
# read on the DCO, each at the lower band's top and the upper band's bottom.
# A segment's rsel follows N, as the loop sets it.
awk -v r="$r_unit" -v s="$c_scale" -v tau="$tau_ns" -v first="$first_tau" -v next_tau="$next_tau" \
    -v periods="$periods" -v scale="$scale" '
    function law(c, f) { return 8 / (r * s * (c_fix + c * c_unit + f * c_fine)) }
    function rsel(f,    n) {
        n = int(f / 50e6 + 0.5)
        if (n < 8) n = 8
        if (n > 16) n = 16
        return n >= 14 ? 3 : n >= 12 ? 2 : n >= 10 ? 1 : 0
    }
    function segment(name, c, f,    hz, hold) {
        hz = law(c, f)
        hold = ((count == 0 || f != last_fine ? first : next_tau) * tau + 1.3 * 8 * periods / hz * 1e9) * scale
        printf "%s %d %d %d %.6e %.1f %.1f\n", name, c, f, rsel(hz), hz, hold, int(1e12 / (50 * hz) * 10) / 10
        count++
        last_fine = f
    }
    BEGIN {
        c_fix = 1.67e-12; c_unit = 0.6e-12; c_fine = 2.5e-15
        c_sub = 8 / (r * s * 830e6)
        top = int((c_sub - c_fix - 100 * c_fine) / c_unit)
        if (top < 0) top = 0
        fine = int((c_sub - c_fix - top * c_unit) / c_fine + 0.5)
        print "top", top, fine, 3, law(top, fine)
        c_sub = 8 / (r * s * 800e6)
        high = int((c_sub - c_fix - 100 * c_fine) / c_unit)
        c_sub = 8 / (r * s * 385e6)
        low = int((c_sub - c_fix - 511 * c_fine) / c_unit + 0.999999)
        if (low > 31) low = 31
        for (c = high; c < low; c++) {
            narrow = law(c, 0) - law(c, 511)
            if (law(c + 1, 0) - law(c + 1, 511) < narrow) narrow = law(c + 1, 0) - law(c + 1, 511)
            overlap[c] = 100 * (law(c + 1, 0) - law(c, 511)) / narrow
            printf "law_overlap %d %.3f\n", c, overlap[c]
        }
        least = -1; next_least = -1
        for (c = high; c < low; c++)
            if (least < 0 || overlap[c] < overlap[least]) least = c
        for (c = high; c < low; c++)
            if (c != least && (next_least < 0 || overlap[c] < overlap[next_least])) next_least = c
        if (least < 0 || next_least < 0) { print "no two adjacent bands between 800 and 385 MHz" > "/dev/stderr"; exit 1 }
        print "pairs", least, next_least
        count = 0
        # Fine 511 first and then fine 0, each upward in frequency, because
        # the ratio of the DCO to the law moves by about 1% between the two
        # fine ends and a preset takes the ratio of the last segment
        segment("bottom", low, 511)
        lower = least > next_least ? least : next_least
        upper = least > next_least ? next_least : least
        segment("pair" (lower == least ? 1 : 2) "_low", lower, 511)
        segment("pair" (upper == least ? 1 : 2) "_low", upper, 511)
        segment("pair" (lower == least ? 1 : 2) "_high", lower + 1, 0)
        segment("pair" (upper == least ? 1 : 2) "_high", upper + 1, 0)
    }' > codes.txt || fail "no codes for the corner"
set -- $(awk '$1 == "top" {print $2, $3, $5}' codes.txt)
coarse=$1 fine=$2 top_hz=$3
[ "$fine" -ge 16 ] && [ "$fine" -le 495 ] || fail "the 830 MHz code's fine $fine lies outside its band"
rsel=3
bands=$(awk 'NF == 7 {print $1}' codes.txt)
[ -n "$bands" ] || fail "no band segment in codes.txt"

# ------------------------------------------------------------------------
# Ring reading
# ------------------------------------------------------------------------
# The ring with its dividers and loads, vctl from a source, gives the
# frequency against vctl at each rsel in use. A segment's vctl preset comes
# from it, corrected by the offset that the last DCO window showed.
ring_levels="0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80"
ring_rsels=$( (echo 3; awk 'NF == 7 {print $4}' codes.txt) | sort -u | tr '\n' ' ')
ring_hold_ns=18
ring_settle_ns=6
ring_start_ns=30
awk -v levels="$ring_levels" -v rsels="$ring_rsels" -v hold="$ring_hold_ns" -v start="$ring_start_ns" -v vdd="$vdd" '
    BEGIN {
        nl = split(levels, level, " "); nr = split(rsels, rs, " ")
        t = start; vline = "vvctl vctl 0 pwl(0 " level[1]; r1 = "vr1 rsel1 0 pwl(0 " vdd * int(rs[1] / 2); r0 = "vr0 rsel0 0 pwl(0 " vdd * (rs[1] % 2)
        for (j = 1; j <= nr; j++)
            for (k = 1; k <= nl; k++) {
                if (t > start) {
                    vline = vline sprintf(" %.3fn %s %.3fn %s", t, previous, t + 0.03, level[k])
                    r1 = r1 sprintf(" %.3fn %s %.3fn %s", t, pr1, t + 0.03, vdd * int(rs[j] / 2))
                    r0 = r0 sprintf(" %.3fn %s %.3fn %s", t, pr0, t + 0.03, vdd * (rs[j] % 2))
                }
                previous = level[k]; pr1 = vdd * int(rs[j] / 2); pr0 = vdd * (rs[j] % 2)
                t += hold
            }
        print vline ")" > "ring_sources.inc"
        print r1 ")" > "ring_sources.inc"
        print r0 ")" > "ring_sources.inc"
        printf "%.3fe-9\n", t > "ring_stop.txt"
    }'
deck dco ring SOURCES="<ring_sources.inc" STEP="20p" STOP="$(cat ring_stop.txt)"
spice ring
# One reading a level, after the level has settled. A level where the ring
# runs too slowly for the window is left out of the table.
awk -v levels="$ring_levels" -v rsels="$ring_rsels" -v hold="$ring_hold_ns" -v settle="$ring_settle_ns" \
    -v start="$ring_start_ns" 'BEGIN {
    nl = split(levels, level, " "); nr = split(rsels, rs, " "); t = start
    for (j = 1; j <= nr; j++)
        for (k = 1; k <= nl; k++) {
            printf "%s %s %.3fe-9 %.3fe-9\n", rs[j], level[k], t + settle, t + hold
            t += hold
        }
}' > ring_windows.txt
: > ring_table.txt
while read -r ring_rsel level from to; do
    if "$meas" period ring.txt 'v(osc)' --threshold "$(calc "$vdd / 2")" --from "$from" --to "$to" > ring_level.figures 2> /dev/null; then
        echo "$ring_rsel $level $(value freq_mhz ring_level.figures)" >> ring_table.txt
    fi
done < ring_windows.txt

# Each rsel needs three levels at least, and its frequency must rise with vctl.
for ring_rsel in $ring_rsels; do
    awk -v rs="$ring_rsel" '$1 == rs { n++; if (n > 1 && $3 <= last) bad = 1; last = $3 }
        END { exit (n < 3 || bad) }' ring_table.txt ||
        fail "the ring reading at rsel $ring_rsel is short or not monotonic (see ring_table.txt)"
    awk -v rs="$ring_rsel" '$1 == rs { v = v " " $2; f = f " " $3 * 1e6 }
        END { print "compose ring_v" rs " values" v; print "compose ring_f" rs " values" f }' ring_table.txt
done > ring_table.inc

# ------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------
# Every code line follows the supply through a behavioural source, so the
# segments change codes with alterparam. The supply ramps from 0 V for
# power-on (sup0 = 0, en0 = 0). A segment from a preset starts at the full
# supply with en high, and a step segment moves the supply by k_step over
# 5 ns from t_step.
on_end=$(calc "$on_ns * $scale * 1e-9")

bit_params() {
    awk -v c="$1" -v f="$2" -v r="$3" 'BEGIN {
        for (b = 4; b >= 0; b--) printf " b_c%d=%d", b, int(c / 2^b) % 2
        for (b = 8; b >= 0; b--) printf " b_f%d=%d", b, int(f / 2^b) % 2
        for (b = 1; b >= 0; b--) printf " b_r%d=%d", b, int(r / 2^b) % 2
    }'
}

{
    echo ".param sup0=0 en0=0 t_ramp=50n t_step=1 k_step=1$(bit_params "$coarse" "$fine" "$rsel")"
    echo "vdd vdd 0 pwl(0 {sup0} {t_ramp} {vdd} {t_step} {vdd} {t_step + 5e-9} {vdd*k_step})"
    echo "venstep enstep 0 pwl(0 {en0} 60n {en0} 60.03n 1)"
    echo "ben ens 0 v=v(vdd)*v(enstep)"
    echo "ren ens en 1k"
    for line in r1:rsel1 r0:rsel0 c4:coarse4 c3:coarse3 c2:coarse2 c1:coarse1 c0:coarse0 \
                f8:fine8 f7:fine7 f6:fine6 f5:fine5 f4:fine4 f3:fine3 f2:fine2 f1:fine1 f0:fine0; do
        bit=${line%%:*} node=${line#*:}
        echo "b$node ${node}s 0 v={b_$bit}*v(vdd)"
        echo "r$node ${node}s $node 1k"
    done
} > sources.inc

# ------------------------------------------------------------------------
# Preset nodes
# ------------------------------------------------------------------------
# A segment from a preset starts from the whole state that the last segment
# left, with every circuit node held by .ic, because the DCO finds no
# operating point when only vctl and a few nodes are held (failure note on
# the dco bench's preset). The supply, enable and code lines are left to
# their sources, and the nodes inside the devices follow their terminals.
: > empty.inc
cat > nodes_control.inc <<EOF
tran 10p 20p
set filetype=ascii
write nodes.raw
EOF
deck dco transient SOURCES="<sources.inc" PRESET="<empty.inc" SAVE="<empty.inc" CONTROL="<nodes_control.inc"
mv transient.sp nodes.sp
spice nodes
awk '/^Variables:/ {inside = 1; next} /^Values:/ {exit}
     inside && $3 == "voltage" { name = $2; sub(/^v\(/, "", name); sub(/\)$/, "", name); print name }' nodes.raw |
    grep -v '#' |
    grep -Ev '^(vdd|ens|enstep|en|lo|(coarse|fine|rsel)[0-9]s?)$' > held.txt || true
held=$(wc -l < held.txt)
[ "$held" -ge 100 ] && grep -qx vctl held.txt && grep -qx tap8 held.txt ||
    fail "the node list holds $held nodes, or lacks vctl or tap8 (see nodes.raw)"
awk '{ printf ".param ic_%d=0\n.ic v(%s)={ic_%d}\n", NR, $1, NR }' held.txt > preset.inc
awk '{ printf ".save v(%s)\n", $1 }' held.txt > save.inc

# ------------------------------------------------------------------------
# Control of the transient
# ------------------------------------------------------------------------
# Values that outlive a plot are kept in variables, because a later
# transient makes its own plot current.
keep() {
    echo "$1let $2_now = $3"
    echo "$1set $2 = \"\$&$2_now\""
}

# The state at the last time point, kept for the next preset. last_vctl
# starts from it and is replaced by the window's mean where a window exists.
snapshot() {
    awk '{ printf "let snap_now = v(%s)[length(time) - 1]\nset s_%d = \"$&snap_now\"\n", $1, NR }' held.txt
    keep "" last_vctl "v(vctl)[length(time) - 1]"
}

# Preset from the kept state, with vctl and the integrator slices moved by
# the variable named in $1 (none for a step segment)
preset() {
    awk -v move="$1" '
        move != "" && ($1 == "vctl" || $1 ~ /^xdco\.xamp\.xslice[0-9]+\.ci$/) {
            printf "let moved_now = $s_%d + $%s\nset m_%d = \"$&moved_now\"\nalterparam ic_%d=$m_%d\n", NR, move, NR, NR, NR
            next
        }
        { printf "alterparam ic_%d=$s_%d\n", NR, NR }' held.txt
}

# Window over the last four whole tap8 periods before T_END at about FREQ:
# its frequency and vctl's mean, for the next preset
means() {
    cat <<EOF
let e_a = -1
let e_b = -1
let t_from = $1 - 5.5*8/$2
meas tran e_a when v(tap8)=$(calc "$vdd / 2") rise=1 td=\$&t_from
meas tran e_b when v(tap8)=$(calc "$vdd / 2") rise=5 td=\$&t_from
let window_ok_now = 0
set window_ok = "$&window_ok_now"
if e_a > 0
  if e_b > e_a
    if e_b <= $1
      let window_ok_now = 1
      set window_ok = "$&window_ok_now"
      meas tran m_vctl avg v(vctl) from=\$&e_a to=\$&e_b
EOF
    keep "      " last_f "32/(e_b - e_a)"
    keep "      " last_vctl "m_vctl"
    echo "    end"
    echo "  end"
    echo "end"
}

# vctl for frequency FP at rsel R from the ring table, by a quadratic
# through the three nearest levels, into VP
ring_vctl() {
    cat <<EOF
let rf = ring_f$2
let rv = ring_v$2
let n = length(rf)
let k = 1
while k < n - 2
  if rf[k] >= $1
    break
  end
  let k = k + 1
end
let f0 = rf[k - 1]
let f1 = rf[k]
let f2 = rf[k + 1]
let $3 = rv[k - 1]*($1 - f1)*($1 - f2)/((f0 - f1)*(f0 - f2)) + rv[k]*($1 - f0)*($1 - f2)/((f1 - f0)*(f1 - f2)) + rv[k + 1]*($1 - f0)*($1 - f1)/((f2 - f0)*(f2 - f1))
EOF
}

# After a window: the ratio of the measured frequency to the law's, and the
# offset of the measured vctl from the ring reading's, for the next preset
after_window() {
    echo "if \$window_ok"
    keep "  " law_ratio "\$last_f/$1"
    ring_vctl "\$last_f" "$2" v_ring | sed 's/^/  /'
    keep "  " v_offset "\$last_vctl - v_ring"
    echo "end"
}

drawn='@n.xdco.xcore.xu0.xm1.nsg13_lv_nmos[l]'
top_step=$(awk '$1 == "top" {print int(1e12 / (50 * $5) * 10) / 10}' codes.txt)
split_step=$(awk -v f="$split_mhz" 'BEGIN {print int(1e6 / (50 * f) * 10) / 10}')
split=$(awk -v s="$split_ns" -v on="$on_ns" -v scale="$scale" 'BEGIN {print (s < on * scale - 100) ? s * 1e-9 : 0}')
step_at_ns=2

{
    cat ring_table.inc

    # Starting values, kept only when the power-on window is void, which
    # voids every figure anyway
    for pair in law_ratio=1 v_offset=0 last_f=$top_hz last_vctl=0.6; do
        echo "set ${pair%%=*} = ${pair#*=}"
    done

    echo
    if [ "$split" = 0 ]; then
        echo "* power-on"
        echo "tran ${top_step}p $on_end 0 ${top_step}p"
    else
        echo "* power-on until the FLL starts"
        echo "tran ${split_step}p $split 0 ${split_step}p"
        echo "wrdata wave_start.txt v(tap8) v(vctl)"
        snapshot
        echo "destroy all"
        echo
        echo "* power-on from the state at the split"
        for pair in sup0=$vdd en0=1 t_ramp=1n t_step=1 k_step=1 $(bit_params "$coarse" "$fine" "$rsel"); do
            echo "alterparam $pair"
        done
        preset ""
        echo "reset"
        echo "tran ${top_step}p $(calc "$on_end - $split") 0 ${top_step}p"
    fi
    echo "wrdata wave_on.txt v(tap8) v(vctl)"
    keep "" drawn_first "$drawn"
    snapshot
    means "$(calc "$on_end - $split")" "$top_hz"
    after_window "$top_hz" 3
    echo "echo \"ring_offset_on_v = \$v_offset\" > offsets.txt"
    echo "destroy all"

    for item in $steps; do
        name=${item%%:*} hold_ns=${item#*:}
        case $name in up) new=1.05 ;; down) new=0.95 ;; esac
        echo
        echo "* supply step $name from the power-on's state"
        for pair in sup0=$vdd en0=1 t_ramp=1n t_step=${step_at_ns}n k_step=$new $(bit_params "$coarse" "$fine" "$rsel"); do
            echo "alterparam $pair"
        done
        preset ""
        echo "reset"
        echo "tran ${top_step}p $(calc "($step_at_ns + $hold_ns * $scale) * 1e-9") 0 ${top_step}p"
        echo "wrdata seg_$name.txt v(tap8) v(vctl)"
        echo "let start_now = v(vctl)[0]"
        echo "echo \"start_vctl_${name}_v = \$&start_now\" >> offsets.txt"
        echo "destroy all"
    done

    while read -r name c f r hz length step; do
        case $name in top|law_overlap|pairs) continue ;; esac
        echo
        echo "* $name: coarse $c, fine $f, rsel $r"
        echo "let f_pred = $hz*\$law_ratio"
        ring_vctl f_pred "$r" v_ring
        keep "" v_pred "v_ring + \$v_offset"
        keep "" delta "v_pred_now - \$last_vctl"
        for pair in sup0=$vdd en0=1 t_ramp=1n t_step=1 k_step=1 $(bit_params "$c" "$f" "$r"); do
            echo "alterparam $pair"
        done
        preset delta
        echo "reset"
        echo "tran ${step}p $(calc "$length * 1e-9") 0 ${step}p"
        echo "wrdata seg_$name.txt v(tap8) v(vctl)"
        echo "let start_now = v(vctl)[0]"
        echo "echo \"preset_vctl_${name}_v = \$v_pred\" >> offsets.txt"
        echo "echo \"start_vctl_${name}_v = \$&start_now\" >> offsets.txt"
        snapshot
        means "$(calc "$length * 1e-9")" "$hz"
        after_window "$hz" "$r"
        keep "" drawn_last "$drawn"
        echo "destroy all"
    done < codes.txt
    echo
    echo "echo \"drawn_first_l = \$drawn_first\" >> offsets.txt"
    echo "echo \"drawn_last_l = \$drawn_last\" >> offsets.txt"
} > control.inc

# ------------------------------------------------------------------------
# Transient and windows
# ------------------------------------------------------------------------
deck dco transient SOURCES="<sources.inc" PRESET="<preset.inc" SAVE="<save.inc" CONTROL="<control.inc"

# A band segment that fails leaves no waveform, and every band figure then
# prints a failing value, so an error there does not void the power-on's
# figures. The power-on's waveform must exist.
/usr/bin/time -f '%U %S' -o transient.cpu ngspice -b transient.sp > transient.log 2>&1 ||
    echo "dco: ngspice ended with an error status (see transient.log)" >&2
awk 'END {print "cpu_s_transient", "=", $1 + $2}' transient.cpu >> cpu.figures
[ -s wave_on.txt ] || fail "the power-on segment wrote no waveform (see transient.log)"

# Both parts of the power-on in one record, and the ring's fastest eight
# periods before the split
if [ "$split" = 0 ]; then
    cp wave_on.txt wave_power.txt
    start_fmax=0
else
    [ -s wave_start.txt ] || fail "the power-on's first part wrote no waveform (see transient.log)"
    awk -v at="$split" 'FNR == 1 { if (NR == 1) print; next }
        NR == FNR { if ($1 < at) print; next }
        { $1 = sprintf("%.12e", $1 + at); print }' wave_start.txt wave_on.txt > wave_power.txt
    start_fmax=$(awk -v threshold="$(calc "$vdd / 2")" 'NR > 1 {
            if (NR > 2 && last < threshold && $2 >= threshold) {
                edge = last_t + (threshold - last) * ($1 - last_t) / ($2 - last)
                if (previous > 0 && 8 / (edge - previous) > fmax) fmax = 8 / (edge - previous)
                previous = edge
            }
            last = $2; last_t = $1
        } END { printf "%.6g", fmax / 1e6 }' wave_start.txt)
    awk -v f="$start_fmax" -v limit="$split_mhz" 'BEGIN { exit !(f <= limit) }' ||
        fail "the ring ran at $start_fmax MHz before the split, faster than the ${split_mhz} MHz its step allows"
fi
errors=$(grep -c '^Error' transient.log || true)
fallbacks=$(grep -c 'Starting source stepping' transient.log || true)
"$meas" dco wave_power.txt --window "on:$on_end:$vdd" --periods $periods --start on > windows.figures ||
    fail "no window in the power-on run (see above)"
for item in $steps; do
    name=${item%%:*} hold_ns=${item#*:}
    case $name in up) new=1.05 ;; down) new=0.95 ;; esac
    end=$(calc "($step_at_ns + $hold_ns * $scale) * 1e-9")
    if "$meas" dco "seg_$name.txt" --window "$name:$end:$(calc "$vdd * $new")" --periods $periods \
        >> windows.figures 2> "seg_$name.err"; then :; else
        echo "dco: no window in step $name: $(cat "seg_$name.err")" >&2
    fi
done
for name in $bands; do
    length=$(awk -v name="$name" '$1 == name {print $6}' codes.txt)
    if "$meas" dco "seg_$name.txt" --window "$name:$(calc "$length * 1e-9"):$vdd" --periods $periods \
        >> windows.figures 2> "seg_$name.err"; then :; else
        echo "dco: no window in segment $name: $(cat "seg_$name.err")" >&2
    fi
done
# The drawn device must read the same in the first and the last segment,
# or the sample's mismatch was drawn again.
first_l=$(value drawn_first_l offsets.txt)
last_l=$(value drawn_last_l offsets.txt)
[ "$first_l" = "$last_l" ] || fail "M1 of unit 0 changed between segments ($first_l, $last_l m)"

# ------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------
# A window counts when its halves agree and vctl keeps off both rails. Each
# figure reads only counted windows, and prints a failing value otherwise.
# The FLL's sign shows in its settling: vctl starts at ground, where the ring
# is slowest, and a wrong sign holds it at a rail after power-on and after
# the step. The direction of vctl after the step is no sign, because the
# first runs settled the fast corner's down step with vctl 4 mV lower.
# A band's width is the law's, scaled by the ratio that its own segment read.
# The weights are fitted in x = 1/f, which the law makes linear in the
# codes, on every band segment, and the superposition error is the worst
# miss of that fit.
cat windows.figures codes.txt | awk -v vdd="$vdd" -v drift_max="$drift_max" -v rail="$rail_v" \
    -v steps="$steps" -v r="$r_unit" -v s="$c_scale" '
    function law(c, f) { return 8 / (r * s * (c_fix + c * c_unit + f * c_fine)) }
    function good(name,    v) {
        v = value["vctl_" name "_v"]
        return ("f_" name "_mhz" in value) && value["drift_" name] <= drift_max && v > rail && v < vdd - rail
    }
    function ratio(name) { return 1e6 * value["f_" name "_mhz"] / law(coarse[name], fine[name]) }
    function width(name, c) { return ratio(name) * (law(c, 0) - law(c, 511)) }
    $2 == "=" { value[$1] = $3; next }
    NF == 7   { coarse[$1] = $2; fine[$1] = $3; band[++n_band] = $1 }
    END {
        c_fix = 1.67e-12; c_unit = 0.6e-12; c_fine = 2.5e-15

        # power-on and supply step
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
            sign = sign && good(name)
        }

        # bands
        bands_ok = 1
        for (k = 1; k <= n_band; k++) {
            name = band[k]
            if (!good(name)) bands_ok = 0
            if (value["drift_" name] > drift || !("drift_" name in value)) drift = ("drift_" name in value) ? value["drift_" name] : 1
        }
        overlap_min = -100
        if (bands_ok) {
            overlap_min = 1e9
            for (p = 1; p <= 2; p++) {
                low = "pair" p "_low"; high = "pair" p "_high"
                narrow = width(low, coarse[low])
                if (width(high, coarse[high]) < narrow) narrow = width(high, coarse[high])
                overlap = 100 * (value["f_" high "_mhz"] - value["f_" low "_mhz"]) * 1e6 / narrow
                printf "overlap_pair%d_pct = %.6g\n", p, overlap
                if (overlap < overlap_min) overlap_min = overlap
            }
        }

        # weights by least squares in x = 1/f on 1, coarse and fine
        superposition = 100
        if (bands_ok) {
            for (i = 1; i <= 3; i++) { b[i] = 0; for (j = 1; j <= 3; j++) a[i, j] = 0 }
            for (k = 1; k <= n_band; k++) {
                name = band[k]
                u[1] = 1; u[2] = coarse[name]; u[3] = fine[name]
                x = 1 / value["f_" name "_mhz"]
                for (i = 1; i <= 3; i++) { b[i] += u[i] * x; for (j = 1; j <= 3; j++) a[i, j] += u[i] * u[j] }
            }
            for (i = 1; i <= 3; i++)
                for (j = i + 1; j <= 3; j++) {
                    m = a[j, i] / a[i, i]
                    for (q = i; q <= 3; q++) a[j, q] -= m * a[i, q]
                    b[j] -= m * b[i]
                }
            for (i = 3; i >= 1; i--) {
                w[i] = b[i]
                for (q = i + 1; q <= 3; q++) w[i] -= a[i, q] * w[q]
                w[i] /= a[i, i]
            }
            superposition = 0
            for (k = 1; k <= n_band; k++) {
                name = band[k]
                e = 100 * (1 / (w[1] + w[2] * coarse[name] + w[3] * fine[name])) / value["f_" name "_mhz"] - 100
                if (e < 0) e = -e
                if (e > superposition) superposition = e
            }
        }

        f_high = good("on") ? value["f_on_mhz"] : 0
        start = good("on") ? value["start_us"] : 1000
        supply = all ? 100 * shift : 100
        f_low = (bands_ok && overlap_min > 0) ? value["f_bottom_mhz"] : 1e5
        settle = (all && bands_ok) ? drift : 1
        printf "f_high_mhz = %s\n", f_high
        printf "start_us = %s\n", start
        printf "fll_sign = %d\n", sign ? 1 : 0
        printf "supply_shift_pct = %.6g\n", supply
        printf "f_low_mhz = %s\n", f_low
        printf "overlap_min_pct = %.6g\n", overlap_min
        printf "superposition_error_pct = %.6g\n", superposition
        printf "settle_drift_max = %.6g\n", settle
    }' > dco.figures

awk '$1 == "top" || NF == 7 { printf "code_%s_coarse = %d\ncode_%s_fine = %d\nrsel_%s = %d\n", $1, $2, $1, $3, $1, $4 }
     $1 == "law_overlap" { printf "law_overlap_c%d_pct = %s\n", $2, $3 }' codes.txt
echo "step_ps = $top_step"
simulated=$(awk -v on="$on_ns" -v steps="$steps" -v at="$step_at_ns" -v scale="$scale" '
    BEGIN { t = on * scale; n = split(steps, item, " "); for (k = 1; k <= n; k++) { split(item[k], part, ":"); t += at + part[2] * scale } }
    NF == 7 { t += $6 } END { printf "%.4g", t / 1000 }' codes.txt)
echo "simulated_us = $simulated"
# start_us is printed once, from dco.figures, which voids it with its window
cat offsets.txt
grep -v '^start_us ' windows.figures
echo "transient_errors = $errors"
echo "op_fallbacks = $fallbacks"
echo "split_us = $(calc "$split * 1e6")"
echo "start_fmax_mhz = $start_fmax"
cat dco.figures cpu.figures
