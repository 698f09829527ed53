#!/bin/bash
set -eo pipefail
here=$(cd "$(dirname "$0")" && pwd)
# cell= names another netlist of lo8, such as an extracted one (doc/lo8_sky130.md)
cell=${cell:-$(cd "$here/../cells" && pwd)/lo8.spice}
mode=${1:?usage: lo8.sh edges CORNER SUPPLY CLOCK [DUTY] | corners CLOCK | maximum | release|powerup|duty CORNER SUPPLY CLOCK}
shift
run=${run:-/tmp/wt-lo8-runs/$mode}
jobs=${jobs:-6}
. "$here/corners.sh"
run=$(cd "$run" && pwd)

# CORNERS
declare -A celsius=([tt]=27 [ss_hot]=85 [ff_cold]=-40)
declare -A own_supply=([tt]=1.8 [ss_hot]=1.62 [ff_cold]=1.98)
conditions=${conditions:-"tt:1.8 tt:1.62 ss_hot:1.62 ff_cold:1.98 ff_cold:1.62"}

# ONE RUN
# simulate NAME CORNER SUPPLY reads the run settings on stdin and leaves the deck's
# figures in NAME/figures.txt.
simulate () {
    local name=$1 corner=$2 supply=$3
    local folder=$run/$name
    mkdir -p "$folder"
    cp "$run/.spiceinit" "$folder/.spiceinit"
    cat > "$folder/lo8_run.inc"
    corner_deck "$here/lo8_schematic.sp" "$folder/deck.tmp" "$corner" "$supply" "${celsius[$corner]}"
    sed "s|^\.include \.\./cells/lo8\.spice\$|.include $cell|" "$folder/deck.tmp" > "$folder/deck.sp"
    grep -q "^\.include $cell\$" "$folder/deck.sp"
    (cd "$folder" && ngspice -b deck.sp > deck.log 2>&1) || true
    if ! grep -q "lo8_schematic: end" "$folder/deck.log"; then
        echo "lo8.sh: $name did not finish, see $folder/deck.log" >&2
    fi
    awk '$2 == "=" && NF == 3 && $1 ~ /^[a-z]/ { print }
        /^Total analysis time \(seconds\) = / { print "cpu_s = " $NF }' "$folder/deck.log" > "$folder/figures.txt"
}

# settings CLOCK DUTY RELEASE RSTB_START MARK WINDOW STOP CKP_START SHIFT, times in clock
# periods
settings () {
    local ckp_start=${8:-0} ckn_start=supply shift=${9:-0}
    if [ "$ckp_start" != 0 ]; then ckn_start=0; fi
    cat <<EOF
.param clock = $1
.param duty = $2
.param release = {$3/clock}
.param rstb_start = $4
.param mark = {$5/clock}
.param window = {$6/clock}
.param stop = {$7/clock}
.param ckp_start = $ckp_start
.param ckn_start = $ckn_start
.param shift = $shift
EOF
}

