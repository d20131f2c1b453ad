#!/bin/sh
# ------------------------------------------------------------------------
# logic.sh  Reset test and self-checking cases of the loop logic
# ------------------------------------------------------------------------
set -u

root=$(pwd)
run=${SIGNOFF_DIR:-$root/build/logic_bench}
model=$root/build/bin/suitra_model

fail() { echo "logic: $*" >&2; exit 1; }
mkdir -p "$run" || fail "cannot make $run"

# ------------------------------------------------------------------------
# Reset test in Icarus
# ------------------------------------------------------------------------
make -s logic-reset > "$run/reset.log" 2>&1 || fail "the reset test did not run (see $run/reset.log)"
grep -E '^unknown_outputs = [0-9]+$' "$run/reset.log" || fail "the reset test printed no unknown_outputs"

# ------------------------------------------------------------------------
# Cases closed around the model
# ------------------------------------------------------------------------
make -s model > "$run/build.log" 2>&1 || fail "the model does not build (see $run/build.log)"
"$model" cases --cases "$root/tests/cases/model" > "$run/cases.log" 2>&1 \
    || fail "the model cases did not run (see $run/cases.log)"
grep -E '^(case |# )' "$run/cases.log"
grep -E '^failures = [0-9]+$' "$run/cases.log" || fail "the model cases printed no failures"
