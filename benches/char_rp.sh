#!/bin/sh

set -eu

# PATHS
here=$(cd "$(dirname "$0")" && pwd)
deck=$here/char_rp.sp
run=${1:-}
. "$here/corners.sh"
comb=$combined
res=$run/results.txt
: > "$res"

# RUNS
for corner in tt ss_hot ff_cold tt_mm; do
    case $corner in
        tt_mm) lib="$comb/sky130.lib.spice $corner" ;;
        *)     lib="$run/corners.lib $corner" ;;
    esac
    # bank for tt_mm only
    bank='s/^$//'
    [ "$corner" = tt_mm ] && bank='s/^\*mc //'
    sed -e "s|^\.lib .*sky130\.lib\.spice tt\$|.lib $lib|" -e "$bank" "$deck" \
        > "$run/char_rp_$corner.sp"
    grep -q "^\.lib $lib\$" "$run/char_rp_$corner.sp"
    echo "char_rp.sh: $corner" >&2
    (cd "$run" && ngspice -b "char_rp_$corner.sp" > "char_rp_$corner.log" 2>&1)
    grep -q "char_rp: end" "$run/char_rp_$corner.log"
    awk -v c="$corner" '$2 == "=" && NF == 3 && $1 !~ /\./ {print c, $1, $3}' \
        "$run/char_rp_$corner.log" >> "$res"
done

# MISMATCH BANK
# Relative sigma of the 1000 tt_mm copies, in percent.
awk '$2 == "=" && $1 ~ /^xmc[0-9]\.x[0-9]\.x[0-9]\.[a-z0-9]+$/ {
    k = substr($1, 12); n[k]++; s[k] += $3; q[k] += $3 * $3 }
END { for (k in n) {
    m = s[k] / n[k]
    print "tt_mm", "sig_" k "_mc", 100 * sqrt((q[k] - n[k] * m * m) / (n[k] - 1)) / m
    print "tt_mm", "mc_n_" k, n[k] } }' "$run/char_rp_tt_mm.log" >> "$res"

# DRAWN AREA
# Bounding box of Magic's own sky130 generators, no guard ring.
cat > "$run/area.tcl" <<'EOF'
set n 0
foreach {name dev pars} {
    hi6 sky130_fd_pr__res_high_po_5p73 {w 5.73 l 4.44 nx 6}
    hi4 sky130_fd_pr__res_high_po_5p73 {w 5.73 l 2.53 nx 4}
    po sky130_fd_pr__res_generic_po {w 7 l 7.78 nx 1}
    xh sky130_fd_pr__res_xhigh_po_5p73 {w 5.73 l 1.135 nx 8}
    nd sky130_fd_pr__res_generic_nd {w 10 l 4.51 nx 1}
} {
    load area[incr n] -silent
    box 0 0 0 0
    set p [dict merge [sky130::${dev}_defaults] $pars {guard 0}]
    sky130::${dev}_draw $p
    select top cell
    # um per internal unit
    set um [cif scale out]
    lassign [box values] x0 y0 x1 y1
    set w [format %.3f [expr {($x1 - $x0) * $um}]]
    set h [format %.3f [expr {($y1 - $y0) * $um}]]
    puts "AREA $name $w $h [format %.1f [expr {$w * $h}]]"
}
quit -noprompt
EOF
(cd "$run" && magic -dnull -noconsole -rcfile "$pdk/libs.tech/magic/sky130A.magicrc" \
    area.tcl > area.log 2>&1)
grep -q "^AREA nd " "$run/area.log"
awk '$1 == "AREA" {print "layout", "w_" $2, $3; print "layout", "h_" $2, $4;
    print "layout", "area_" $2, $5}' "$run/area.log" >> "$res"

# SUMMARY
# S11 of Rp alone from a 50 ohm source, and of the Rp-halved fault.
# nf: 1 + (T/290)(50/Rp), Rp the only noise source besides the source;
# nf_85tt holds Rp at its tt value while heating it to 85 C.
awk '
{ v[$1 "." $2] = $3 }
function s11(r) { return 20 * log(((r > 50) ? r - 50 : 50 - r) / (r + 50)) / log(10) }
function nf(r, t) { return 10 * log(1 + (t + 273.15) / 290 * 50 / r) / log(10) }
END {
    n = split("hi6 hi4 po xh nd", c, " ")
    printf "%-4s %8s %8s %8s %8s %8s %7s %7s %6s %6s %7s %6s\n", "rp", "tt_27", "tt_m40", "tt_85",
        "ss_hot", "ff_cold", "tc_ppm", "sig_mod", "c400", "area", "sig_mc", "mc_n"
    for (i = 1; i <= n; i++) {
        k = c[i]
        mc = ("tt_mm.mc_n_" k in v) ? sprintf("%7.3f %6d", v["tt_mm.sig_" k "_mc"], v["tt_mm.mc_n_" k]) \
            : sprintf("%7s %6s", "none", "-")
        printf "%-4s %8.3f %8.3f %8.3f %8.3f %8.3f %7.0f %7.3f %6.1f %6.0f %s\n", k,
            v["tt.r_" k "_t27"], v["tt.r_" k "_tm40"], v["tt.r_" k "_t85"],
            v["ss_hot.r_" k "_t85"], v["ff_cold.r_" k "_tm40"], v["tt.tc_" k],
            v["tt.sig_" k "_model"], v["tt.c400_" k], v["layout.area_" k], mc
    }
    printf "\n%-4s %8s %8s %8s %8s %8s %8s %8s %8s %8s %8s\n", "rp", "s11_tt", "s11_ss", "s11_ff",
        "half_tt", "half_ss", "half_ff", "nf_tt", "nf_ss", "nf_ff", "nf_85tt"
    for (i = 1; i <= n; i++) {
        k = c[i]
        rt = v["tt.r_" k "_t27"]; rs = v["ss_hot.r_" k "_t85"]; rf = v["ff_cold.r_" k "_tm40"]
        printf "%-4s %8.2f %8.2f %8.2f %8.2f %8.2f %8.2f %8.2f %8.2f %8.2f %8.2f\n", k,
            s11(rt), s11(rs), s11(rf), s11(rt / 2), s11(rs / 2), s11(rf / 2),
            nf(rt, 27), nf(rs, 85), nf(rf, -40), nf(rt, 85)
    }
    printf "\nsheet values by corner: res_high_po, res_xhigh_po, res_generic_po, res_generic_nd, head factor\n"
    split("tt ss_hot ff_cold", cc, " ")
    for (j = 1; j <= 3; j++)
        printf "%-8s %7.1f %7.1f %6.2f %6.1f %6.3f\n", cc[j], v[cc[j] ".rsh_hi"], v[cc[j] ".rsh_xh"],
            v[cc[j] ".rsh_po"], v[cc[j] ".rsh_nd"], v[cc[j] ".head_k"]
}' "$res" | tee "$run/summary.txt"

echo "char_rp.sh: results in $run" >&2
