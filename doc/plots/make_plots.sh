#!/bin/sh
# ------------------------------------------------------------------------
# make_plots.sh  Datasheet plots from ring bench logs and the model
# ------------------------------------------------------------------------
# Usage: sh doc/plots/make_plots.sh SIGNOFF_RUN_FOLDER
# where the folder holds spec/ring/CORNER/run.log of a sign-off run, for
# example build/signoff/suitra. Needs gnuplot and build/bin/suitra_model.
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
runs=${1:?usage: make_plots.sh SIGNOFF_RUN_FOLDER}
out=$root/doc/plots
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
command -v gnuplot >/dev/null || { echo "make_plots: gnuplot is missing" >&2; exit 1; }

# ------------------------------------------------------------------------
# Ring tuning curves
# ------------------------------------------------------------------------
for corner in tt slow fast; do
    log=$runs/spec/ring/$corner/run.log
    [ -r "$log" ] || { echo "make_plots: no ring log $log" >&2; exit 1; }
    for rsel in 0 1 2 3; do
        awk -v r=$rsel '$1 == "job" && $4 == r && $6 + 0 == $6 { print $6, $8 }' "$log" \
            | sort -n > "$work/ring_${corner}_$rsel.dat"
        [ -s "$work/ring_${corner}_$rsel.dat" ] \
            || { echo "make_plots: no rsel $rsel points in $log" >&2; exit 1; }
    done
done

gnuplot <<PLOT
set terminal pngcairo size 800,520 font "sans,10"
set output "$out/ring_tuning.png"
set title "Ring frequency against vctl, each point from power-up (ring bench, schematic)"
set xlabel "vctl (V)"
set ylabel "frequency (MHz)"
set key top left
set grid
plot for [c in "tt slow fast"] for [r=0:3] "$work/ring_".c."_".r.".dat" \
     using 1:2 with linespoints title c." rsel ".r
PLOT

# ------------------------------------------------------------------------
# Cold start in the model
# ------------------------------------------------------------------------
model=$root/build/bin/suitra_model
[ -x "$model" ] || { echo "make_plots: $model is not built (run make all)" >&2; exit 1; }
"$model" run --params "$root/tests/cases/model/design_tt.params" --n 16 --us 60 --seed 1 \
    > "$work/start.txt"
awk '$2 == "us" { for (i = 1; i <= NF; i++) if ($i == "f") print $1, $(i + 1) }' \
    "$work/start.txt" > "$work/start.dat"
[ -s "$work/start.dat" ] || { echo "make_plots: the model run printed no trace" >&2; exit 1; }

gnuplot <<PLOT
set terminal pngcairo size 800,520 font "sans,10"
set output "$out/lock_transient.png"
set title "Cold start at N = 16, typical design parameters (loop model, seed 1, not fitted)"
set xlabel "time from enable (us)"
set ylabel "output frequency (MHz)"
set yrange [0:900]
set grid
set key off
plot "$work/start.dat" using 1:2 with steps lw 2
PLOT

echo "make_plots: wrote $out/ring_tuning.png and $out/lock_transient.png"
