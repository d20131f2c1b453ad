#!/bin/sh
# ------------------------------------------------------------------------
# fll_loop.sh  FLL loop gain at m = 1, 2 and 4
# ------------------------------------------------------------------------
set -eu

root=$(pwd)
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
vdd=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
meas=$root/build/bin/suitra_meas

fail() { echo "fll_loop: $*" >&2; exit 1; }
calc() { awk "BEGIN { printf \"%.6g\", $1 }"; }
[ -x "$meas" ] || fail "$meas is not built (run make all)"
for file in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST"; do
    [ -r "$file" ] || fail "cannot read $file"
done

output_hz=800e6
tap8_hz=100e6

cd "$run"

# ------------------------------------------------------------------------
# Kit set-up and helpers
# ------------------------------------------------------------------------
. "$root/benches/common.sh"

: > cpu.figures

# ------------------------------------------------------------------------
# Ring gain at the control for 800 MHz
# ------------------------------------------------------------------------
# Eight levels of 30 ns after 50 ns at the first; the ring settles within
# a few ns of a level change.
ladder=$(awk 'BEGIN {
    from = 0.40; step = 0.05; pwl = sprintf("0 %.4f", from); levels = ""
    for (i = 0; i < 8; i++) {
        volts = from + i * step; end = 50 + 30 * i
        if (i > 0) pwl = pwl sprintf(" %dn %.4f %.1fn %.4f", end - 30, volts - step, end - 29.9, volts)
        levels = levels sprintf("%s%de-9:%.4f", i ? "," : "", end, volts)
    }
    printf "%s;%s;%dn\n", pwl, levels, 50 + 30 * 7
}')
echo "vctl ctlset 0 pwl(${ladder%%;*})" > ladder.inc
deck fll_loop ring LADDER="<ladder.inc" STOP="${ladder##*;}"
spice ring
levels=${ladder#*;}
"$meas" ring-gain ring.txt 'v(osc)' --threshold "$(calc "$vdd / 2")" --levels "${levels%;*}" \
    --target-hz "$output_hz" > ring.figures || fail "no ring gain"
kvco=$(value kvco_per_v ring.figures)
control=$(value control_v ring.figures)

# ------------------------------------------------------------------------
# Loop gain and its margins
# ------------------------------------------------------------------------
deck fll_loop loop KVCO="$kvco" V0="$control" R_BANK=3.2k
spice loop
: > loop.figures
for m in 1 2 4; do
    "$meas" loop-gain "loop_m$m" --db gain_db --phase phase_deg --tap8-hz "$tap8_hz" > "m$m.figures" ||
        fail "no loop-gain figures at m = $m"
    sed "s/^\([a-z_0-9]*\) = /\1_m$m = /" "m$m.figures" >> loop.figures
    pole=$(value "reservoir_pole_m$m" loop.log)
    crossover=$(value crossover_mhz "m$m.figures")
    echo "reservoir_pole_m${m}_mhz = $(calc "$pole / 1e6")" >> loop.figures
    echo "crossover_share_m$m = $(calc "$crossover * 1e6 / $pole")" >> loop.figures
done

cat ring.figures loop.figures cpu.figures
