#!/bin/bash
set -eo pipefail
here=$(cd "$(dirname "$0")" && pwd)
benches=$(cd "$here/.." && pwd)
cell=${cell:-$here/lo8lp.spice}
cell=$(cd "$(dirname "$cell")" && pwd)/$(basename "$cell")
mode=${1:?usage: lo8lp.sh corners CLOCK | power CORNER SUPPLY CLOCK | mismatch SAMPLES [SUPPLY CLOCK] | release CORNER SUPPLY CLOCK}
shift
run=${run:-/tmp/lo8lp-runs/$mode}
jobs=${jobs:-6}
. "$benches/corners.sh"
run=$(cd "$run" && pwd)
declare -A celsius=([tt]=27 [ss_hot]=85 [ff_cold]=-40)

# EDGE ERRORS
# Rises and falls of one LO period against k T/8, each set with its own mean taken out, so
# the common delay and the dead time drop out. T/8 is half a clock period.
edge_errors () {
    awk '$2 == "=" { value[$1] = $3 }
    END {
        half = value["period"] / 2; t0 = value["lo0.rise"]
        for (k = 0; k < 8; k++) {
            rise[k] = value["lo" k ".rise"] - t0 - k * half
            fall[k] = value["lo" k ".fall"] - t0 - k * half
            rise_mean += rise[k] / 8; fall_mean += fall[k] / 8
        }
        worst_rise = 0; worst_fall = 0; width_low = 1; width_high = -1
        for (k = 0; k < 8; k++) {
            error = rise[k] - rise_mean
            printf "lo%d.rise_error_ps = %.2f\n", k, error * 1e12
            if (error * error > worst_rise * worst_rise) worst_rise = error
            error = fall[k] - fall_mean
            printf "lo%d.fall_error_ps = %.2f\n", k, error * 1e12
            if (error * error > worst_fall * worst_fall) worst_fall = error
            width = fall[k] - rise[k]
            if (width < width_low) width_low = width
            if (width > width_high) width_high = width
        }
        printf "worst_rise_error_ps = %.2f\nworst_fall_error_ps = %.2f\n", worst_rise * 1e12, worst_fall * 1e12
        printf "width_spread_ps = %.2f\n", (width_high - width_low) * 1e12
    }' "$1"
}

case $mode in

corners)
    # CORNERS THROUGH THE SCHEMATIC BENCH
    clock=$1
    conditions=${conditions:-"tt:1.8 tt:1.62 ss_hot:1.62 ff_cold:1.98 ff_cold:1.62"}
    cell=$cell run=$run/bench conditions=$conditions bash "$benches/lo8.sh" corners "$clock" > "$run/bench.txt"
    cat "$run/bench.txt"
    for condition in $conditions; do
        corner=${condition%:*} supply=${condition#*:}
        edge_errors "$run/bench/corners_${corner}_${supply}/figures.txt" |
            grep -v "^lo" | sed "s/^/$corner.$supply./"
    done
    ;;

power)
    # SUPPLY BY GROUP
    # The copy gives each group of instances its own VDD branch inside lo8: clock buffers
    # (XC), ring latches (XL), phase gates with their drivers (XP), and the rest, which is
    # the token logic and the synchroniser.
    corner=$1 supply=$2 clock=$3
    awk '
    /^\.subckt lo8 / { inside = 1 }
    inside && /^\.ends/ {
        print "Vclock VDD vdd_clock 0"
        print "Vring VDD vdd_ring 0"
        print "Vphase VDD vdd_phase 0"
        print "Vrest VDD vdd_rest 0"
        inside = 0
    }
    inside && /^X/ {
        group = "rest"
        if ($1 ~ /^XC/) group = "clock"
        else if ($1 ~ /^XL/) group = "ring"
        else if ($1 ~ /^XP/) group = "phase"
        for (i = 2; i <= NF; i++) if ($i == "VDD") $i = "vdd_" group
    }
    { print }' "$cell" > "$run/lo8lp_groups.spice"
    corner_deck "$here/lo8lp_power.sp" "$run/deck.tmp" "$corner" "$supply" "${celsius[$corner]}"
    sed "s|^\.param clock = 1\.6e9\$|.param clock = $clock|" "$run/deck.tmp" > "$run/power.sp"
    grep -q "^\.param clock = $clock\$" "$run/power.sp"
    (cd "$run" && ngspice -b power.sp > power.log 2>&1)
    grep -q "lo8lp_power: end" "$run/power.log"
    echo "$corner, $supply V, clock $clock Hz"
    awk '$2 == "=" && NF == 3 && $1 ~ /_mw$|peak/ { print }' "$run/power.log" |
        awk '{ print; value[$1] = $3 }
        END { printf "groups_sum_mw = %.3f\n", value["clock_mw"] + value["ring_mw"] + value["phase_mw"] + value["rest_mw"]
            for (group in value) if (group ~ /^(clock|ring|phase|rest)_mw$/)
                printf "%s_share_pct = %.1f\n", group, 100 * value[group] / value["total_mw"] }'
    ;;

