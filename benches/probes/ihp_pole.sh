#!/bin/bash
# Usage: bash benches/probes/ihp_pole.sh [run folder] [corners]
set -e
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
run=${1:-}
corners=${2:-tt ss_hot ff_cold}
. "$here/ihp_corners.sh"

# BOTH CORES, WITH AND WITHOUT THE WIRING STAND-IN
wired_copy cells/ihp/mixcore_s5.spice "$run/wired_s5.spice"
wired_copy cells/ihp/mixcore_s1.spice "$run/wired_s1.spice"
for corner in $corners; do
    corner_run "$here/ihp_bb_pole.sp" "$corner" "wired_$corner" "$run/wired_s5.spice" "$run/wired_s1.spice" |
        awk -v suffix="wired_$corner" '$2 == "=" && $1 ~ /^(pole|gain)_/ { print $1 "_" suffix " = " $3 }'
    corner_run "$here/ihp_bb_pole.sp" "$corner" "bare_$corner" cells/ihp/mixcore_s5.spice cells/ihp/mixcore_s1.spice |
        awk -v suffix="bare_$corner" '$2 == "=" && $1 ~ /^(pole|gain)_/ { print $1 "_" suffix " = " $3 }'
done | tee "$run/poles.txt"
