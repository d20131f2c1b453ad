# ------------------------------------------------------------------------
# common.sh  Kit set-up and helpers of the command benches
# ------------------------------------------------------------------------
# A bench sources this file in its run folder, with root and fail set.

# ------------------------------------------------------------------------
# Kit set-up
# ------------------------------------------------------------------------
{
    echo "set num_threads=1"
    echo "setcs sourcepath = ( \$sourcepath '$root' )"
    for osdi in psp103 psp103_nqs r3_cmc mosvar; do
        echo "osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/$osdi.osdi'"
    done
} > .spiceinit

# ------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------
# Figure NAME from a file of "name = value" lines
value() {
    found=$(awk -v name="$1" '$1 == name && $2 == "=" {found = $3} END {print found}' "$2")
    [ -n "$found" ] || fail "no $1 in $2"
    echo "$found"
}

# Deck NAME from its template in benches/DIR, with @KEY@ replaced for every
# KEY=VALUE. KEY=<FILE puts the lines of FILE in place of a line holding
# @KEY@ alone. A caller's HEADER, NETLIST or ROOT goes ahead of the default.
deck() {
    dir=$1 name=$2
    shift 2
    set -- "$@" "HEADER=$SIGNOFF_HEADER" "NETLIST=$SIGNOFF_NETLIST" "ROOT=$root"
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
