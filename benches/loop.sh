#!/bin/sh
# ------------------------------------------------------------------------
# loop.sh  Closed loop on transistors, settling run and model
# ------------------------------------------------------------------------
# The whole transistor top costs 3.5 to 5 CPU-s a simulated ns, the ÷N
# counter and the detector doubling the DCO's cost, so a run settled from a
# small phase error with 20 locked cycles (at least 0.8 us, over 47
# CPU-minutes) does not fit the corner's budget of 45 CPU-minutes with the
# model part. The specification's two runs serve. At tt the ring alone
# (0.21 us) cost 24 CPU-s, the preset run (0.68 us of the DCO) 966, the
# settling run 23 and the transistor run (0.34 us of the top) 1747, 46
# CPU-minutes after the model part, over the 36 planned. Each figure names
# its run:
#   preset_*      transistor DCO alone at the preset code, dsm low and high:
#                 the two-code gain and the step lag
#   settle_*      settling run: behavioural oscillator and dividers with the
#                 preset run's period, gain and lag, behavioural detector,
#                 the real logic
#   lock_cycles   settling run
#   transistor_*  whole transistor analog top with the logic, started in
#                 lock and in the tracking gear, for a phase step
#   power_mw      transistor run, analog top alone
#   model_*       C++ model with the corner's parameters, same phase step
# The argument is the corner's model parameter file. Without it the preset
# starts from the model's design values and the model is not run.
set -eu

root=$(pwd)
params=${1:-}
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
vdd=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
meas=$root/build/bin/suitra_meas
model=$root/build/bin/suitra_model

fail() { echo "loop: $*" >&2; exit 1; }
calc() { awk "BEGIN { printf \"%.6g\", $1 }"; }
[ -x "$meas" ] || fail "$meas is not built (run make all)"
for file in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST"; do
    [ -r "$file" ] || fail "cannot read $file"
