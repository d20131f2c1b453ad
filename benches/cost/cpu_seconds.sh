#!/bin/sh
# ------------------------------------------------------------------------
# cpu_seconds.sh  CPU seconds of the calling ngspice
# ------------------------------------------------------------------------
# usage: sh cpu_seconds.sh NAME SCALE  prints "NAME = cpu_s/SCALE"
set -eu
name=$1
scale=$2

pid=$$
while [ "$pid" -gt 1 ]; do
    comm=$(cat /proc/$pid/comm)
    [ "$comm" = ngspice ] && break
    pid=$(awk '{print $4}' /proc/$pid/stat)
done
[ "$pid" -gt 1 ] || { echo "cpu_seconds: no ngspice among the parents" >&2; exit 1; }

awk -v name="$name" -v scale="$scale" -v hz="$(getconf CLK_TCK)" \
    '{printf "%s = %.1f\n", name, ($14 + $15)/hz/scale}' /proc/$pid/stat
