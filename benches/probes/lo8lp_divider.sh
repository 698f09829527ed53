#!/bin/bash
# Usage: bash benches/probes/lo8lp_divider.sh [CORNER ...]
# The divider bench deck on the low-power probe at 1.62 V, one ngspice run a corner (default
# tt ss_hot ff_cold), each read by benches/divider_measure.tcl.
set -eo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
. "$root/benches/corners.sh"
declare -A celsius=([tt]=27 [ss_hot]=85 [ff_cold]=-40)

for corner in ${@:-tt ss_hot ff_cold}; do
    folder=$run/$corner
    mkdir -p "$folder"
    cp "$run/.spiceinit" "$folder/"
    {
        echo "divider on the low-power probe, $corner"
        echo ".lib $run/corners.lib $corner"
        echo ".param vdd = 1.62"
        echo ".temp ${celsius[$corner]}"
        echo ".include $here/lo8lp.spice"
        tail -n +2 "$root/benches/divider.sp" | sed "s#\$ROOT#$root#g"
    } > "$folder/run.sp"
    (cd "$folder" && ngspice -b run.sp > run.log 2>&1)
    echo "== $corner"
    tclsh "$root/benches/divider_measure.tcl" "$folder"
done
