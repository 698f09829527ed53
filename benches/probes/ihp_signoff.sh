#!/bin/bash
# Usage: bash benches/probes/ihp_signoff.sh [scratch folder] [wired]
set -e
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
scratch=${1:-$(mktemp -d /tmp/ihp_signoff.XXXXXX)}
mkdir -p "$scratch/signoff" "$scratch/cells" "$scratch/benches/probes"
scratch=$(cd "$scratch" && pwd)

# CELLS
# mixcore_s5 as drawn, or with the wiring stand-in of ihp_corners.sh
cell=$root/cells/ihp/mixcore_s5.spice
if [ "${2:-}" = wired ]; then
    run=$scratch/stand_in
    . "$here/ihp_corners.sh"
    wired_copy "$cell" "$scratch/cells/mixcore_s5.spice"
else
    cp "$cell" "$scratch/cells/mixcore_s5.spice"
fi
cat > "$scratch/cells/ihp_switch.spice" <<'CELL'
.subckt ihp_switch D G S B
XS D G S B sg13_lv_nmos w=2.55u l=0.13u ng=1 m=5
.ends ihp_switch
CELL

# BENCHES
cp "$here/ihp_rf_max_250.sp" "$here/ihp_rf_max_400.sp" "$scratch/benches/probes/"
cp benches/rf_max.inc "$scratch/benches/"
cat > "$scratch/benches/switch.sp" <<'DECK'
switch: on-resistance of five units, gate at VDD
vgate gate 0 {vdd}
idrive 0 drain dc 0 ac 1
xdut drain gate 0 0 ihp_switch
.control
set num_threads=1
ac lin 1 1k 1k
let rsw = real(v(drain))
print rsw
.endc
.end
DECK

# CONFIGURATION
# The corners are those of signoff/frontend_ihp.limits.toml. There is no [spice] table,
# because for kit ihp-sg13g2 signoff's own start-up file loads every OSDI file of the kit.
cat > "$scratch/signoff/ihp_mixcore.toml" <<'TOML'
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.32
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"

[library]
cells = ["ihp_switch", "mixcore_s5"]
layout = ""
schematic = "cells/{cell}.spice"

[[bench]]
name = "switch"
deck = "benches/switch.sp"

[[bench]]
name = "rf_max_250"
deck = "benches/probes/ihp_rf_max_250.sp"

[[bench]]
name = "rf_max_400"
deck = "benches/probes/ihp_rf_max_400.sp"
TOML

# RUNS
cd "$scratch"
signoff validate signoff/ihp_mixcore.toml
for bench in switch rf_max_250 rf_max_400; do
    for corner in tt ss_hot ff_cold; do
        signoff sim signoff/ihp_mixcore.toml "$bench" --corner "$corner" --schematic 2>&1 | grep "^$bench $corner:"
        cp "build/signoff/ihp_mixcore.sim.$bench/spec/$bench/$corner/run.sp" "$scratch/run_${bench}_$corner.sp"
    done
done
cp build/signoff/ihp_mixcore.sim.switch/spice/.spiceinit "$scratch/spiceinit.txt"
