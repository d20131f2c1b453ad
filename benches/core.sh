#!/bin/sh
# ------------------------------------------------------------------------
# core.sh  Core bench: settled frequencies, overlap, supply and FLL noise
# ------------------------------------------------------------------------
set -eu

root=$(pwd)
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
vdd=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
corner=${SIGNOFF_CORNER:?SIGNOFF_CORNER is not set}
meas=$root/build/bin/suitra_meas

fail() { echo "core: $*" >&2; exit 1; }
[ -x "$meas" ] || fail "$meas is not built (run make all)"
for file in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST"; do
    [ -r "$file" ] || fail "cannot read $file"
done

# ------------------------------------------------------------------------
# Run lengths
# ------------------------------------------------------------------------
# Settling times in ns were measured on this bench's windows: power-on,
# a code change on one side of its zero, a change of side, a supply step.
# The mirror's gate node settles with about 22 ns at tt, and a supply step
# leaves a tail of about 40 ns. The slow corner settles about 1.5 times slower.
# ngspice limits its local error to reltol 1e-4 with at most 200 ps a step.
# Against a 10 ps reference at tt this read the 800 MHz code within 5e-6
# and the supply residue within 2 ppm per 1%, as a fixed 20 ps step did,
# at about three quarters of its CPU time. A fixed 40 ps step moved the residue
# by 31 ppm per 1%. CORE_STEP and CORE_RELTOL set others for comparisons.
step=${CORE_STEP:-200p}
reltol=${CORE_RELTOL:-1e-4}
case $corner in
    slow) first_ns=750 code_ns=200 rate_ns=260 supply_ns=420 ;;
    *)    first_ns=650 code_ns=140 rate_ns=180 supply_ns=400 ;;
esac

# ------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------
# A corner run reads the 800 and 400 MHz codes, 16 LSB either side of the
# first, the carries 127/128 and 255/256, both edges of the narrower band of
# the least overlapping pair and the facing edge of its neighbour, and the
# 800 MHz code after each supply step, then .noise. A mismatch sample
# (SIGNOFF_SEED set) drops the 400 MHz code. The 800 MHz code is read at two
# rates, which give the run's slope, and every other point at its expected
# rate alone. Each read waits its settling (ns, tt and fast with slow in
# parentheses) and then holds four tap8 periods.
#
#   power-on                                     650  (750)
#   code change in a band at the same offset     140  (200)
#   change of band or of offset                  180  (260)
#   rate change over 10%                         270  (390)
#   supply step                                  400  (420)
#
# The table gives each run's reads and length from its schedule, and the
# transient's CPU seconds on a machine whose cost deck read about 1000
# CPU-s a simulated us of the DCO (schematic; the faster machine reads
# about 500, so takes about half).
#
#   run            reads   simulated   transient CPU-s
#   tt corner       14      4.29 us       854, 956
#   slow corner     13      5.15 us      1131
#   fast corner     13      3.72 us       770
#   tt sample       13      4.01 us       883
#
# Read at two rates a code, the corner runs took 1826 (tt, 26 reads,
# 7.12 us), 2206 (slow, 24, 8.67 us) and 1257 CPU-s (fast, 24, 6.34 us),
# over the corner budget at slow.
#
# One-rate reads were checked against two on sample 1 at tt (CORE_RATES=two,
# 24 reads, 6.58 us, 1475 CPU-s). The differences against each row's margin:
# fine step 0.04 of 18.4 points (plan's expression 0.04 of 6.6), carry
# 127/128 0.005 of 0.37 LSB, carry 255/256 0.001 of 0.98 LSB, overlap 0.003
# of 49.8 points, supply shift 0.008 of 0.39%. At the tt and slow corners
# the two differed by at most 0.04 points of fine step, 0.01 LSB of carry,
# 0.004 points of overlap and 0.01% of supply shift. The supply residue
# moved by 9 to 19 ppm per 1%, on a row still missed by four to ten times,
# so its design work reads two rates (CORE_RATES=two).
points=corner
[ -z "${SIGNOFF_SEED:-}" ] || points=sample
rates=${CORE_RATES:-one}

# The supply steps stay inside 1.14 to 1.26 V.

case $corner in
    tt)   steps=up,down ;;
    slow) steps=up ;;
    fast) steps=down ;;
    *)    fail "no supply step is defined for corner $corner" ;;
esac

cd "$run"

# ------------------------------------------------------------------------
# Kit set-up and helpers
# ------------------------------------------------------------------------
. "$root/benches/common.sh"

: > cpu.figures

# ------------------------------------------------------------------------
# Corner scale and schedule
# ------------------------------------------------------------------------
# A sample's replicas take the corner's nominal models, so that it reads the
# corner's own codes and pair rather than codes moved by the replicas' draw.
header=$SIGNOFF_HEADER
if [ "$points" = sample ]; then
    sed -e 's/_mismatch *$//' -e '/^\.option seed/d' "$SIGNOFF_HEADER" > corner.spice
    ! grep -qi 'mismatch\|seed' corner.spice || fail "corner.spice keeps a mismatch library or seed"
    header=$run/corner.spice
fi
deck core replica HEADER="$header"
spice replica
r_unit=$(value r_unit replica.log)
c_scale=$(value c_scale replica.log)
r_half=$(value r_half replica.log)

"$meas" core-plan --r-unit "$r_unit" --c-scale "$c_scale" --vdd "$vdd" --steps "$steps" \
    --first-ns "$first_ns" --code-ns "$code_ns" --rate-ns "$rate_ns" --supply-ns "$supply_ns" \
    --points "$points" --rates "$rates" --schedule schedule.txt --sources sources.inc > plan.figures ||
    fail "no schedule"

# ------------------------------------------------------------------------
# Transient and settled figures
# ------------------------------------------------------------------------
stop=$(value core_stop_s plan.figures)
deck core transient SOURCES="<sources.inc" STEP="$step" RELTOL="$reltol" STOP="$stop"
spice transient
"$meas" core wave.txt --schedule schedule.txt --vdd "$vdd" --r-unit "$r_unit" --c-scale "$c_scale" \
    --replica "24.45:$r_unit,12.225:$r_half" > core.figures || fail "the core did not settle (see above)"

# ------------------------------------------------------------------------
# FLL noise at the settled bias point
# ------------------------------------------------------------------------
# The noise run also reads unit 0's drawn R_u after each of its resets, which
# must equal the transient's reading, so a sample shows its draw kept.
bank0=$(value bank_length_u0_um core.figures)
bank1=$(value bank_length_u1_um core.figures)
bank2=$(value bank_length_u2_um core.figures)
bank3=$(value bank_length_u3_um core.figures)
deck core noise BANK0="$bank0" BANK1="$bank1" BANK2="$bank2" BANK3="$bank3"
spice noise
draw=$(value r_u0_draw transient.log)
sampled=no
[ "$points" = corner ] || sampled=yes
"$meas" core-noise noise.log --output-hz 800e6 --draw "$draw" --sample "$sampled" > noise.figures ||
    fail "no noise figure"

cat plan.figures core.figures noise.figures cpu.figures
