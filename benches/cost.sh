#!/bin/bash
# Simulation cost of rf_max_250 and rf_max_400 on the extracted mixcore_s5 (doc/budget.md).
# Run from the project's root after make: bash benches/cost.sh [RUN ...]
# Each run is one signoff sim into build/signoff/cost_RUN, at most four at once, and the run
# faults is signoff run --only faults on four cores, alone after the others. The variant
# configurations and deck copies go to build/cost, the table to build/cost/cost.txt.
# The table holds every cost_RUN folder present, so a partial call reprints older runs.

set -eu
cfg=signoff/frontend_sky130.toml
tmp=build/cost
slots=4
mkdir -p "$tmp"

# VARIANTS
# rc: the configuration as committed (mixcore_s5 with parasitics = "rc").
# c: the same without those lines (capacitance only). tight: rc with reltol 1e-4.
# Each also knows rf_max_F_tstep, a copy of rf_max_F without the 1 ns maximum step, so
# that ngspice limits the step to the tran step as it does by default.
sed 's/^tran \$&step \$&stop \$&start 1n$/tran $\&step $\&stop $\&start/' benches/rf_max.inc \
    > "$tmp/rf_max_tstep.inc"
grep -q '^tran \$&step \$&stop \$&start$' "$tmp/rf_max_tstep.inc"
for f in 250 400; do
    sed -e "s|^\(rf_max_$f\):|\1_tstep:|" \
        -e "s|\$ROOT/benches/rf_max.inc|\$ROOT/$tmp/rf_max_tstep.inc|" \
        "benches/rf_max_$f.sp" > "$tmp/rf_max_${f}_tstep.sp"
    grep -q "rf_max_tstep.inc" "$tmp/rf_max_${f}_tstep.sp"
done
extra() {
    for b in rf_max_250_tstep rf_max_400_tstep; do
        printf '\n[[bench]]\nname = "%s"\ndeck = "%s/%s.sp"\n' "$b" "$tmp" "$b"
    done
}
[ "$(grep -c '^parasitics = "rc"$' "$cfg")" -eq 1 ]
{ cat "$cfg"; extra; } > "$tmp/rc.toml"
{ sed '/^parasitics = "rc"$/d' "$cfg"; extra; } > "$tmp/c.toml"
{ cat "$cfg"; extra; printf '\n[spice]\noptions = "reltol=1e-4"\n'; } > "$tmp/tight.toml"
! grep -q '^parasitics' "$tmp/c.toml"
for v in c rc tight; do signoff validate "$tmp/$v.toml" > /dev/null; done

# RUNS
# name, variant, bench, corner; the long rc runs first
runs="
tstep_250_tt rc rf_max_250_tstep tt
tstep_400_tt rc rf_max_400_tstep tt
tight_250_tt tight rf_max_250 tt
tight_400_tt tight rf_max_400 tt
rc_250_tt rc rf_max_250 tt
rc_250_ss rc rf_max_250 ss_hot
rc_250_ff rc rf_max_250 ff_cold
rc_400_tt rc rf_max_400 tt
rc_400_ss rc rf_max_400 ss_hot
rc_400_ff rc rf_max_400 ff_cold
c_250_tt c rf_max_250 tt
c_250_ss c rf_max_250 ss_hot
c_250_ff c rf_max_250 ff_cold
c_400_tt c rf_max_400 tt
c_400_ss c rf_max_400 ss_hot
c_400_ff c rf_max_400 ff_cold
rp_c c rp_dc tt
rp_rc rc rp_dc tt
rsw_c c rsw_dc tt
rsw_rc rc rsw_dc tt
"
wanted=" ${*:-} "
one() {
    local name=$1 variant=$2 bench=$3 corner=$4 t0
    t0=$(date +%s.%N)
    signoff sim "$tmp/$variant.toml" "$bench" --corner "$corner" -j 1 \
        --out "build/signoff/cost_$name" > "$tmp/$name.out" 2>&1 || true
    awk -v a="$(date +%s.%N)" -v b="$t0" 'BEGIN { printf "%.1f\n", a - b }' > "$tmp/$name.wall"
    echo "cost.sh: $name done" >&2
}
while read -r name variant bench corner; do
    [ -n "$name" ] || continue
    [ "$wanted" = "  " ] || [[ $wanted == *" $name "* ]] || continue
    while [ "$(jobs -rp | wc -l)" -ge "$slots" ]; do wait -n; done
    one "$name" "$variant" "$bench" "$corner" &
done <<< "$runs"
wait