# JUDGE
# One LO period from t0: order 0 to 7, each rise half a period after the previous one
# within 25 %, exactly one pulse per phase in four clock periods (within 1 %), a gap at
# VDD/2 and at 0.4 V, a peak above 90 % of VDD and positive settling slack everywhere.
judge () {
    awk -v supply="$2" '
    $2 == "=" { value[$1] = $3 }
    END {
        T = value["period"]; t0 = value["t0"]; ok = (t0 > 0)
        gap = 1; gap_low = 1; width_min = 1; width_max = 0; slack = 1
        for (k = 0; k < 8; k++) {
            n = (k + 1) % 8
            rise = value["lo" k ".rise"]; fall = value["lo" k ".fall"]
            if (rise < 0 || fall < 0 || value["lo" k ".next"] < 0) ok = 0
            if (value["lo" k ".peak"] < 0.9 * supply) ok = 0
            if (value["lo" k ".rise_low"] < 0 || value["lo" k ".fall_low"] < 0) ok = 0
            if (k > 0) {
                step = rise - value["lo" (k - 1) ".rise"]
                if (step < 0.375 * T || step > 0.625 * T) ok = 0
            }
            repeat = value["lo" k ".next"] - rise
            if (repeat < 3.96 * T || repeat > 4.04 * T) ok = 0
            next_rise = (n == 0) ? value["lo0.next"] : value["lo" n ".rise"]
            next_low = (n == 0) ? value["lo0.next"] - value["lo0.rise"] + value["lo0.rise_low"] : value["lo" n ".rise_low"]
            if (next_rise - fall < gap) gap = next_rise - fall
            if (next_low - value["lo" k ".fall_low"] < gap_low) gap_low = next_low - value["lo" k ".fall_low"]
            if (fall - rise < width_min) width_min = fall - rise
            if (fall - rise > width_max) width_max = fall - rise
            for (edge = 0; edge < 2; edge++) {
                s = value["stage" k (edge ? ".settle_fall" : ".settle_rise")]
                if (s == "" || s < slack) slack = s
            }
        }
        if (gap <= 0 || gap_low <= 0 || slack <= 0) ok = 0
        printf "works = %d\n", ok
        printf "min_gap_ps = %.1f\nmin_gap_low_ps = %.1f\n", gap * 1e12, gap_low * 1e12
        printf "min_width_ps = %.1f\nmax_width_ps = %.1f\n", width_min * 1e12, width_max * 1e12
        printf "min_settle_slack_ps = %.1f\n", slack * 1e12
        printf "supply_current_ma = %.3f\n", value["supply_current"] * 1e3
        printf "ckp_capacitance_ff = %.2f\nckn_capacitance_ff = %.2f\n", value["ckp_capacitance"] * 1e15, value["ckn_capacitance"] * 1e15
        printf "cpu_s = %s\n", value["cpu_s"]
    }' "$1"
}

# Edge table of one run, in ps from t0, at VDD/2 and at 0.4 V.
edge_table () {
    awk '$2 == "=" { value[$1] = $3 }
    END {
        t0 = value["t0"]
        printf "%-5s %9s %9s %9s %9s %9s %9s\n", "phase", "rise", "fall", "width", "rise_0.4", "fall_0.4", "width_0.4"
        for (k = 0; k < 8; k++) {
            r = value["lo" k ".rise"]; f = value["lo" k ".fall"]
            rl = value["lo" k ".rise_low"]; fl = value["lo" k ".fall_low"]
            printf "LO%-3d %9.1f %9.1f %9.1f %9.1f %9.1f %9.1f\n", k, (r - t0) * 1e12, (f - t0) * 1e12,
                (f - r) * 1e12, (rl - t0) * 1e12, (fl - t0) * 1e12, (fl - rl) * 1e12
        }
    }' "$1"
}

# Order of the first rises after the mark: LO0 first, then 1 to 7 at half-period steps,
# and every phase low from the mark until LO0 rises. No LO7 precedes the first LO0 pulse,
# so that pulse rises on the clock alone, up to a quarter period early, and LO1 may
# follow it by as much as seven eighths of a period.
after_mark () {
    awk -v supply="$2" '$2 == "=" { value[$1] = $3 }
    END {
        T = value["period"]; ok = (value["first_lo0"] > 0)
        for (k = 0; k < 8; k++) {
            if (value["lo" k ".after_mark"] < 0) ok = 0
            if (value["lo" k ".before_lo0"] > 0.25 * supply) ok = 0
            if (k > 0) {
                step = value["lo" k ".after_mark"] - value["lo" (k - 1) ".after_mark"]
                if (step < 0.375 * T || step > (k == 1 ? 0.875 : 0.625) * T) ok = 0
            }
        }
        printf "order_after_mark = %d\n", ok
        printf "periods_to_lo0 = %.3f\n", (value["first_lo0"] - value["release"]) / T
    }' "$1"
}

