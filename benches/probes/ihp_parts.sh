#!/bin/bash
# Usage: bash benches/probes/ihp_parts.sh [run folder]
set -e
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
run=${1:-}
. "$here/ihp_corners.sh"

# BB CAPACITORS AND THE ESTIMATED GM UNIT AT EVERY CORNER
for corner in tt ss_hot ff_cold; do
    for deck in ihp_cbb ihp_gm_load; do
        corner_run "$here/$deck.sp" "$corner" "${deck}_$corner" |
            awk -v suffix="$corner" '$2 == "=" && NF == 3 && $1 ~ /^(cbb|c10|area|perimeter|cgm|gm_unit|unit)/ { print $1 "_" suffix " = " $3 }'
    done
done | tee "$run/figures.txt"