mismatch)
    # MISMATCH SAMPLES
    # One ngspice run a seed, seeds 1 to SAMPLES, with the kit's tt_mm section, through the
    # schematic bench's deck and its steady settings.
    samples=$1 supply=${2:-1.62} clock=${3:-1.76e9}
    deck=$benches/lo8_schematic.sp
    for seed in $(seq 1 "$samples"); do
        folder=$run/seed_$seed
        mkdir -p "$folder"
        cp "$run/.spiceinit" "$folder/.spiceinit"
        cat > "$folder/lo8_run.inc" <<END
.param clock = $clock
.param duty = 0.5
.param release = {6.5/clock}
.param rstb_start = 0
.param mark = {6.5/clock}
.param window = {20/clock}
.param stop = {34/clock}
.param ckp_start = 0
.param ckn_start = supply
.param shift = 0
END
        sed -e "s|^\.lib .*sky130\.lib\.spice tt\$|.lib $combined/sky130.lib.spice tt_mm\n.options seed=$seed|" \
            -e "s|^\.param supply = 1\.8\$|.param supply = $supply|" \
            -e "s|^\.include \.\./cells/lo8\.spice\$|.include $cell|" "$deck" > "$folder/deck.sp"
        grep -q "^\.options seed=$seed\$" "$folder/deck.sp"
        grep -q "^\.include $cell\$" "$folder/deck.sp"
        (
            (cd "$folder" && ngspice -b deck.sp > deck.log 2>&1) || true
            awk '$2 == "=" && NF == 3 && $1 ~ /^[a-z]/ { print }' "$folder/deck.log" > "$folder/figures.txt"
            edge_errors "$folder/figures.txt" > "$folder/errors.txt"
        ) &
        while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do wait -n || true; done
    done
    wait

    # SIGMA OF EVERY EDGE OVER THE SAMPLES
    for seed in $(seq 1 "$samples"); do
        sed "s/^/$seed /" "$run/seed_$seed/errors.txt"
    done > "$run/errors.txt"
    awk '$2 ~ /^lo[0-7]\.(rise|fall)_error_ps$/ {
            n[$2]++; sum[$2] += $4; square[$2] += $4 * $4
            if ($4 * $4 > peak[$2] * peak[$2]) peak[$2] = $4
        }
        $2 == "width_spread_ps" && $4 > spread { spread = $4 }
        END {
            for (edge in n) {
                mean = sum[edge] / n[edge]
                sigma = sqrt((square[edge] - n[edge] * mean * mean) / (n[edge] - 1))
                printf "%s samples = %d mean = %.2f sigma = %.2f largest = %.2f\n", edge, n[edge], mean, sigma, peak[edge]
                if (sigma > worst) { worst = sigma; worst_edge = edge }
            }
            printf "worst_edge_sigma_ps = %.2f (%s)\nlargest_width_spread_ps = %.2f\n", worst, worst_edge, spread
        }' "$run/errors.txt" | sort
    for seed in $(seq 1 "$samples"); do
        awk -v s="$seed" -v supply="$supply" '$2 == "=" { value[$1] = $3 }
            END { ok = (value["t0"] > 0)
                for (k = 0; k < 8; k++) if (value["lo" k ".peak"] < 0.9 * supply) ok = 0
                if (!ok) print "seed " s " failed" }' "$run/seed_$seed/figures.txt"
    done
    ;;

release)
    cell=$cell run=$run bash "$benches/lo8.sh" release "$@"
    ;;

*)
    echo "lo8lp.sh: unknown mode '$mode'" >&2
    exit 1
    ;;
esac
