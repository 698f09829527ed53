#!/bin/bash
set -e
here=$(cd "$(dirname "$0")" && pwd)
combined=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cp "$combined/../ngspice/spinit" "$work/.spiceinit"

# CORNER LIBRARIES
# The kit's ss and ff sections carry nominal resistors and capacitors, so each
# corner is rebuilt from the tt section with its own fet, res and cap files.
corner_lib () {
    local name=$1 fet=$2 rc=$3 rescap=$4
    sed -n '/^\.lib tt$/,/^\.endl tt$/p' "$combined/sky130.lib.spice" |
        sed -e "s#^\.lib tt#.lib $name#" -e "s#^\.endl tt#.endl $name#" \
            -e "s#parameters_fet_tt#parameters_fet_$fet#" \
            -e "s#corners/tt#corners/$fet#g" \
            -e "s#parameters_res_nom#parameters_res_$rc#" \
            -e "s#parameters_cap_nom#parameters_cap_$rc#" \
            -e "s#res_typical__cap_typical#$rescap#" \
            -e "s#^\.include #.include $combined/#" >> "$work/corners.lib"
}
corner_lib tt tt nom res_typical__cap_typical
corner_lib ss_hot ss high res_high__cap_high
corner_lib ff_cold ff low res_low__cap_low

# ONE RUN A DECK AND CORNER
run () {
    local deck=$1 corner=$2 vdd=$3 temp=$4 offset=$5 suffix=$2
    [ -n "$offset" ] && suffix=${corner}_$offset
    sed -e "s#^\.lib .*#.lib $work/corners.lib $corner#" \
        -e "s#^\.param vdd = .*#.param vdd = $vdd#" \
        -e "s#^\.param offset = .*#.param offset = $offset#" \
        -e "s#^\.temp .*#.temp $temp#" "$here/$deck.sp" > "$work/$deck.sp"
    (cd "$work" && ngspice -b "$deck.sp" 2>&1) |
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
} | tee "$work/figures.txt"

tclsh "$here/switch_budget.tcl" < "$work/figures.txt"
