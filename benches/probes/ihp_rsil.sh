#!/bin/bash
# Usage: bash benches/probes/ihp_rsil.sh [run folder]
set -e
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
run=${1:-}
. "$here/ihp_corners.sh"

# CANDIDATES AT EVERY CORNER
for corner in tt ss_hot ff_cold; do
    corner_run "$here/ihp_rsil.sp" "$corner" "$corner" |
        awk -v suffix="$corner" '$2 == "=" && NF == 3 && $1 ~ /^(rp_|sheet_|heads_|tc_|c_rp)/ { print $1 "_" suffix " = " $3 }'
done | tee "$run/figures.txt"

# MISMATCH
# 200 segments of each candidate on the typical mismatch sections, one fixed seed. The
# relative sigma of one segment is printed in percent.
mismatch=1 corner_run "$here/ihp_rsil_mismatch.sp" tt mismatch |
    awk '$2 == "=" && $1 ~ /^xt[0-9]+\.[abc][0-9]$/ {
        kind = substr($1, index($1, ".") + 1, 1)
        n[kind]++; sum[kind] += $3; squares[kind] += $3 * $3 }
    END {
        split("a rsil b rppd c rhigh", name)
        for (i = 1; i < 6; i += 2) {
            k = name[i]; mean = sum[k] / n[k]
            printf "sigma_%s_pct = %.4f\n", name[i + 1], 100 * sqrt((squares[k] - n[k] * mean * mean) / (n[k] - 1)) / mean
            printf "draws_%s = %d\n", name[i + 1], n[k]
        } }' | tee -a "$run/figures.txt"
