#!/bin/sh
# ------------------------------------------------------------------------
# run_core_fine.sh  Runs the core fine-step deck at one corner
# ------------------------------------------------------------------------
# usage: dev/run_core_fine.sh CORNER TAG COARSE FINE F_ONE F_TWO [N_ON N_SEG N_WIN]
# F_ONE and F_TWO are tap8 rates in Hz, and the lengths are in tap8
# periods. The run folder is build/dev/TAG.
set -eu

corner=$1
tag=$2
coarse=$3
fine=$4
f_one=$5
f_two=$6
n_on=${7:-40}
n_seg=${8:-24}
n_win=${9:-8}

root=$(cd "$(dirname "$0")/.." && pwd)
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
osdi=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi
run=$root/build/dev/$tag

# ------------------------------------------------------------------------
# Corner, as the sign-off configuration names it
# ------------------------------------------------------------------------
case $corner in
    tt)   mos=mos_tt res=res_typ cap=cap_typ hbt=hbt_typ dio=dio_tt temp=27  vdd=1.20 ;;
    slow) mos=mos_ss res=res_wcs cap=cap_wcs hbt=hbt_wcs dio=dio_ss temp=-40 vdd=1.14 ;;
    fast) mos=mos_ff res=res_bcs cap=cap_bcs hbt=hbt_bcs dio=dio_ff temp=125 vdd=1.26 ;;
    *) echo "unknown corner $corner" >&2; exit 2 ;;
esac

# ------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------
rm -rf "$run"
mkdir -p "$run"
cat > "$run/.spiceinit" <<EOF
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi $osdi/mosvar.osdi
osdi $osdi/psp103.osdi
osdi $osdi/psp103_nqs.osdi
osdi $osdi/r3_cmc.osdi
setcs sourcepath = ( \$sourcepath '$root' )
EOF

{
    head -n 1 "$root/dev/core_fine.sp"
    echo "* run at $corner, $vdd V, $temp C"
    echo ".lib $models/cornerMOSlv.lib $mos"
    echo ".lib $models/cornerMOShv.lib $mos"
    echo ".lib $models/cornerRES.lib $res"
    echo ".lib $models/cornerCAP.lib $cap"
    echo ".lib $models/cornerHBT.lib $hbt"
    echo ".lib $models/cornerDIO.lib $dio"
    echo ".include $models/sg13g2_bondpad.lib"
    echo ".option seed=1"
    echo ".temp $temp"
    echo ".param vdd=$vdd"
    tail -n +2 "$root/dev/core_fine.sp" |
        sed -e "s/^\.param tap=.*/.param tap=$f_one coarse=$coarse fine=$fine span=16/" \
            -e "s/^\.param f_one=.*/.param f_one=$f_one f_two=$f_two/" \
            -e "s/^\.param n_on=.*/.param n_on=$n_on n_seg=$n_seg n_win=$n_win td=20n/"
} > "$run/run.sp"

# ------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------
cd "$run"
git -C "$root" rev-parse --short HEAD > commit
git -C "$root" status --porcelain spice dev > dirty
PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1
grep -E "^(window|code|trace|[a-z_]+ = )" run.log
