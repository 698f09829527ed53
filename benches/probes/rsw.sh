#!/bin/bash
set -e
here=$(cd "$(dirname "$0")" && pwd)
run=${1:-}
. "$here/../corners.sh"

# ONE RUN A DECK AND CORNER
run () {
    local deck=$1 corner=$2 vdd=$3 temp=$4 offset=$5 suffix=$2
    [ -n "$offset" ] && suffix=${corner}_$offset
    sed -e "s#^\.lib .*#.lib $run/corners.lib $corner#" \
        -e "s#^\.param vdd = .*#.param vdd = $vdd#" \
        -e "s#^\.param offset = .*#.param offset = $offset#" \
        -e "s#^\.temp .*#.temp $temp#" "$here/$deck.sp" > "$run/$deck.sp"
    (cd "$run" && ngspice -b "$deck.sp" 2>&1) |
        awk -v suffix="$suffix" '$2 == "=" && $1 ~ /^(rsw|rp|gate_charge_.*_fc|s11_db|zin)/ { print $1 "_" suffix " = " $3 }'
}
{
    run rsw tt 1.8 27
    run rsw ss_hot 1.62 85
    run rsw ff_cold 1.98 -40
    run s11 tt 1.8 27 20meg
    run s11 ss_hot 1.62 85 20meg
    run s11 ff_cold 1.98 -40 20meg
    run s11 tt 1.8 27 2.5meg
} | tee "$run/figures.txt"

tclsh "$here/switch_budget.tcl" < "$run/figures.txt"
