# SKY130 adapter for pip.

namespace eval ::pip::k {
    variable rule
    variable layers
    variable device
    variable library sky130

    array set layers {
        li li  m1 metal1  m2 metal2  m3 metal3  m4 metal4  m5 metal5
        mcon mcon  via1 via1  via2 via2  via3 via3  via4 via4
        poly poly  polycont polycont
        ptap psd  ptapcont psc  ntap nsd  ntapcont nsc  nwell nwell
    }

    array set device {
        nfet      sky130_fd_pr__nfet_01v8
        pfet      sky130_fd_pr__pfet_01v8
        res       sky130_fd_pr__res_high_po_5p73
        mim       sky130_fd_pr__cap_mim_m3_1
        xres      sky130_fd_pr__res_xhigh_po_0p35
        hres      sky130_fd_pr__res_high_po_0p69
    }

    array set rule {
        grid            0.005
        nfet_wmin       0.42
        nfet_lmin       0.15
        switch_wmin     1.0
        poly_s          0.21
        ring_w          0.29
        ring_gap        0.60
        nwell_w         0.84
        via_edge        0.10
    }

    # via1 to via4 are the least vias that Magic draws, a cut with its metal enclosures. A stack
    # draws every via at least stack_via square and grows both metals stack_enc round it, so
    # that a lone pad of 0.52 um clears the 0.24 um2 area of metals 3 and 4. Risers and drops
    # on metals 2 to 4 are wire_w wide.
    array set rule {
        via1            0.26
        via2            0.28
        via3            0.32
        via4            1.18
        stack_via       0.40
        stack_enc       0.06
        wire_w          0.60
    }

    # Gate bars of switch_array, fet_row and the unit rows. The generator's gate pads reach
    # gate_pad past the diffusion edge. A bar is poly_bar high, a poly contact with poly_enc of
    # poly on each side, and its metal 1 is at least gate_m1 long (0.40 by 0.23 um clears met1.6).
    array set rule {
        gate_pad        0.44
        polycont        0.17
        poly_enc        0.08
        poly_bar        0.33
        bar_end         0.08
        gate_m1         0.40
    }

    # Metal 2 strap bands across the fingers of a unit row (cc_pair, mirror), metal 1 round the
    # contacts, and the margin that a ring keeps from the row it encloses. Metal 1 and 2 run
    # via1_end past a band's via1 so that the cuts keep 0.085 um at their ends.
    array set rule {
        strap_inset     0.10
        strap_gap       0.20
        via1_end        0.03
        m1_enc          0.03
        m1_end          0.06
        m1_area         0.083
        m2_area         0.0676
        ring_margin     0.10
    }

    # Metal wider than m2_wide keeps m2_wide_s on metal 2, and m3_wide_s or m4_wide_s on metals
    # 3 and 4 (met2.3b, met3.3d, met4.5b)
    array set rule {
        m2_wide         3.0
        m2_wide_s       0.28
        m3_wide_s       0.40
        m4_wide_s       0.40
    }

    # Ring metal 1, its widest layer, which also bounds a p ring's outline. Rows of fets in one
    # ring keep row_space between them, and a p ring keeps ring_space from an n well.
    array set rule {
        ring_m1_w       0.23
        row_space       0.30
        ring_space      0.40
    }

    # res_high_po_5p73 at tt and 27 C: both heads lumped into one element. Lengths move in
    # steps of 0.01 um so that the generator's half body stays on the grid.
    array set rule {
        res_w           5.73
        res_sheet       324.5
        res_head        58.77
        res_dw          -0.001
        res_dl          0.247
        res_lmin        2.0
        res_lmax        20.0
        res_lstep       0.01
        res_segment     320.0
        res_segments    16
        res_space       0.48
    }

    # xhigh_po segments at the kit's one width, and the space that unrelated metal 3 keeps from a
    # MIM capacitor (capm.11 asks 1.34 um)
    array set rule {
        xres_w          0.35
        xres_space      0.48
        xres_lmin       0.5
        xres_lmax       60.0
        capm_m3         2.0
    }

    # high_po segments at 0.69 um, for matched chains
    array set rule {
        hres_w          0.69
        hres_space      0.48
        hres_lmin       0.5
        hres_lmax       60.0
    }
}

# Ring on the centre line x1 y1 x2 y2: tap diffusion, its contacts, li, mcon and metal 1.
# Contacts stop 0.3 um short of each corner, as the kit's own guard rings do.
proc ::pip::k::ring_draw {type x1 y1 x2 y2} {
    set diff [expr {$type eq "p" ? "psd" : "nsd"}]
    set cont [expr {$type eq "p" ? "psc" : "nsc"}]
    set half 0.085
    set m1half [expr {[::pip::rule ring_m1_w] / 2.0}]
    set inset 0.30
    magic::tech unlock *
    set sides [list \
        [list $x1 $y1 $x2 $y1 h] [list $x1 $y2 $x2 $y2 h] \
        [list $x1 $y1 $x1 $y2 v] [list $x2 $y1 $x2 $y2 v]]
    foreach side $sides {
        lassign $side a b c d dir
        if {$dir eq "h"} {
            ::pip::paint li [expr {$a - $half}] [expr {$b - $half}] [expr {$c + $half}] [expr {$d + $half}]
            ::pip::box [expr {$a - $half}] [expr {$b - $half}] [expr {$c + $half}] [expr {$d + $half}]
            magic::paint $diff
            ::pip::box [expr {$a + $inset}] [expr {$b - $half}] [expr {$c - $inset}] [expr {$d + $half}]
            magic::paint $cont
            magic::paint mcon
            ::pip::paint m1 [expr {$a - $m1half}] [expr {$b - $m1half}] [expr {$c + $m1half}] [expr {$d + $m1half}]
        } else {
            ::pip::paint li [expr {$a - $half}] [expr {$b - $half}] [expr {$c + $half}] [expr {$d + $half}]
            ::pip::box [expr {$a - $half}] [expr {$b - $half}] [expr {$c + $half}] [expr {$d + $half}]
            magic::paint $diff
            ::pip::box [expr {$a - $half}] [expr {$b + $inset}] [expr {$c + $half}] [expr {$d - $inset}]
            magic::paint $cont
            magic::paint mcon
            ::pip::paint m1 [expr {$a - $m1half}] [expr {$b - $m1half}] [expr {$c + $m1half}] [expr {$d + $m1half}]
        }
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
