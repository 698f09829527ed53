#!/bin/bash
set -eo pipefail
here=$(cd "$(dirname "$0")" && pwd)
run=${1:-}
shift || true
cell=${cell:-$here/../cells/gm_unit.spice}
finger=${finger:-}
length=${length:-}
. "$here/corners.sh"
run=$(cd "$run" && pwd)

# CORNERS
# supply in V, temperature in C
declare -A supply=([tt]=1.8 [ss_hot]=1.62 [ff_cold]=1.98)
declare -A celsius=([tt]=27 [ss_hot]=85 [ff_cold]=-40)

# ONE RUN A CORNER
# Figures come out as name_corner = value, and ngspice's total analysis time as cpu_s.
# A probe may pass another cell, with the finger width and length of its nmos for the diode.
run () {
    local corner=$1
    if [ -z "${supply[$corner]}" ]; then
        echo "gm.sh: unknown corner '$corner' (known: tt ss_hot ff_cold)" >&2
        exit 1
    fi
    sed -e "s#^\.lib .*#.lib $run/corners.lib $corner#" \
        -e "s#^\.param vdd = .*#.param vdd = ${supply[$corner]}#" \
        -e "s#^\.param celsius = .*#.param celsius = ${celsius[$corner]}#" \
        -e "s#^\.include .*gm_unit\.spice\$#.include $cell#" \
        "$here/gm_schematic.sp" > "$run/gm_$corner.sp"
    (cd "$run" && ngspice -b "gm_$corner.sp" > "gm_$corner.log" 2>&1) || true
    awk -v corner="$corner" '
        $2 == "=" && NF == 3 { print $1 "_" corner " = " $3 }
        /^Total analysis time \(seconds\) = / { print "cpu_s_" corner " = " $NF }' "$run/gm_$corner.log"
}

# BODY
# The deck includes gm.inc from its own folder, so each run holds a copy with the diode's size.
cp "$here/gm.inc" "$run/gm.inc"
if [ -n "$finger" ]; then
    sed -i "s#^\.param finger = .*#.param finger = $finger#" "$run/gm.inc"
fi
if [ -n "$length" ]; then
    sed -i "s#^\.param length = .*#.param length = $length#" "$run/gm.inc"
fi

for corner in ${*:-tt ss_hot ff_cold}; do
    run "$corner"
done | tee "$run/figures.txt"