# FAULTS
# rp_halved_250 and rp_halved_400 as committed, with their build and all their corners
if [ "$wanted" = "  " ] || [[ $wanted == *" faults "* ]]; then
    t0=$(date +%s.%N)
    signoff run "$cfg" --only faults -j "$slots" --out build/signoff/cost_faults \
        > "$tmp/faults.out" 2>&1 || true
    awk -v a="$(date +%s.%N)" -v b="$t0" 'BEGIN { printf "%.1f\n", a - b }' > "$tmp/faults.wall"
    echo "cost.sh: faults done" >&2
fi

# TABLE
# sim_ns is settle plus window from the deck; cpu_s is ngspice's total analysis time;
# steps are accepted and rejected time points; wall_s is the whole signoff sim with extraction.
{
    printf '%-14s %-16s %-8s %7s %9s %9s %7s %6s %7s %9s %8s\n' run bench corner sim_ns \
        s11_db gain_db cpu_s wall_s steps rejected iters
    echo "$runs" | while read -r name variant bench corner; do
        d=build/signoff/cost_$name/spec/$bench/$corner
        [ -f "$d/run.log" ] || continue
        awk -v name="$name" -v bench="$bench" -v corner="$corner" -v wall="$(cat "$tmp/$name.wall")" '
            function si(x) { if (x ~ /n$/) return substr(x, 1, length(x) - 1); return x * 1e9 }
            FILENAME ~ /run.sp$/ && $1 == ".param" && $2 == "settle" { settle = si($4) }
            FILENAME ~ /run.sp$/ && $1 == ".param" && $2 == "window" { window = si($4) }
            FILENAME ~ /run.log$/ && $2 == "=" && NF == 3 { v[$1] = $3 }
            FILENAME ~ /run.log$/ && /^Total analysis time/ { cpu = $NF }
            FILENAME ~ /run.log$/ && /^Transient timepoints/ { steps = $NF }
            FILENAME ~ /run.log$/ && /^Rejected timepoints/ { rej = $NF }
            FILENAME ~ /run.log$/ && /^Transient iterations/ { it = $NF }
            END {
                if ("rp_ohm" in v || "rsw_ohm" in v) {
                    printf "%-14s %-16s %-8s %s\n", name, bench, corner, \
                        ("rp_ohm" in v) ? "rp_ohm " v["rp_ohm"] : "rsw_ohm " v["rsw_ohm"]
                    exit
                }
                if (cpu == "" || !("s11_db" in v)) {
                    printf "%-14s %-16s %-8s failed, see build/signoff/cost_%s\n", name, bench, corner, name
                    exit
                }
                printf "%-14s %-16s %-8s %7.0f %9.4f %9.4f %7.2f %6.1f %7d %9d %8d\n", name, bench, \
                    corner, settle + window, v["s11_db"], v["gain_db"], cpu, wall, steps, rej, it
            }' "$d/run.sp" "$d/run.log"
    done

    # FAULT RUNS
    # CPU of each fault simulation and the wall time of the whole signoff run
    if [ -d build/signoff/cost_faults ]; then
        echo
        find build/signoff/cost_faults -name run.log | sort | while read -r f; do
            awk -v f="${f#build/signoff/cost_faults/}" '/^Total analysis time/ { printf "%-56s cpu_s %7.2f\n", f, $NF }' "$f"
        done
        echo "faults wall_s $(cat "$tmp/faults.wall"), verdict: $(tail -n 1 "$tmp/faults.out")"
    fi

    # NETLIST SIZE
    # From cells.spice: devices by model, parasitic R and C, and nets. A net is any name on a
    # device, R or C line between the instance name and the model or value.
    echo
    printf '%-8s %6s %5s %5s %8s %8s %6s\n' netlist nfet mim res wire_r wire_c nets
    for v in c rc; do
        f=build/signoff/cost_${v}_250_tt/spec/rf_max_250/tt/cells.spice
        [ -f "$f" ] || continue
        awk -v v="$v" '
            /^X/ { for (i = 2; i <= NF; i++) { if ($i ~ /^sky130_fd_pr__/) { m[$i]++; break } net[$i] = 1 } }
            /^R/ { r++; net[$2] = 1; net[$3] = 1 }
            /^C/ { c++; net[$2] = 1; net[$3] = 1 }
            END { for (k in net) n++
                printf "%-8s %6d %5d %5d %8d %8d %6d\n", v, m["sky130_fd_pr__nfet_01v8"], \
                    m["sky130_fd_pr__cap_mim_m3_1"], m["sky130_fd_pr__res_high_po_5p73"], r, c, n }' "$f"
    done
} | tee "$tmp/cost.txt"
