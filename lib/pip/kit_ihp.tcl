# SG13G2 adapter for pip.

namespace eval ::pip::k {
    variable rule
    variable layers
    variable device
    variable extra
    variable library sg13g2

    # SG13G2 has no local interconnect: contacts land on metal 1, so li is metal 1 and the
    # mcon between them is not drawn.
    array set layers {
        li metal1  m1 metal1  m2 metal2  m3 metal3  m4 metal4  m5 metal5  m6 metal6
        mcon {}  via1 via1  via2 via2  via3 via3  via4 via4  via5 via5
        poly poly  polycont polycont
        ptap psd  ptapcont psc  ntap nsd  ntapcont nsc  nwell nwell
    }

    array set device {
        nfet      sg13_lv_nmos
        pfet      sg13_lv_pmos
        res       rsil
        mim       cap_cmim
    }

    # Generator options beyond the common ones. The fets get no gate pad contacts and no vias
    # on their contacts, because the primitives draw their own gate bars and straps. An rsil
    # head without its contact bar keeps CntB.h1 clean.
    array set extra {
        nfet      {topc 0 botc 0 viasrc 0 viadrn 0 viagate 0}
        pfet      {topc 0 botc 0 viasrc 0 viadrn 0 viagate 0}
        res       {bar 0}
        mim       {}
    }

    array set rule {
        grid            0.005
        nfet_wmin       0.15
        nfet_lmin       0.13
        switch_wmin     1.0
        poly_s          0.21
        ring_w          0.30
        ring_gap        0.60
        nwell_w         0.84
        via_edge        0.10
    }

    # Magic draws a via at least as its 0.19 um cut with 5 nm round it, and TopVia1 as its
    # 0.42 um cut with the 0.1 um of metal 5 round it (TV1.a, TV1.c). TopMetal1 (m6) is at least
    # 1.64 um wide (TM1.a). Stacks as on SKY130.
    array set rule {
        via1            0.20
        via2            0.20
        via3            0.20
        via4            0.20
        via5            0.62
        m6_w            1.64
        stack_via       0.40
        stack_enc       0.06
        wire_w          0.60
    }

    # Without pad contacts the generator's gates end 0.18 um past the diffusion (Gat.c). Cont
    # is 0.16 um exactly, with 0.07 um of GatPoly round it (Cnt.a, Cnt.d).
    array set rule {
        gate_pad        0.18
        polycont        0.16
        poly_enc        0.08
        poly_bar        0.33
        bar_end         0.08
        gate_m1         0.40
    }

    # Strap bands keep the 0.21 um metal 2 space (M2.b, Mn.b), and metal keeps its 0.05 um
    # endcap past a contact or via (M1.c1, V1.c1).
    array set rule {
        strap_inset     0.11
        strap_gap       0.22
        via1_end        0.05
        m1_enc          0.05
        m1_end          0.06
        m1_area         0.09
        m2_area         0.144
        ring_margin     0.10
    }

    # Metal wider than m2_wide keeps m2_wide_s from its neighbours. Metals 2 to 5 keep 0.24 um
    # beside a line wider than 0.39 um over a run of more than 1.0 um (Mn.e), metal 1 0.22 um
    # beside one wider than 0.3 um (M1.e); 0.3 um and 0.24 um meet both at any run.
    array set rule {
        m2_wide         0.3
        m2_wide_s       0.24
        m3_wide_s       0.24
        m4_wide_s       0.24
    }

    # The ring's tap diffusion, 0.30 um, is its widest layer. A p ring keeps NW.f from an n well.
    array set rule {
        ring_m1_w       0.30
        row_space       0.30
        ring_space      0.40
    }

    # rsil 2 um wide at 7 ohm a square, both heads 4.5 ohm at that width (4.5 ohm um an end),
    # and 0.02 um wider in the model than drawn
    array set rule {
        res_w           2.0
        res_sheet       7.0
        res_head        4.5
        res_dw          0.02
        res_dl          0.0
        res_lmin        0.5
        res_lmax        50.0
        res_lstep       0.01
        res_segment     130.0
        res_segments    16
        res_space       0.48
    }

    # rsil drawn at the width that res_w gives
    set extra(res) [concat [list w $rule(res_w)] $extra(res)]
}

# Netlist values: lengths in metres, and rsil with its width
proc ::pip::k::spice_value {key value} {
    if {$key in {w l}} {
        return ${value}u
    }
    return $value
}

proc ::pip::k::res_params {kind l} {
    return [dict create w [::pip::rule ${kind}_w] l $l]
}

# Ring on the centre line x1 y1 x2 y2: tap diffusion, its contacts and metal 1. Contacts stop
# 0.3 um short of each corner.
proc ::pip::k::ring_draw {type x1 y1 x2 y2} {
    set diff [expr {$type eq "p" ? "psd" : "nsd"}]
    set cont [expr {$type eq "p" ? "psc" : "nsc"}]
    set half [expr {[::pip::rule ring_w] / 2.0}]
    set cut 0.08
    set m1half 0.13
    set inset 0.30
    magic::tech unlock *
    set sides [list \
        [list $x1 $y1 $x2 $y1 h] [list $x1 $y2 $x2 $y2 h] \
        [list $x1 $y1 $x1 $y2 v] [list $x2 $y1 $x2 $y2 v]]
    foreach side $sides {
        lassign $side a b c d dir
        ::pip::box [expr {$a - $half}] [expr {$b - $half}] [expr {$c + $half}] [expr {$d + $half}]
        magic::paint $diff
        if {$dir eq "h"} {
            ::pip::box [expr {$a + $inset}] [expr {$b - $cut}] [expr {$c - $inset}] [expr {$d + $cut}]
        } else {
            ::pip::box [expr {$a - $cut}] [expr {$b + $inset}] [expr {$c + $cut}] [expr {$d - $inset}]
        }
        magic::paint $cont
        ::pip::paint m1 [expr {$a - $m1half}] [expr {$b - $m1half}] [expr {$c + $m1half}] [expr {$d + $m1half}]
    }
    if {$type eq "n"} {
        set well [expr {[::pip::rule nwell_w] / 2.0}]
        foreach side $sides {
            lassign $side a b c d
            ::pip::paint nwell [expr {$a - $well}] [expr {$b - $well}] [expr {$c + $well}] [expr {$d + $well}]
        }
    }
    magic::tech revert
}