# Without reset any phase may come first after the mark, so the first rises are taken in
# time order and must run on from there, 0 after 7, at half-period steps.
cyclic_after_mark () {
    awk '$2 == "=" { value[$1] = $3 }
    END {
        T = value["period"]; ok = 1; first = -1
        for (k = 0; k < 8; k++) {
            t = value["lo" k ".after_mark"]
            if (t < 0) ok = 0
            if (first < 0 || t < value["lo" first ".after_mark"]) first = k
        }
        for (i = 1; i < 8; i++) {
            k = (first + i) % 8
            step = value["lo" k ".after_mark"] - value["lo" ((k + 7) % 8) ".after_mark"]
            if (step < 0.375 * T || step > (i == 1 ? 0.875 : 0.625) * T) ok = 0
        }
        printf "order_after_mark = %d\nfirst_phase = %d\n", ok, first
        printf "first_rise_periods = %.3f\n", value["lo" first ".after_mark"] / T
    }' "$1"
}

# throttle waits while $jobs runs are going.
throttle () {
    while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do wait -n || true; done
}

# STEADY RUN
# Reset released after six clock periods and the LO period read after twenty. The run goes
# on to 34 clock periods, so that every phase of the slower extracted cell rises again
# before it ends (at 30 the extracted lo8 could end before LO7's second rise).
steady () {
    local name=$1 corner=$2 supply=$3 clock=$4 duty=${5:-0.5}
    settings "$clock" "$duty" 6.5 0 6.5 20 34 | simulate "$name" "$corner" "$supply"
    judge "$run/$name/figures.txt" "$supply" > "$run/$name/judged.txt"
}

case $mode in

edges)
    corner=$1 supply=$2 clock=$3 duty=${4:-0.5}
    name=edges_${corner}_${supply}_${clock}_$duty
    steady "$name" "$corner" "$supply" "$clock" "$duty"
    echo "$corner, $supply V, clock $clock Hz, duty $duty, edges in ps from the LO0 rise"
    edge_table "$run/$name/figures.txt"
    cat "$run/$name/judged.txt"
    ;;

corners)
    clock=$1
    for condition in $conditions; do
        corner=${condition%:*} supply=${condition#*:}
        steady "corners_${corner}_${supply}" "$corner" "$supply" "$clock" &
        throttle
    done
    wait
    for condition in $conditions; do
        corner=${condition%:*} supply=${condition#*:}
        echo "$corner, $supply V, clock $clock Hz, edges in ps from the LO0 rise"
        edge_table "$run/corners_${corner}_${supply}/figures.txt"
        sed "s/^/$corner.$supply./" "$run/corners_${corner}_${supply}/judged.txt"
        echo
    done
    ;;

maximum)
    # BISECTION
    # Eight steps between 1 and 5 GHz, each corner and supply in its own process.
    search () {
        local corner=$1 supply=$2 low=1e9 high=5e9 step middle works
        steady "max_${corner}_${supply}_low" "$corner" "$supply" "$low"
        steady "max_${corner}_${supply}_high" "$corner" "$supply" "$high"
        if ! grep -q "^works = 1" "$run/max_${corner}_${supply}_low/judged.txt" ||
            grep -q "^works = 1" "$run/max_${corner}_${supply}_high/judged.txt"; then
            echo "$corner.$supply.maximum_clock_ghz = bracket failed"
            return
        fi
        for step in 1 2 3 4 5 6 7 8; do
            middle=$(awk -v a="$low" -v b="$high" 'BEGIN { printf "%.6e", (a + b) / 2 }')
            steady "max_${corner}_${supply}_$step" "$corner" "$supply" "$middle"
            works=$(awk '$1 == "works" { print $3 }' "$run/max_${corner}_${supply}_$step/judged.txt")
            echo "$corner.$supply.step$step = $middle $works" >> "$run/search_${corner}_${supply}.txt"
            if [ "$works" = 1 ]; then low=$middle; else high=$middle; fi
        done
        awk -v c="$corner.$supply" -v f="$low" 'BEGIN { printf "%s.maximum_clock_ghz = %.3f\n", c, f / 1e9 }'
        sed "s/^/$corner.$supply.at_maximum./" "$run/max_${corner}_${supply}_$(
            awk -v l="$low" '$4 == 1 && $3 == l { split($1, a, "step"); print a[2] }' \
                "$run/search_${corner}_${supply}.txt" | tail -1)/judged.txt" 2> /dev/null || true
    }
    for condition in $conditions; do
        search "${condition%:*}" "${condition#*:}" > "$run/maximum_${condition/:/_}.txt" &
        throttle
    done
    wait
    cat "$run"/search_*.txt "$run"/maximum_*.txt
    ;;

