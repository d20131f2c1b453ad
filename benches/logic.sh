#!/bin/sh
# ------------------------------------------------------------------------
# logic.sh  Reset test and self-checking cases of the loop logic
# ------------------------------------------------------------------------
set -u

root=$(pwd)
run=${SIGNOFF_DIR:-$root/build/logic_bench}
build=$root/build
model=$build/bin/suitra_model
reset_image=$build/tests/logic/reset_known.vvp

fail() { echo "logic: $*" >&2; exit 1; }
mkdir -p "$run" || fail "cannot make $run"

# The bench builds nothing, because benches run in parallel after the build
[ -x "$model" ] || fail "$model is missing, run 'make all' first"
[ -f "$reset_image" ] || fail "$reset_image is missing, run 'make all' first"
command -v vvp > /dev/null || fail "vvp (Icarus Verilog) is not installed"

# ------------------------------------------------------------------------
# Reset test in Icarus
# ------------------------------------------------------------------------
vvp -n "$reset_image" > "$run/reset.log" 2>&1 || fail "the reset test did not run (see $run/reset.log)"
grep -E '^unknown_outputs = [0-9]+$' "$run/reset.log" || fail "the reset test printed no unknown_outputs"

# ------------------------------------------------------------------------
# Cases closed around the model
# ------------------------------------------------------------------------
"$model" cases --cases "$root/tests/cases/model" > "$run/cases.log" 2>&1 \
    || fail "the model cases did not run (see $run/cases.log)"
grep -E '^(case |# )' "$run/cases.log"
grep -E '^failures = [0-9]+$' "$run/cases.log" || fail "the model cases printed no failures"
