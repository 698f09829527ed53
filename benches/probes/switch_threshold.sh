#!/bin/bash
set -e
here=$(cd "$(dirname "$0")" && pwd)
run=${1:-}
. "$here/../corners.sh"

for point in "tt 1.8 27" "ss_hot 1.62 85" "ff_cold 1.98 -40"; do
    set -- $point
    corner_deck "$here/switch_threshold.sp" "$run/switch_threshold_$1.sp" "$1" "$2" "$3"
    (cd "$run" && ngspice -b "switch_threshold_$1.sp" 2>&1) | awk -v corner="$1" '$1 == "vt" { print "vt_" corner " = " $3 }'
done
