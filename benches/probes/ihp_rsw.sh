#!/bin/bash
# Usage: bash benches/probes/ihp_rsw.sh [run folder]
set -e
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
run=${1:-}
. "$here/ihp_corners.sh"

figures () {
    awk -v suffix="$1" '$2 == "=" && NF == 3 && $1 ~ /^(rsw|c_off|gate_charge)/ { print $1 "_" suffix " = " $3 }'
}

{
    # SWITCH AT EVERY CORNER
    for corner in tt ss_hot ff_cold; do
        corner_run "$here/ihp_rsw.sp" "$corner" "$corner" | figures "$corner"
    done

    # FINGER WIDTH
    # five units at tt against the finger width, for the 50 ohm floor
    for finger in 2.45 2.50 2.55 2.58 2.60 2.65; do
        sed "s/^\.param finger = .*/.param finger = ${finger}u/" "$here/ihp_rsw.sp" > "$run/ihp_rsw_$finger.sp"
        corner_run "$run/ihp_rsw_$finger.sp" tt "finger_$finger" | figures "tt_finger_$finger" | grep "^rsw_5_tt"
    done

    # MODEL SERIES RESISTANCE
    # The PSP103 card holds the source and drain resistance in rsw1, scaled by a corner
    # parameter. Setting that parameter near zero after the library gives the switch without
    # it, the part that an rc extraction of the diffusion contacts would count again.
    sed "/^\.param finger/a .param sg13g2_lv_nmos_rsw1 = 1e-9" "$here/ihp_rsw.sp" > "$run/ihp_rsw_no_rs.sp"
    for corner in tt ss_hot ff_cold; do
        corner_run "$run/ihp_rsw_no_rs.sp" "$corner" "no_rs_$corner" | figures "no_rs_$corner" | grep "^rsw_5_"
    done
} | tee "$run/figures.txt"
