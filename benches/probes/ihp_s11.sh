#!/bin/bash
# Usage: bash benches/probes/ihp_s11.sh [run folder] [sweep|load|rppd]
set -e
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
run=${1:-}
mode=${2:-design}
. "$here/ihp_corners.sh"

# ONE CORE AT EVERY CORNER AND F_LO
# s11_core CELL TAG [sed expressions for the bench] prints s11_db and gain_db as
# NAME_FLO_TAG_CORNER
s11_core () {
    local cell=$1 tag=$2 corner flo
    shift 2
    for corner in tt ss_hot ff_cold; do
        for flo in 250 400; do
            sed -e "" "$@" "$here/ihp_rf_max_$flo.sp" > "$run/ihp_rf_max_${flo}_$tag.sp"
            corner_run "$run/ihp_rf_max_${flo}_$tag.sp" "$corner" "${tag}_${flo}_$corner" "$cell" |
                awk -v suffix="${flo}_${tag}_$corner" '$2 == "=" && $1 ~ /^(s11_db|gain_db)$/ { print $1 "_" suffix " = " $3 }'
        done
    done
}

# RP HALVED
# The fault doubles the segments, as tests/faults/rp_halved.patch does in both kits.
halved_copy () {
    awk '{ print } $1 ~ /^XRP[0-9]+$/ { $1 = $1 "H"; print }' "$1" > "$2"
}

case $mode in
    design)
        wired_copy cells/ihp/mixcore_s5.spice "$run/wired_s5.spice"
        halved_copy "$run/wired_s5.spice" "$run/wired_s5_halved.spice"
        halved_copy "$root/cells/ihp/mixcore_s5.spice" "$run/s5_halved.spice"
        {
            s11_core "$run/wired_s5.spice" rp
            s11_core "$run/wired_s5_halved.spice" halved
            s11_core "$root/cells/ihp/mixcore_s5.spice" bare
            s11_core "$run/s5_halved.spice" bare_halved
        } | tee "$run/figures.txt"
        ;;
    sweep)
        # Rp by the length of its segments
        for length in ${lengths:-30 34 35 36 37 38 40 45}; do
            sed -E "s/( rsil w=[0-9.]+u) l=[0-9.]+u/\1 l=${length}u/" "$root/cells/ihp/mixcore_s5.spice" > "$run/s5_l$length.spice"
            wired_copy "$run/s5_l$length.spice" "$run/wired_s5_l$length.spice"
            s11_core "$run/wired_s5_l$length.spice" "l$length"
        done | tee "$run/sweep.txt"
        ;;
    load)
        # Gm load of two and six units a weight unit
        wired_copy cells/ihp/mixcore_s5.spice "$run/wired_s5.spice"
        for units in 2 6; do
            s11_core "$run/wired_s5.spice" "units$units" -e "s/^\.param units = 4$/.param units = $units/"
        done | tee "$run/load.txt"
        ;;
    rppd)
        # Rp in rppd with the same value at ss_hot as the rsil Rp, two segments of 4 by 2.25 um
        sed -E "s/ rsil w=[0-9.]+u l=[0-9.]+u/ rppd w=4u l=2.25u/" "$root/cells/ihp/mixcore_s5.spice" > "$run/s5_rppd.spice"
        wired_copy "$run/s5_rppd.spice" "$run/wired_s5_rppd.spice"
        halved_copy "$run/wired_s5_rppd.spice" "$run/wired_s5_rppd_halved.spice"
        {
            s11_core "$run/wired_s5_rppd.spice" rppd
            s11_core "$run/wired_s5_rppd_halved.spice" rppd_halved
        } | tee "$run/rppd.txt"
        ;;
esac