release)
    # RELEASE SWEEP
    # CKP rises at 6.5 periods plus half an edge (17.5 ps) and falls half a period later.
    # Sixteen even steps through one period, and 5, 10 and 20 ps either side of both edges.
    corner=$1 supply=$2 clock=$3
    points=$(awk -v f="$clock" 'BEGIN {
        T = 1 / f; rise = 6.5 * T + 17.5e-12
        for (k = 0; k < 16; k++) printf "%.6e\n", rise + k * T / 16
        split("-20 -10 -5 5 10 20", offset, " ")
        for (i = 1; i <= 6; i++) {
            printf "%.6e\n", rise + offset[i] * 1e-12
            printf "%.6e\n", rise + T / 2 + offset[i] * 1e-12
        } }' | sort -g)
    index=0
    for point in $points; do
        index=$((index + 1))
        periods=$(awk -v t="$point" -v f="$clock" 'BEGIN { printf "%.6f", t * f }')
        (settings "$clock" 0.5 "$periods" 0 "$periods" "$(awk -v p="$periods" 'BEGIN { print p + 12 }')" \
            "$(awk -v p="$periods" 'BEGIN { print p + 24 }')" |
            simulate "release_$index" "$corner" "$supply"
         after_mark "$run/release_$index/figures.txt" "$supply" > "$run/release_$index/order.txt"
         judge "$run/release_$index/figures.txt" "$supply" > "$run/release_$index/judged.txt") &
        throttle
    done
    wait
    printf "%-6s %12s %10s %12s %10s %6s %6s\n" point release_ps from_rise first_lo0_ps periods order works
    index=0
    for point in $points; do
        index=$((index + 1))
        cat "$run/release_$index/order.txt" "$run/release_$index/judged.txt" "$run/release_$index/figures.txt" |
        awk -v i="$index" -v t="$point" -v f="$clock" '$2 == "=" { value[$1] = $3 }
            END { T = 1 / f; printf "%-6d %12.2f %10.2f %12.2f %10.3f %6d %6d\n", i, t * 1e12,
                (t - 6.5 * T - 17.5e-12) * 1e12, value["first_lo0"] * 1e12, value["periods_to_lo0"],
                value["order_after_mark"], value["works"] }'
    done | tee "$run/release_table.txt"

    # METASTABLE POINT
    # Later releases give fewer periods to LO0 until the first flop misses its edge, where
    # the count steps up by one. That step is bisected ten times to catch the first flop as
    # close to its sampling instant as the time step allows.
    pair=$(awk '$1 ~ /^[0-9]/ { if (n++ && $5 > periods) { print release, first, $2; exit }
        release = $2; first = $4; periods = $5 }' "$run/release_table.txt")
    if [ -z "$pair" ]; then
        echo "lo8.sh: no step in the periods to LO0 inside the sweep" >&2
        exit 0
    fi
    set -- $pair
    low=$1 early_lo0=$2 high=$3
    for step in 1 2 3 4 5 6 7 8 9 10; do
        middle=$(awk -v a="$low" -v b="$high" 'BEGIN { printf "%.4f", (a + b) / 2 }')
        periods=$(awk -v t="$middle" -v f="$clock" 'BEGIN { printf "%.8f", t * 1e-12 * f }')
        settings "$clock" 0.5 "$periods" 0 "$periods" "$(awk -v p="$periods" 'BEGIN { print p + 12 }')" \
            "$(awk -v p="$periods" 'BEGIN { print p + 24 }')" | simulate "bisect_$step" "$corner" "$supply"
        after_mark "$run/bisect_$step/figures.txt" "$supply" > "$run/bisect_$step/order.txt"
        judge "$run/bisect_$step/figures.txt" "$supply" > "$run/bisect_$step/judged.txt"
        first=$(awk '$1 == "first_lo0" { printf "%.2f", $3 * 1e12 }' "$run/bisect_$step/figures.txt")
        cat "$run/bisect_$step/order.txt" "$run/bisect_$step/judged.txt" |
            awk -v s="$step" -v t="$middle" -v first="$first" '$2 == "=" { value[$1] = $3 }
            END { printf "bisect%-3d release_ps = %.4f first_lo0_ps = %.2f periods = %.3f order = %d works = %d\n",
                s, t, first, value["periods_to_lo0"], value["order_after_mark"], value["works"] }'
        if awk -v a="$first" -v b="$early_lo0" -v f="$clock" 'BEGIN { exit !(a - b < 0.5e12 / f) }'; then
            low=$middle
        else
            high=$middle
        fi
    done | tee "$run/bisect_table.txt"
    ;;

