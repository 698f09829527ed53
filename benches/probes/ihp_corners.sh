# Sourced by the SG13G2 probes with run set to the run folder (empty for a fresh one) and
# root to the project's root. The decks are signoff decks: a title line, no models and no
# cells, and $ROOT for the project's root.

pdk=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2
models=$pdk/libs.tech/ngspice/models
root=${root:-$(pwd)}
run=${run:-$(mktemp -d /tmp/ihp_probe.XXXXXX)}
mkdir -p "$run"
run=$(cd "$run" && pwd)

# OSDI MODELS AND ONE NGSPICE THREAD
# The PSP103 transistors and the r3_cmc resistors are OSDI devices, loaded before the deck
# is read, as signoff's own start-up file does.
{
    echo "set num_threads=1"
    echo "set ng_nomodcheck"
    for file in "$pdk"/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $file"; done
} > "$run/.spiceinit"
export SPICE_USERINIT_DIR=$run OMP_NUM_THREADS=1

# CORNERS
# process, supply, temperature and the passive corner of res, cap and hbt
corner_values () {
    case $1 in
        tt) echo "tt 1.2 27 typ" ;;
        ss_hot) echo "ss 1.08 85 wcs" ;;
        ff_cold) echo "ff 1.32 -40 bcs" ;;
        *) echo "ihp_corners.sh: no corner $1" >&2; return 1 ;;
    esac
}

# HEADER
# The library sections, seed, temperature and vdd that signoff sim puts in run.sp.
# mismatch=1 takes the mismatch sections.
corner_header () {
    local process vdd temp passive end=""
    read -r process vdd temp passive < <(corner_values "$1")
    [ "${mismatch:-0}" = 1 ] && end=_mismatch
    echo ".lib $models/cornerMOSlv.lib mos_$process$end"
    echo ".lib $models/cornerMOShv.lib mos_$process$end"
    echo ".lib $models/cornerRES.lib res_$passive$end"
    echo ".lib $models/cornerCAP.lib cap_$passive$end"
    echo ".lib $models/cornerHBT.lib hbt_$passive$end"
    case $process in
        ss|ff) echo ".lib $models/cornerDIO.lib dio_$process" ;;
        *) echo ".lib $models/cornerDIO.lib dio_tt" ;;
    esac
    echo ".include $models/sg13g2_bondpad.lib"
    echo ".option seed=${seed:-1}"
    echo ".temp $temp"
    echo ".param vdd=$vdd"
}

# DECK AT A CORNER
# corner_run DECK CORNER FOLDER [CELL FILE ...] writes the deck into $run/FOLDER with the
# corner's header and the cell files after its title, runs it there and prints its log.
corner_run () {
    local deck=$1 corner=$2 folder=$run/$3 name
    shift 3
    name=$(basename "$deck")
    mkdir -p "$folder"
    {
        head -n 1 "$deck"
        corner_header "$corner"
        for cell in "$@"; do
            case $cell in /*) ;; *) cell=$root/$cell ;; esac
            echo ".include $cell"
        done
        tail -n +2 "$deck"
    } | sed -e "s#\$ROOT#$root#g" > "$folder/$name"
    (cd "$folder" && ngspice -b "$name" > run.log 2>&1) || { echo "ngspice failed in $folder" >&2; return 1; }
    if grep -E -i "^(error|fatal)|simulation\(s\) aborted|timestep too small" "$folder/run.log" >&2; then
        echo "ngspice failed in $folder" >&2
        return 1
    fi
    cat "$folder/run.log"
}

# WIRING STAND-IN
# wired_copy CELL OUT writes a copy of a mixer core with a stand-in for its wiring until the
# layout is extracted: rswitch in each switch path, half on each side of the switch, rrp in
# series with Rp and crf from RF to VSS. The values are the SKY130 core's rc extraction
# (21.7 ohm more from RF to BB0, 1.5 ohm more in Rp, 66 fF from RF to VSS and 36 fF to BB
# and LO), as signoff's rc rows will see them.
rswitch=${rswitch:-20}
rrp=${rrp:-1.5}
crf=${crf:-100f}
wired_copy () {
    local cell=$1 out=$2
    case $cell in /*) ;; *) cell=$root/$cell ;; esac
    awk -v rswitch="$rswitch" -v rrp="$rrp" -v crf="$crf" '
        $1 ~ /^XS[0-7]$/ && $3 ~ /^LO/ && $4 == "RF" {
            k = substr($1, 3)
            print "RWA" k " RF RFW" k " " rswitch / 2
            print "RWB" k " BBW" k " " $2 " " rswitch / 2
            $2 = "BBW" k; $4 = "RFW" k
        }
        $1 ~ /^XRP[0-9]+$/ && $2 == "RF" { $2 = "RPW"; rp = 1 }
        $1 == ".ends" {
            if (rp) print "RWP RF RPW " rrp
            print "CWRF RF VSS " crf
        }
        { print }' "$cell" > "$out"
    grep -q "^RWP RF RPW" "$out"
    [ "$(grep -c '^RWA' "$out")" = 8 ]
}