done
[ -z "$params" ] || [ -r "$params" ] || fail "cannot read the parameter file $params"
case $params in /*|'') ;; *) params=$root/$params ;; esac

# CPU seconds of the shell's children between two marks. times must run in
# this shell, never in a command substitution, where it sees no children.
cpu_mark() { times > "cpu_$1.times"; }
cpu_between() {
    awk 'FNR == 2 { split($1, u, "m"); split($2, s, "m"); t[FILENAME] = u[1] * 60 + u[2] + s[1] * 60 + s[2] }
         END { printf "%.1f", t[ARGV[2]] - t[ARGV[1]] }' "cpu_$1.times" "cpu_$2.times"
}

# ------------------------------------------------------------------------
# Operating point and run lengths
# ------------------------------------------------------------------------
n=16                              # 800 MHz from 50 MHz
trim=3                            # two trim units, m = 2
rsel=3                            # the logic's rsel for N = 16
period_ps=1250                    # osc period at 800 MHz
level_ns=60                       # preset run: integrator inputs held level
first_ns=360                      # preset run: start state to the first window, 3.4 slow lags after release
restart_ns=360                    # the same from the state of a run a few LSB away
hold_ns=200                       # preset run: dsm step to its window, over 3 step lags
window_ns=60                      # preset run: whole tap8 periods, three in each half
attempts=2                        # preset runs before giving up
drift_ppm=60                      # preset run: largest drift between half windows
step_ps=${LOOP_STEP_PS:-20}       # ref ahead of fb after the phase step
cycles=${LOOP_CYCLES:-12}         # transistor cycles after the phase step
settle_lag_ps=300                 # phase error of the settling run
band_ps=20                        # lock band about the mean phase

# The register field counts the in-lock run limit in pairs of cycles
run_limit=$(awk '/RESET_RUN_LIMIT/ { sub(/.*6.d/, ""); print 2 * ($1 + 0); exit }' "$root/rtl/suitra_pkg.sv")
[ -n "$run_limit" ] && [ "$run_limit" -gt 0 ] || fail "no in-lock run limit in rtl/suitra_pkg.sv"

cd "$run"

# ------------------------------------------------------------------------
# Kit set-up
# ------------------------------------------------------------------------
{
    echo "set num_threads=1"
    echo "setcs sourcepath = ( \$sourcepath '$root' )"
    for model_file in psp103 psp103_nqs r3_cmc mosvar; do
        echo "osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/$model_file.osdi'"
    done
} > .spiceinit

# Ports of a subcircuit, in order
ports_of() {
    awk -v cell="$1" '
        $1 == ".subckt" && $2 == cell { found = 1; for (k = 3; k <= NF; k++) print $k; next }
        found && $1 == "+" { for (k = 2; k <= NF; k++) print $k; next }
        found { exit }' "$2"
}

# The node each port of an assembly is wired to in these decks. Code and
# control lines keep the port's name.
node_of() {
    case $1 in
        vss) echo 0 ;;
        en)  echo hi ;;
        *)   echo "$1" ;;
    esac
}

dco_ports=$(ports_of dco "$root/spice/dco.sp")
top_ports=$(ports_of suitra_analog "$root/spice/suitra_analog.sp")
[ -n "$dco_ports" ] && [ -n "$top_ports" ] || fail "no dco or suitra_analog subcircuit"
control=$(echo "$dco_ports" | tail -n 1)
top_control=$(echo "$top_ports" | tail -n 1)
for name in $control $top_control; do
    case $name in vctl|vgp) ;; *) fail "last port $name of dco or suitra_analog is not the ring control" ;; esac
done

# Fixed lines of a DCO deck, 30 ps edges through 1 kohm
level() { calc "$((($2 >> $1) & 1)) * $vdd"; }
fixed_line() {
    printf 'v%s %ss 0 %s\nr%s %ss %s 1k\n' "$1" "$1" "$2" "$1" "$1" "$1"
}

# ------------------------------------------------------------------------
# Preset start
# ------------------------------------------------------------------------
# With a parameter file, the coarse band puts the fine code nearest mid
# range and the fine code follows from the measured bit weights.
preset_from_params() {
    awk -v target="${period_ps}e-12" '
        /^[ \t]*#/ || NF < 3 { next }
        $2 == "=" { value[$1] = $3 }
        END {
            base = value["period_base_s"]
            for (k = 0; k < 5; k++) coarse_bit[k] = value["period_coarse_bit" k "_s"]
            for (k = 0; k < 9; k++) fine_bit[k] = value["period_fine_bit" k "_s"]
            if (base == "" || coarse_bit[4] == "" || fine_bit[8] == "") exit 1
            best = -1
            for (coarse = 0; coarse < 32; coarse++) {
                period = base
                for (k = 0; k < 5; k++) if (int(coarse / 2 ^ k) % 2) period += coarse_bit[k]
                remaining = target - period
                if (remaining < 0) continue
                # greedy fine code from the top bit
                fine = 0
                for (k = 8; k >= 0; k--) if (fine_bit[k] <= remaining) { fine += 2 ^ k; remaining -= fine_bit[k] }
                if (best < 0 || (fine - 256) ^ 2 < (best_fine - 256) ^ 2) {
                    best = coarse; best_fine = fine; best_period = target - remaining
                }
            }
            if (best < 0) exit 1
            printf "%d %d %.6g", best, best_fine, best_period * 1e12
        }' "$1"
}

start_params=$params
if [ -z "$params" ]; then
    [ -x "$model" ] || fail "$model is not built, and no parameter file was given"
    start_params=$run/design.params
    "$model" design --corner "${SIGNOFF_CORNER:?SIGNOFF_CORNER is not set}" > "$start_params" \
        || fail "no design parameters for corner $SIGNOFF_CORNER"
fi
set -- $(preset_from_params "$start_params")
[ $# -eq 3 ] || fail "no preset from the bit weights of $start_params"
coarse=$1 fine=$2 code_period_ps=$3

# ------------------------------------------------------------------------
# Ring alone: control for the preset code's frequency
# ------------------------------------------------------------------------
# The FLL pulls a wrong start control back with its slow lag, about 75 ns
# at tt, so a start 5% off needs some 600 ns to settle in the preset run.
# The ring alone at a few fixed controls costs far less, and the preset run
# starts from the control that gives the code's frequency.
cpu_mark ring_start
ring_ports=$(ports_of ring "$root/spice/ring.sp")
[ -n "$ring_ports" ] || fail "no ring subcircuit"
ring_levels="0.30 0.38 0.46 0.54 0.62 0.70 0.78"
ring_step_ns=30
ring_settle_ns=15
{
    echo "* Suitra ring at fixed controls"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo "vdd vdd 0 pwl(0 0 2n $vdd)"
    bit=1; while [ $bit -ge 0 ]; do fixed_line rsel$bit "$(level $bit "$rsel")"; bit=$((bit - 1)); done
    printf 'vctl vctl 0 pwl('
    at=0
    for level_v in $ring_levels; do
        printf ' %sn %s %sn %s' "$at" "$level_v" "$(calc "$at + $ring_step_ns - 0.1")" "$level_v"
        at=$((at + ring_step_ns))
    done
    echo ')'
    printf 'xring'; for port in $ring_ports; do printf ' %s' "$(node_of "$port")"; done; echo ' ring'
    cat <<EOF
* the DCO's loads on osc
xdiv2 vdd 0 osc div2 div2b div2
xwosc osc 0 cparasitic c=8f
xlop osc_b osc vdd vdd sg13_lv_pmos w=2u l=0.13u
xlon osc_b osc 0 0 sg13_lv_nmos w=1u l=0.13u
xlrp osc_r osc vdd vdd sg13_lv_pmos w=2u l=0.13u
xlrn osc_r osc 0 0 sg13_lv_nmos w=3u l=0.13u

.control
set num_threads=1
option method=trap
tran 5n ${at}n 0 25p
set wr_singlescale
set wr_vecnames
wrdata ring.txt v(osc)
.endc
.end
EOF
} > ring.sp
ngspice -b ring.sp > ring.log 2>&1 || fail "ring run failed (see ring.log)"
[ -s ring.txt ] || fail "ring run wrote no waveform"
windows=""
at=0
for level_v in $ring_levels; do
    windows="$windows${windows:+,}$(calc "($at + $ring_settle_ns) * 1e-9"),$(calc "($at + $ring_step_ns) * 1e-9")"
    at=$((at + ring_step_ns))
done
"$meas" freqs ring.txt 'v(osc)' --threshold "$(calc "$vdd / 2")" --windows "$windows" > ring.figures \
    || fail "no ring frequency at some control"

# Control for the code's frequency, on the quadratic through the three
# levels nearest it. Odd windows are the gaps between levels.
control_start=$(awk -v levels="$ring_levels" -v target="$(calc "1e6 / $code_period_ps")" '
    function quadratic(x, derivative) {
        if (derivative)
            return y0 * (2 * x - x1 - x2) / ((x0 - x1) * (x0 - x2)) + y1 * (2 * x - x0 - x2) / ((x1 - x0) * (x1 - x2)) \
                 + y2 * (2 * x - x0 - x1) / ((x2 - x0) * (x2 - x1))
        return y0 * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2)) + y1 * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2)) \
             + y2 * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1))
    }
    /^freq_mhz_/ { k = substr($1, 10) + 0; if (k % 2 == 0) f[k / 2 + 1] = $3 }
    END {
        count = split(levels, v, " ")
        for (k = 1; k <= count; k++) if (!(k in f)) exit 1
        best = -1
        for (k = 2; k < count; k++)
            if ((target - f[k - 1]) * (target - f[k + 1]) <= 0)
                if (best < 0 || (target - f[k]) ^ 2 < (target - f[best]) ^ 2) best = k
        if (best < 0) exit 1
        x0 = v[best - 1]; x1 = v[best]; x2 = v[best + 1]
        y0 = f[best - 1]; y1 = f[best]; y2 = f[best + 1]
        x = x0 + (target - y0) * (x2 - x0) / (y2 - y0)
        for (i = 0; i < 20; i++) x -= (quadratic(x, 0) - target) / quadratic(x, 1)
        if (x < x0 || x > x2) exit 1
        printf "%.4f", x
    }' ring.figures) || fail "the ring does not reach $(calc "1e6 / $code_period_ps") MHz over its control levels"
cpu_mark ring_end
echo "ring_control_start_v = $control_start"
echo "ring_cpu_s = $(cpu_between ring_start ring_end)"

# ------------------------------------------------------------------------
# Preset runs: DCO alone at the code, dsm low then high
# ------------------------------------------------------------------------
# The period at fine code c with dsm low and high brackets what the logic's
# modulator gives at c plus a fraction, so the fraction for 800 MHz is read
# from the two. A fraction outside 0 to 1 moves c and the run is repeated.
# The run ends with the DCO's node voltages on a 5 ns grid, and the
# transistor loop starts from the last of them.
# Node voltages of the DCO at the end of a preset run, as .ic lines for a
# deck whose DCO instance is PREFIX.xdco's. The DCO's ports are nodes of
# the deck, so the control and the clock lines are carried over by name,
# the control under the deck's own control net and div2 under the DCO.
state_ic() {
    awk -v prefix="$1" -v deck_control="$2" -v control="$control" '
        /^No. Variables:/ { count = $3 }
        /^Variables:/     { reading = "names"; next }
        /^Values:/        { reading = "values"; next }
        reading == "names" && NF >= 3 { name[$1] = $2; kind[$1] = $3 }
        reading == "values" && NF > 0 { if (NF == 2) { index_now = 0; value[0] = $2 } else value[++index_now] = $1 }
        END {
            for (k = 0; k < count; k++)
                if (kind[k] == "voltage" && name[k] ~ /^v\(xdco\./ && name[k] !~ /#/)
                    printf ".ic v(%s%s=%s\n", prefix, substr(name[k], 3), value[k]
                else if (name[k] == "v(" control ")")
                    printf ".ic v(%s)=%s\n", deck_control, value[k]
                else if (name[k] == "v(osc)" || name[k] == "v(tap8)")
                    printf ".ic %s=%s\n", name[k], value[k]
                else if (name[k] == "v(div2)" || name[k] == "v(div2b)")
                    printf ".ic v(%s%s=%s\n", prefix, substr(name[k], 3), value[k]
        }' preset_state.raw
}

cpu_mark preset_start
attempt=1
start_ic=$(cat <<EOF
.ic v($control)=$control_start v(xdco.xcore.xu0.s)=0.4 v(xdco.xcore.xu1.s)=0.4

* The integrator's inputs start level, and they and the control are held
* while the core's reservoirs settle. At the operating point err_n has no
* defined voltage, and an unbalanced start rails the first stage and swings
* the control by about 0.5 V. Released at once, the reservoirs' first
* charge swings it by 25 mV, which the FLL's slow lag takes some 600 ns to
* pull back.
.ic v(xdco.err_p)=$(calc "$vdd - 0.45") v(xdco.err_n)=$(calc "$vdd - 0.45")
slevel xdco.err_n xdco.err_p level 0 level_switch
shold $control control_hold level 0 level_switch
vhold control_hold 0 $control_start
vlevel level 0 pwl(0 $vdd ${level_ns}n $vdd $(calc "$level_ns + 0.1")n 0)
.model level_switch sw vt={vdd/2} vh=0 ron=10 roff=1e12
EOF
)
while :; do
    low_end=$((first_ns + window_ns))
    dsm_at=$low_end
    high_from=$((dsm_at + hold_ns))
    window_end=$((high_from + window_ns))
    {
        echo "* Suitra DCO at the preset code"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        echo ".include $root/spice/dco.sp"
        echo "vdd vdd 0 {vdd}"
        echo "vhi hi 0 {vdd}"
        echo "vlo lo 0 0"
        bit=4; while [ $bit -ge 0 ]; do fixed_line coarse$bit "$(level $bit "$coarse")"; bit=$((bit - 1)); done
        bit=8; while [ $bit -ge 0 ]; do fixed_line fine$bit "$(level $bit "$fine")"; bit=$((bit - 1)); done
        bit=3; while [ $bit -ge 0 ]; do fixed_line trim$bit "$(level $bit "$trim")"; bit=$((bit - 1)); done
        bit=1; while [ $bit -ge 0 ]; do fixed_line rsel$bit "$(level $bit "$rsel")"; bit=$((bit - 1)); done
        printf 'vdsm dsm_ask 0 pwl(0 0 %sn 0 %sn %s)\n' "$dsm_at" "$(calc "$dsm_at + 0.03")" "$vdd"
        printf 'xdco'; for port in $dco_ports; do printf ' %s' "$(node_of "$port")"; done; echo ' dco'
        echo "$start_ic"
        cat <<EOF

* The dsm bit is launched on a falling tap8 edge, as the code register
* launches it, so that no cell switches in the middle of its charge.
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=30p t_fall=30p
.model launch d_dff clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p
.model tie_low d_pulldown
ain [dsm_ask tap8] [d_dsm_ask d_tap8] to_digital
ainv d_tap8 d_tap8_n tap8_invert
.model tap8_invert d_inverter rise_delay=10p fall_delay=10p
alaunch d_dsm_ask d_tap8_n d_zero d_zero d_dsm d_dsm_n launch
azero d_zero tie_low
aout [d_dsm] [dsms] to_analog
rdsm dsms dsm 1k

* next stages: output buffer, counter and logic inputs
xlop osc_b osc vdd vdd sg13_lv_pmos w=2u l=0.13u
xlon osc_b osc 0 0 sg13_lv_nmos w=1u l=0.13u
xlrp osc_r osc vdd vdd sg13_lv_pmos w=2u l=0.13u
xlrn osc_r osc 0 0 sg13_lv_nmos w=3u l=0.13u
xlap div2_b div2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xlan div2_b div2 0 0 sg13_lv_nmos w=0.5u l=0.13u
xlbp div2bb div2b vdd vdd sg13_lv_pmos w=1u l=0.13u
xlbn div2bb div2b 0 0 sg13_lv_nmos w=0.5u l=0.13u
xltp tap_b tap8 vdd vdd sg13_lv_pmos w=1u l=0.13u
xltn tap_b tap8 0 0 sg13_lv_nmos w=0.5u l=0.13u
xlwa div2 0 cparasitic c=3f
xlwb div2b 0 cparasitic c=3f

.control
set num_threads=1
option method=trap
* The operating point of the whole DCO does not converge, so the run starts
* from the .ic values alone, and a 1 Gohm shunt on every node lets that
* initial solution converge with the dividers' dynamic nodes.
option rshunt=1e9
tran 5n ${window_end}n 0 25p
set wr_singlescale
set wr_vecnames
wrdata preset.txt v(tap8) v($control) v(xdco.vr)
linearize
set filetype=ascii
write preset_state.raw
.endc
.end
EOF
    } > preset.sp
    ngspice -b preset.sp > preset.log 2>&1 || fail "preset run failed (see preset.log)"
    [ -s preset.txt ] && [ -s preset_state.raw ] || fail "preset run wrote no waveform"

    # Whole tap8 periods in the windows before and after the dsm step
    "$meas" freqs preset.txt 'v(tap8)' --threshold "$(calc "$vdd / 2")" \
        --windows "${first_ns}e-9,${low_end}e-9,${high_from}e-9,${window_end}e-9" \
        > preset.figures || fail "no tap8 frequency in the preset run"
    set -- $(awk '/^freq_mhz_0 =/ {a = $3} /^freq_mhz_2 =/ {b = $3} END {print a, b}' preset.figures)
    [ $# -eq 2 ] || fail "preset run gave no frequencies"
    period_low=$(calc "1e6 / 8 / $1")
    period_high=$(calc "1e6 / 8 / $2")

    # Settling check: the two halves of each window must agree within the
    # frequency error that the lock window allows.
    half=$((window_ns / 2))
    "$meas" freqs preset.txt 'v(tap8)' --threshold "$(calc "$vdd / 2")" \
        --windows "${first_ns}e-9,$((first_ns + half))e-9,${low_end}e-9,${high_from}e-9,$((high_from + half))e-9,${window_end}e-9" \
        > preset_halves.figures || fail "no tap8 frequency in the preset run's half windows"
    drift=$(awk '/^freq_mhz_0 =/ {a = $3} /^freq_mhz_1 =/ {b = $3} /^freq_mhz_3 =/ {c = $3} /^freq_mhz_4 =/ {d = $3}
        END { da = 1e6 * (a / b - 1); dc = 1e6 * (c / d - 1)
              if (da < 0) da = -da; if (dc < 0) dc = -dc; printf "%.1f", (da > dc) ? da : dc }' preset_halves.figures)
    awk -v d="$drift" -v limit="$drift_ppm" 'BEGIN { exit !(d != "" && d + 0 < limit) }' \
        || fail "the DCO has not settled in the preset run's windows ($drift ppm between halves)"
    awk -v a="$period_low" -v b="$period_high" 'BEGIN { exit !(b > a) }' \
        || fail "the dsm bit does not slow the DCO ($period_low ps low, $period_high ps high)"

    # Step lag of the DCO from the edges either side of the dsm step
    "$meas" steplag preset.txt 'v(tap8)' --threshold "$(calc "$vdd / 2")" \
        --low "${first_ns}e-9,${low_end}e-9" --launch "${dsm_at}e-9" \
        --high "${high_from}e-9,${window_end}e-9" > preset_lag.figures \
        || fail "no step lag in the preset run"
    step_lag_ns=$(awk '/^step_lag_ns =/ {print $3}' preset_lag.figures)
    awk -v lag="$step_lag_ns" -v hold="$hold_ns" 'BEGIN { exit !(lag > 0 && 3 * lag < hold) }' \
        || fail "step lag of $step_lag_ns ns is not within a third of the $hold_ns ns hold"

    fraction=$(calc "($period_ps - $period_low) / ($period_high - $period_low)")
    move=$(awk -v x="$fraction" 'BEGIN { m = int(x); if (x < 0 && m != x) m -= 1; print m }')
    [ "$move" -eq 0 ] && break
    [ $attempt -lt $attempts ] || fail "no preset after $attempts preset runs (fraction $fraction at fine $fine)"
    fine=$((fine + move))
    [ $fine -ge 0 ] && [ $fine -le 510 ] || fail "preset fine code $fine is outside the bank"

    # The next run starts from this one's settled state, a few LSB away.
    state_ic "" "$control" > restart.ic
    [ "$(wc -l < restart.ic)" -gt 50 ] || fail "no DCO state at the end of preset run $attempt"
    start_ic=".include restart.ic"
    first_ns=$restart_ns
    attempt=$((attempt + 1))
done

# The transistor loop starts from the last preset run's state. The counter
# has no state here and is loaded by restart, which the logic holds high
# from its reset.
state_ic xtop. "$top_control" > preset_state.ic
[ "$(wc -l < preset_state.ic)" -gt 50 ] || fail "no DCO state at the end of the preset run"
cpu_mark preset_end

echo "preset_coarse = $coarse"
echo "preset_fine = $fine"
echo "preset_fraction = $fraction"
echo "preset_runs = $attempt"
echo "preset_period_low_ps = $period_low"
echo "preset_period_high_ps = $period_high"
echo "preset_gain_ppm_per_lsb = $(calc "1e6 * (1 - $period_low / $period_high)")"
echo "preset_step_lag_ns = $step_lag_ns"
echo "preset_drift_ppm = $drift"
echo "preset_cpu_s = $(cpu_between preset_start preset_end)"

# ------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------
# The bench's wrapper starts the logic at the preset codes with the search
# and the noise trim off, so gear_length 0 starts the filter in tracking.
# It records the filter word and gear after every rising reference edge,
# and holds the filter at the preset fraction until the filter runs,
# because the FINE register takes whole codes only.
fraction_word=$(awk -v c="$fine" -v x="$fraction" 'BEGIN { printf "%.0f", (c + x) * 2 ^ 28 }')
cat > loop_cosim.sv <<EOF
\`timescale 1ns / 1ps

// ------------------------------------------------------------------------
// loop_cosim.sv  Loop logic in the loop bench's d_cosim runs
// ------------------------------------------------------------------------

// d_cosim maps its first listed node to the most significant bit, so the
// node lists of the decks follow the order of din and dout.
module loop_cosim #(
  parameter int START_COARSE = 16,
  parameter int START_TRIM   = 3,
  parameter int START_FINE   = 256
) (
  input  wire  [3:0]  din,    // ref tap8 bb fb
  output wire  [29:0] dout    // coarse fine dsm trim rsel n restart analog_en out_en ref_out
);

  import suitra_pkg::*;

  wire ref_clk  = din[3];
  wire tap8_clk = din[2];
  wire bb       = din[1];
  wire fb       = din[0];

  logic        rst_n;
  logic [2:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic        reg_write;
  logic [15:0] reg_rdata;
  logic [4:0]  coarse;
  logic [8:0]  fine;
  logic        dsm;
  logic [3:0]  trim;
  logic [1:0]  rsel;
  logic [4:0]  n;
  logic        restart;
  logic        analog_en;
  logic        out_en;
  logic        ref_out;

  suitra_logic #(
    .START_COARSE (5'(START_COARSE)),
    .START_TRIM   (4'(START_TRIM)),
    .START_FINE   (9'(START_FINE))
  ) dut (
    .ref_clk   (ref_clk),
    .tap8_clk  (tap8_clk),
    .rst_n     (rst_n),
    .bb        (bb),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_write (reg_write),
    .reg_rdata (reg_rdata),
    .coarse    (coarse),
    .fine      (fine),
    .dsm       (dsm),
    .trim      (trim),
    .rsel      (rsel),
    .n         (n),
    .restart   (restart),
    .analog_en (analog_en),
    .out_en    (out_en),
    .lock      (),
    .cal_fail  (),
    .trim_done (),
    .mon_valid (),
    .mon_fail  ()
  );

  assign dout = {coarse, fine, dsm, trim, rsel, n, restart, analog_en, out_en, ref_out};

  // ----------------------------------------------------------------------
  // Start at the preset codes
  // ----------------------------------------------------------------------

  integer divide       = 16;
  integer gear_length  = 0;
  integer power_cycles = 0;

  task automatic write_register(input logic [2:0] address, input logic [15:0] data);
    @(negedge ref_clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_write = 1'b1;
  endtask

  // The start codes are the registers' reset values. The gear length and
  // the power-up wait go in while the loop is off, then the enable with the
  // search and the noise trim off and the output enabled. The analog
  // blocks start from the preset run's state, so no power-up wait is kept.
  initial begin
    void'(\$value\$plusargs("n=%d", divide));
    void'(\$value\$plusargs("gear_length=%d", gear_length));
    void'(\$value\$plusargs("power_cycles=%d", power_cycles));
    rst_n     = 1'b0;
    reg_addr  = 3'd0;
    reg_wdata = 16'd0;
    reg_write = 1'b0;
    @(posedge ref_clk);
    @(negedge ref_clk);
    rst_n = 1'b1;
    repeat (2) @(posedge ref_clk);

    write_register(ADDR_CODE, {4'(gear_length), 3'b000, 4'(START_TRIM), 5'(START_COARSE)});
    write_register(ADDR_MONCNT, 16'(power_cycles));
    write_register(ADDR_CTRL, {RESET_BOOST, RESET_POLARITY, 1'b0, 1'b1, 1'b0, 1'b0,
                               RESET_MONITOR, 1'b0, 5'(divide), 1'b1});
    @(negedge ref_clk);
    reg_write = 1'b0;
  end

  // ----------------------------------------------------------------------
  // Preset fraction
  // ----------------------------------------------------------------------

  logic signed [39:0] start_integral = 40'sd$fraction_word;

  initial
    if (\$test\$plusargs("fraction")) begin
      force dut.filter.integral = start_integral;
      force dut.loop_word = start_integral[36:12];
      @(posedge dut.filter_run);
      #1;
      release dut.filter.integral;
      release dut.loop_word;
    end

  // ----------------------------------------------------------------------
  // Record of the filter
  // ----------------------------------------------------------------------

  integer record;

  initial begin
    record = \$fopen("codes.txt");
    \$fdisplay(record, "time_s tracking word_lsb");
  end

  always @(posedge ref_clk) begin
    #1;
    \$fdisplay(record, "%.9e %0d %.6f", \$realtime * 1e-9,
              dut.filter_run && dut.filter_gear == 3'd0, dut.loop_word / 65536.0);
  end

  // ----------------------------------------------------------------------
  // Reference with one phase step
  // ----------------------------------------------------------------------

  // With +align_ps=P the reference runs at 200 MHz through the register
  // writes and the restart, which only count its edges, to save simulated
  // time. It then holds low through the first fb rising edge after restart
  // falls and rises 20 ns after it less P ps, so it leads the second fb
  // edge by about P whatever the restart latency, and runs at 50 MHz.
  integer align_ps     = -1;
  integer half_period  = 10000;
  logic   aligned;
  logic   restart_seen = 1'b0;

  always @(negedge restart)
    if (rst_n)
      restart_seen = 1'b1;

  initial begin
    void'(\$value\$plusargs("align_ps=%d", align_ps));
    ref_out = 1'b0;
    aligned = align_ps < 0;
    if (!aligned)
      half_period = 2500;
    #5;
    forever begin
      ref_out = 1'b1;
      #(half_period * 1ps);
      ref_out = 1'b0;
      if (!aligned && restart_seen) begin
        aligned     = 1'b1;
        half_period = 10000;
        @(posedge fb);
        #((2 * half_period - align_ps) * 1ps);
      end else begin
        #(half_period * 1ps);
      end
    end
  end

endmodule
EOF
sources=$(sed "s|^|$root/|" "$root/rtl/files.f")
iverilog -g2012 -s loop_cosim -o loop_cosim.vvp \
    -Ploop_cosim.START_COARSE="$coarse" -Ploop_cosim.START_FINE="$fine" \
    -Ploop_cosim.START_TRIM="$trim" $sources loop_cosim.sv \
    > logic.log 2>&1 || fail "logic does not compile (see logic.log)"

# ------------------------------------------------------------------------
# Settling run on the fitted oscillator
# ------------------------------------------------------------------------
cpu_mark settle_start
slope=$(calc "8e-3 * ($period_high - $period_low)")
sed -e "s/^\.param fit_period  = 0 /.param fit_period  = $(calc "8e-3 * $period_low") /" \
    -e "s/^\.param fit_slope   = 0 /.param fit_slope   = $slope /" \
    -e "s/^\.param fit_code    = 0/.param fit_code    = $fine/" \
    -e "s/^\.param preset_fine = 235/.param preset_fine = $fine/" \
    -e "s/^\.param lag_start = 300/.param lag_start = $settle_lag_ps/" \
    -e "s/^\.param tfll      = 50n /.param tfll      = ${step_lag_ns}n /" \
    -e "s/^\.param vdd       = 1.2/.param vdd       = $vdd/" \
    "$root/benches/loop_behav.sp" > settle.sp
for fitted in "fit_period  = $(calc "8e-3 * $period_low") " "fit_slope   = $slope " \
              "fit_code    = $fine" "preset_fine = $fine" "tfll      = ${step_lag_ns}n "; do
    grep -qF "$fitted" settle.sp || fail "settling deck was not fitted ($fitted)"
done
ngspice -b settle.sp > settle.log 2>&1 || fail "settling run failed (see settle.log)"
mv codes.txt settle_codes.txt
"$meas" lock loop_behav.txt --ref 'v(ref)' --fb 'v(fb_phase)' --fb_threshold 0 --osc 'v(tap8)' \
    --bb 'v(bb)' --n $((n / 8)) --threshold "$(calc "$vdd / 2")" --codes settle_codes.txt \
    --band_ps "$band_ps" --run_limit "$run_limit" --csv settle_phase.csv \
    > settle.figures || fail "lock measurement of the settling run failed"
awk '/^cycles =/                {print "settle_cycles = " $3}
     /^lock_cycles =/           {print "lock_cycles = " $3}
     /^phase_error_mean_ps =/   {print "settle_phase_error_mean_ps = " $3}
     /^phase_error_spread_ps =/ {print "settle_phase_error_spread_ps = " $3}
     /^frequency_error_ppm =/   {print "settle_frequency_error_ppm = " $3}' settle.figures
cpu_mark settle_end
echo "settle_cpu_s = $(cpu_between settle_start settle_end)"

# ------------------------------------------------------------------------
# Transistor loop started in lock
# ------------------------------------------------------------------------
# Restart falls near 45 ns on the fast reference and the first fb edge
# follows about 20 ns later, so the step's first comparison falls near
# 87 ns. The run ends after the record that follows the last counted cycle.
cpu_mark transistor_start
record_ns=30
stop_ns=$((100 + 20 * cycles))
{
    cat <<EOF
* Suitra closed loop on transistors
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/spice/suitra_analog.sp

vdd vdd 0 {vdd}
vhi hi 0 {vdd}

* The analog enable is held high from the start, and the DCO starts from
* the state that the preset run settled to, one fine code away at most.
EOF
    printf 'xtop'; for port in $top_ports; do printf ' %s' "$(node_of "$port")"; done; echo ' suitra_analog'
    cat <<EOF
.include preset_state.ic

* clock-tree input
xload clk_out 0 cap_cmim w=8.16u l=8.16u

* reference through its source impedance
rref ref_drive ref 200

* logic
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=30p t_fall=30p
ain [ref tap8 bb fb] [d_ref d_tap8 d_bb d_fb] to_digital
alogic [d_ref d_tap8 d_bb d_fb]
+ [d_coarse4 d_coarse3 d_coarse2 d_coarse1 d_coarse0
+  d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+  d_dsm d_trim3 d_trim2 d_trim1 d_trim0 d_rsel1 d_rsel0
+  d_n4 d_n3 d_n2 d_n1 d_n0 d_restart d_analog_en d_out_en d_ref_out] suitra_logic
.model suitra_logic d_cosim delay=20p simulation="ivlng"
+ sim_args=["loop_cosim.vvp" "+n=$n" "+gear_length=0" "+align_ps=$step_ps" "+fraction"]
aout
+ [d_coarse4 d_coarse3 d_coarse2 d_coarse1 d_coarse0
+  d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+  d_dsm d_trim3 d_trim2 d_trim1 d_trim0 d_rsel1 d_rsel0
+  d_n4 d_n3 d_n2 d_n1 d_n0 d_restart d_analog_en d_out_en d_ref_out]
+ [coarse4 coarse3 coarse2 coarse1 coarse0
+  fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+  dsm trim3 trim2 trim1 trim0 rsel1 rsel0
+  n4 n3 n2 n1 n0 restart analog_en out_en ref_drive] to_analog

.control
set num_threads=1
option method=trap
* The operating point holds the DCO at the preset run's state, and a
* 1 Gohm shunt on every node lets it converge with the counter and the
* detector. A start with uic leaves the devices' inner nodes at 0 V, and
* their first step kicked vctl to 1.38 V.
option rshunt=1e9
tran 25p ${stop_ns}n ${record_ns}n 25p
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(ref) v(fb) v(osc) v(bb) i(vdd) v($top_control)
.endc
.end
EOF
} > loop.sp
ngspice -b loop.sp > loop.log 2>&1 || fail "loop run failed (see loop.log)"
[ -s loop.txt ] || fail "loop run wrote no waveform"
mv codes.txt transistor_codes.txt
cpu_mark transistor_end

# ------------------------------------------------------------------------
# Transistor figures
# ------------------------------------------------------------------------
# Cycles are counted from the first comparison after the phase step, whose
# reference edge comes 1 ns before the first tracking record, and the
# window allows the step and the lock band.
track_ns=$(awk 'NR > 1 && $2 == 1 { printf "%.3f", $1 * 1e9; exit }' transistor_codes.txt)
[ -n "$track_ns" ] || fail "the filter never tracks in the transistor run"
start_ns=$(calc "$track_ns - 2")
"$meas" lock loop.txt --ref 'v(ref)' --fb 'v(fb)' --osc 'v(osc)' --bb 'v(bb)' \
    --n "$n" --threshold "$(calc "$vdd / 2")" --codes transistor_codes.txt --from "${start_ns}e-9" \
    --band_ps "$band_ps" --run_limit "$run_limit" --window_ps "$(calc "$step_ps + $band_ps")" \
    --csv transistor_phase.csv > transistor.figures || fail "lock measurement of the transistor run failed"
awk '/^cycles =/               {print "transistor_cycles_run = " $3}
     /^transistor_cycles =/    {print "transistor_cycles = " $3}
     /^phase_error_first_ps =/ {print "transistor_phase_error_first_ps = " $3}
     /^phase_error_last_ps =/  {print "transistor_phase_error_last_ps = " $3}' transistor.figures
echo "transistor_cpu_s = $(cpu_between transistor_start transistor_end)"

# Power of the analog top alone over the cycles after the phase step, given
# only where the output runs within 0.1% of 800 MHz there
"$meas" period loop.txt 'v(osc)' --threshold "$(calc "$vdd / 2")" \
    --from "${start_ns}e-9" --to "${stop_ns}e-9" > transistor_period.figures \
    || fail "no osc period in the transistor run"
osc_mhz=$(awk '/^freq_mhz =/ {print $3}' transistor_period.figures)
echo "transistor_freq_mhz = $osc_mhz"
if awk -v f="$osc_mhz" 'BEGIN { exit !(f > 799.2 && f < 800.8) }'; then
    "$meas" power loop.txt --current 'i(vdd)' --vdd "$vdd" \
        --from "${start_ns}e-9" --to "${stop_ns}e-9" || fail "power measurement failed"
else
    echo "loop: the transistor run is not near 800 MHz, so no power is given" >&2
fi

# ------------------------------------------------------------------------
# Model on the same phase step
# ------------------------------------------------------------------------
# The model locks from a cold start and then moves its reference edges, so
# a reference P ps early matches the transistor run's lead of P ps. Both
# runs are noiseless. The comparison is the rms difference of the phase
# error over the first cycles after the step, in percent of the transistor
# run's first phase error. A model that cannot run on the corner's file
# fails its own row, model_agreement, and leaves the transistor figures
# standing.
if [ -n "$params" ]; then
    [ -x "$model" ] || fail "$model is not built (run make all)"
    if "$model" step --params "$params" --n "$n" --step-ps "-$step_ps" --noiseless \
            > model_step.txt 2> model_step.log; then
        { echo "cycle,phase_error_ps"
          awk '!/^#/ && NF == 2 && $1 >= 0 { print $1 "," $2 }' model_step.txt; } > model_phase.csv
        "$meas" compare --model model_phase.csv --transistor transistor_phase.csv --cycles "$cycles" \
            > model_compare.figures 2> model_compare.log || true
    fi
    if grep -q '^model_error_pct = ' model_compare.figures 2> /dev/null; then
        cat model_compare.figures
    else
        echo "loop: no model comparison (see model_step.log and model_compare.log), so model_error_pct fails" >&2
        echo "model_error_pct = 999"
    fi
else
    echo "loop: no parameter file, so the model is not run and model_error_pct is not measured" >&2
fi