powerup)
    # START STATES WITHOUT RESET
    # RSTB is high from the start. Stored states are forced on each latch output and its
    # inner node, with the clock starting low or high. The mark is the sixth pin clock edge
    # (three periods and half an edge), the recovery of the logic model.
    corner=$1 supply=$2 clock=$3
    mark=$(awk -v f="$clock" 'BEGIN { printf "%.6f", 3 + 17.5e-12 * f }')
    random_state=$(awk 'BEGIN { srand(8); for (k = 0; k < 8; k++) printf "%d", rand() < 0.5 }')
    for case in "cold:00000000:0000" "empty:00000000:1111" "full:11111111:1111" \
        "two_tokens:10001000:1111" "adjacent:11000000:1111" "random:$random_state:1111"; do
        IFS=: read -r label ring sync <<< "$case"
        for phase in 0 1; do
            ckp_start=0
            if [ "$phase" = 1 ]; then ckp_start=supply; fi
            name=powerup_${label}_$phase
            (
                settings "$clock" 0.5 0 supply "$mark" 8 24 "$ckp_start" 1
                awk -v ring="$ring" -v sync="$sync" -v v="$supply" 'BEGIN {
                    printf ".ic"
                    for (k = 0; k < 8; k++) {
                        q = substr(ring, k + 1, 1) * v
                        printf " v(xlo8.q%d)=%g v(xlo8.xl%d.x)=%g", k, q, k, v - q
                    }
                    split("s1 s2 s3 run", net, " ")
                    for (k = 1; k <= 4; k++) {
                        q = substr(sync, k, 1) * v
                        printf " v(xlo8.%s)=%g v(xlo8.xs%d.x)=%g", net[k], q, k, v - q
                    }
                    printf "\n" }'
            ) | simulate "$name" "$corner" "$supply" &
            throttle
        done
    done
    wait
    printf "%-22s %4s %6s %6s %12s %6s\n" start ckp order first first_periods works
    for folder in "$run"/powerup_*; do
        name=$(basename "$folder")
        cyclic_after_mark "$folder/figures.txt" > "$folder/order.txt"
        judge "$folder/figures.txt" "$supply" > "$folder/judged.txt"
        cat "$folder/order.txt" "$folder/judged.txt" |
            awk -v start="${name%_*}" -v phase="${name##*_}" '$2 == "=" { value[$1] = $3 }
            END { printf "%-22s %4s %6d %6s %12.3f %6d\n", start, phase, value["order_after_mark"],
                "LO" value["first_phase"], value["first_rise_periods"], value["works"] }'
    done | tee "$run/powerup_table.txt"
    echo "random ring state = $random_state"
    ;;

duty)
    # DUTY CYCLE
    corner=$1 supply=$2 clock=$3
    for duty in 0.48 0.5 0.52; do
        steady "duty_$duty" "$corner" "$supply" "$clock" "$duty" &
        throttle
    done
    wait
    for duty in 0.48 0.5 0.52; do
        echo "$corner, $supply V, clock $clock Hz, CKP high for $duty of the period"
        edge_table "$run/duty_$duty/figures.txt"
        grep -E "^(works|min_gap|min_settle)" "$run/duty_$duty/judged.txt"
        echo
    done
    ;;

*)
    echo "lo8.sh: unknown mode '$mode'" >&2
    exit 1
    ;;
esac
