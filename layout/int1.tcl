# ----------------------------------------------------------------------------
# int1.tcl  layout of int1, the first integrator (ip/int1.spice)
# ----------------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/int1.tcl
# writes build/layout/int1.gds. Only the kit's device generators, painted
# wires, vias and labels, placed by coordinates (um, lower-left at 0,0),
# with the primitives of layout/draw.tcl.
#
# Floorplan
#   west   the Cs1/Ci1 array: 18 units of 0.5 pF (cap_mim_m3_1, 15.66 um)
#          in 3 columns x 7 rows, the centre row and a ring around all
#          dummies (5 x 9 units, plates of every dummy tied to VSS)
#   middle eight vertical met4 trunks, one per array net, and four VSS
#          shield trunks between the quiet (sum, top) and moving ones
#   east   ota1, its INP/INN/OUTP/OUTN on its west edge facing the trunks
#   south  the switches, p side west of the trunks' axis and n side
#          mirrored east of it, each in its own guard ring (p+ tap to VSS,
#          n-well tap to VDD); below them the clock and supply rails; every
#          port on met3 at the south edge, except OUTP and OUTN, on met4 at
#          the north end of their trunks
#
# Array pattern (core columns -1..1, rows 3..-3; P = Ci_p, N = Ci_n,
# S = Cs_p, T = Cs_n, D = dummy):
#      P N P        every group is mirror-symmetric about the vertical centre
#      N T N        line and has its centroid on the array centre; each n
#      S P S        group is the p group mirrored about the horizontal centre
#      D D D        line (so also its point image). A 3-unit group cannot be
#      T N T        point-symmetric by itself next to the other 3-unit group;
#      P S P        this is the closest it gets.
#      N P N
# Each unit is wired the same way: one met4 stub from the top plate into the
# channel on one side and one from the bottom-plate contact into the channel
# on the other; each stops at its own met3 track, where a via3 lands. The
# top plates carry the quiet nets (sump sumn topp topn), the bottom plates
# the ones that move in P2 (botp botn OUTP OUTN), so a channel's quiet and
# moving tracks, and its p and n quiet tracks, are kept apart by VSS shield
# tracks, and so are the trunks; met4 VSS lines in the column gaps screen
# each bottom-plate contact from the next unit's top plate. The bottom half
# is the top half mirrored, with p and n swapped.
#
# Magic's extraction puts about 22.3 fF between the plates of every unit on
# top of the MIM device: it counts the generator's met4 top plate, which lies
# wholly inside capm, as met4 over met3 (capm's plane is not between them in
# its plane order). On silicon capm screens it; the same on every unit, it
# leaves Cs/Ci alone.

source [file join [file dirname [info script]] draw.tcl]

set int1_out build/layout/int1.gds

drc off

# ============================================================================
# ota1: the first integrator's OTA as its own cell (draw_ota1)
# ============================================================================
# draw_ota1 builds cell ota1 (folded cascode, SC CMFB) from the kit's device
# generators plus painted wires, vias, taps and labels. Units: um; the
# cell's lower-left corner is (0,0); pin plan below.
#
# Floorplan (south to north):
#   y   3..37   CMFB: Cc and Cr (cap_mim_m3_1), eight tgates, bias buses
#   y  43..101  PMOS: tops, cascodes, tail in a VDD n-well ring (west);
#               input pair in its own n-well (body = tail) and ring (centre)
#   y 104..116  probe resistors, drv/OUT wiring
#   y 118..248  NMOS in a VSS substrate ring: cascodes, then the two rows
#               of folding-sink stacks
#   x 122..200  vertical bias lines and the VSS / VDD straps (south pins)
#
# Finger geometry of the generator: layout/draw.tcl.

# ---- pin plan ------------------------------------------------------------------
set ::ota1_W 200.0
set ::ota1_H 250.0
set ::ota1_pins {
    VDD   1  176 0 196 2 power
    VSS   2  150 0 170 2 ground
    INP   3  0 100 2 102 signal
    INN   4  0 94 2 96 signal
    OUTP  5  0 116 2 118 signal
    OUTN  6  0 110 2 112 signal
    VCM   7  60 0 62 2 signal
    VBCM  8  66 0 68 2 signal
    VBN   9  142 0 144 2 signal
    VBP   10 124 0 126 2 signal
    VCASN 11 136 0 138 2 signal
    VCASP 12 130 0 132 2 signal
    P1    13 34 0 36 2 signal
    P1B   14 40 0 42 2 signal
    P2    15 46 0 48 2 signal
    P2B   16 52 0 54 2 signal
}

# ---- NMOS: folding-sink stacks and cascodes ---------------------------------
# Each stack unit is one diffusion: VSS | long | mid | short | fold | short |
# mid | long | VSS (xsinkb* l=7, xsink* l=1, 57.06 um fingers, two of each
# device), so the short device sits on its long one with no wire between.
# Sixteen units in two rows, p/n side by unit in ABBA order and mirrored
# between the rows (common centroid); one l=7 dummy (all terminals VSS) ends
# each row.  A p-tap strip separates the units (LU.2: n-diffusion within
# 15 um of a substrate tap).  Metal2 tracks over each row collect VSS, mid
# and fold; metal3 risers join the rows.
set ::ota1_ws 57.0625
set ::ota1_XS 6.0
set ::ota1_yA 129.66
set ::ota1_yB 188.60

proc ota1_sinkrow {row y0 order} {
    set XS $::ota1_XS
    set w $::ota1_ws
    set strips {}
    set wa [draw_mos dm${row}w sky130_fd_pr__nfet_01v8 $w 7 1 $XS $y0]
    lappend strips [list [draw_sx $XS 7 0] VSS]
    set x [expr {$XS + 7.29}]
    set u 0
    foreach s $order {
        if {$u > 0} {
            # substrate tap between units (LU.2: n-diff within 15 um of a p-tap)
            draw_tapstrip p [expr {$x - 0.77}] $y0 $wa
            lappend strips [list [expr {$x - 0.52}] VSS]
        }
        draw_mos xsinkb${s}_${row}${u}a sky130_fd_pr__nfet_01v8 $w 7 1 $x $y0
        draw_mos xsink${s}_${row}${u} sky130_fd_pr__nfet_01v8 $w 1 2 [expr {$x+7.29}] $y0
        draw_mos xsinkb${s}_${row}${u}b sky130_fd_pr__nfet_01v8 $w 7 1 [expr {$x+9.87}] $y0
        lappend strips [list [draw_sx $x 7 0] VSS] [list [draw_sx $x 7 1] mid$s] \
            [list [expr {[draw_sx $x 7 1] + 1.29}] fold$s] \
            [list [expr {[draw_sx $x 7 1] + 2.58}] mid$s] [list [expr {$x + 17.305}] VSS]
        set x [expr {$x + 17.45 + 1.04}]
        incr u
    }
    set x [expr {$x - 1.04 - 0.29}]
    draw_mos dm${row}e sky130_fd_pr__nfet_01v8 $w 7 1 $x $y0
    lappend strips [list [draw_sx $x 7 1] VSS]
    set ::ota1_rowend [expr {$x + 7.58}]
    return [list $wa [lsort -unique -index 0 -real $strips]]
}

proc ota1_nmos {} {
    set XS $::ota1_XS
    # row A (south) p n n p p n n p; row B (north) n p p n n p p n
    lassign [ota1_sinkrow A $::ota1_yA {p n n p p n n p}] wa stripsA
    lassign [ota1_sinkrow B $::ota1_yB {n p p n n p p n}] wb stripsB
    set ::ota1_ws_act $wa
    set xe $::ota1_rowend
    # dummies: gate to their outer VSS strip, on the outer side of each row
    draw_tie $XS $::ota1_yA $wa 7 0 0 bot
    draw_tie [expr {$xe-7.58}] $::ota1_yA $wa 7 0 1 bot
    draw_tie $XS $::ota1_yB $wb 7 0 0 top
    draw_tie [expr {$xe-7.58}] $::ota1_yB $wb 7 0 1 top
    # VBN: one metal1 strap between the rows over all real gate pads
    set ya2 [expr {$::ota1_yA + $wa}]
    draw_rect metal1 [expr {$XS+7.60}] [expr {$ya2+0.16}] [expr {$xe-7.60}] [expr {$::ota1_yB-0.16}]
    set ::ota1_vbn_y [expr {($ya2 + $::ota1_yB) / 2.0}]
    # metal2 tracks over the rows: A (south to north) VSS midp foldp foldn midn;
    # B mirrored: midn foldn foldp midp VSS.  Tracks 10 um, 1.765 um apart.
    set xa [expr {$XS - 0.5}]
    set xb [expr {$xe + 0.5}]
    set nets {VSS midp foldp foldn midn}
    set i 0
    foreach n $nets {
        set y1 [expr {$::ota1_yA + 0.3 + $i * 11.44}]
        draw_track $stripsA $n $y1 [expr {$y1 + 10.0}] $xa $xb
        set ::ota1_trA($n) [list $y1 [expr {$y1 + 10.0}]]
        incr i
    }
    set i 0
    foreach n [lreverse $nets] {
        set y1 [expr {$::ota1_yB + 0.3 + $i * 11.44}]
        draw_track $stripsB $n $y1 [expr {$y1 + 10.0}] $xa $xb
        set ::ota1_trB($n) [list $y1 [expr {$y1 + 10.0}]]
        incr i
    }
}

# ---- NMOS cascodes (xcasnp/xcasnn) and the substrate ring ---------------------
# Ten fingers p n n p p n n p p n (centroids 5.4 / 5.6 of 10), grouped by
# device into separate diffusions (sources and drains differ between p and n);
# drains (drv) inside the two-finger groups; an l=0.5 dummy (all VSS) at
# each end.  Gates (VCASN) strapped over the top pads.
set ::ota1_yC 121.0
set ::ota1_xP 95.0

proc ota1_casn {} {
    set y0 $::ota1_yC
    set w 4.6
    set l 0.5
    # group: name nf nets (by strip)
    set groups {
        dumw 1 {VSS VSS}
        xcasnp_0 1 {foldp drvp}
        xcasnn_0 2 {foldn drvn foldn}
        xcasnp_1 2 {foldp drvp foldp}
        xcasnn_1 2 {foldn drvn foldn}
        xcasnp_2 2 {foldp drvp foldp}
        xcasnn_2 1 {drvn foldn}
        dume 1 {VSS VSS}
    }
    set tot 0.0
    foreach {n nf nets} $groups { set tot [expr {$tot + $nf * 0.79 + 0.29 + 0.4}] }
    set tot [expr {$tot - 0.4}]
    set x [expr {$::ota1_xP - $tot / 2.0}]
    set strips {}
    set gx1 {}; set gx2 {}
    foreach {n nf nets} $groups {
        draw_mos $n sky130_fd_pr__nfet_01v8 $w $l $nf $x $y0
        if {[string match dum* $n]} {
            draw_dummy $x $y0 $w $l bot 119.5
        } else {
            set j 0
            foreach net $nets { lappend strips [list [draw_sx $x $l $j] $net]; incr j }
            lappend gx1 [draw_gx1 $x $l 0]
            lappend gx2 [draw_gx2 $x $l [expr {$nf-1}]]
        }
        set x [expr {$x + $nf * 0.79 + 0.29 + 0.4}]
    }
    set ::ota1_casn_x [list [expr {$::ota1_xP - $tot/2.0}] [expr {$::ota1_xP + $tot/2.0}]]
    # VCASN strap over the top pads, carried east to a via1 at its end
    set xs1 [lindex $gx1 0]; set xs2 [lindex $gx2 end]
    draw_rect metal1 $xs1 [expr {$y0+$w+0.16}] $xs2 [expr {$y0+$w+0.39}]
    set ::ota1_vcasn_x $xs2
    # metal2 tracks: foldp foldn drvp drvn, south to north
    set xa [expr {[lindex $::ota1_casn_x 0] - 0.2}]
    set xb [expr {[lindex $::ota1_casn_x 1] + 0.2}]
    set i 0
    foreach n {foldp foldn drvp drvn} {
        set ty1 [expr {$y0 + 0.16 + $i * 1.16}]
        draw_track $strips $n $ty1 [expr {$ty1 + 0.8}] $xa $xb
        set ::ota1_trC($n) [list $ty1 [expr {$ty1 + 0.8}]]
        incr i
    }
}

# substrate ring around the NMOS (VSS)
proc ota1_nring {} {
    set ::ota1_nring [list 3.9 119.2 [expr {$::ota1_rowend + 1.5 + 0.6}] 247.8]
    draw_ring p {*}$::ota1_nring 0.6
}

# ---- PMOS: tops, cascodes, tail in the VDD well ------------------------------
# All PMOS diffusions end at y = 96 (north); gates strapped over the south
# pads.  LU.3 (p-diff within 15 um of an n-tap) puts n-tap strips between
# the blocks and in the middle of the tops.
set ::ota1_yT 96.0
set ::ota1_vring {7.0 45.4 86.76 98.2}

# a row of two-finger units sharing VDD strips, with an l=L dummy at each
# end (all terminals VDD) and an n-tap strip after unit TAPAFTER (-1: none).
# units: list of instance-name / drain-net pairs.  Returns {x_end strips gx1 gx2}
proc ota1_prow {x0 y0 w l units tapafter} {
    set p [expr {$l + 0.29}]
    set strips {}
    draw_mos [lindex $units 0]_dw sky130_fd_pr__pfet_01v8 $w $l 1 $x0 $y0
    draw_tie $x0 $y0 $w $l 0 0 top
    lappend strips [list [draw_sx $x0 $l 0] VDD]
    set x [expr {$x0 + $p}]
    set i 0
    set gx1 ""
    foreach {name net} $units {
        draw_mos $name sky130_fd_pr__pfet_01v8 $w $l 2 $x $y0
        if {$gx1 eq ""} { set gx1 [draw_gx1 $x $l 0] }
        set gx2 [draw_gx2 $x $l 1]
        lappend strips [list [draw_sx $x $l 0] VDD] [list [draw_sx $x $l 1] $net] [list [draw_sx $x $l 2] VDD]
        set x [expr {$x + 2 * $p}]
        if {$i == $tapafter} {
            set xe [expr {$x + 0.29}]
            draw_tapstrip n [expr {$xe + 0.27}] $y0 $w
            lappend strips [list [expr {$xe + 0.52}] VDD]
            set x [expr {$xe + 0.27 + 0.5 + 0.27}]
        }
        incr i
    }
    draw_mos [lindex $units 0]_de sky130_fd_pr__pfet_01v8 $w $l 1 $x $y0
    draw_tie $x $y0 $w $l 0 1 top
    lappend strips [list [draw_sx $x $l 1] VDD]
    return [list [expr {$x + $l + 0.58}] $strips $gx1 $gx2]
}

proc ota1_pmos {} {
    set yT $::ota1_yT
    lassign $::ota1_vring rx1 ry1 rx2 ry2
    # tops: p n n p | tap | p n n p, 37.5 um fingers, l=2, VDD sources shared
    set w 37.5
    set y0 [expr {$yT - $w}]
    set units {}
    set k 0
    foreach s {p n n p p n n p} { lappend units xtop${s}_$k src$s; incr k }
    lassign [ota1_prow 8.8 $y0 $w 2 $units 3] xe stops g1 g2
    set ::ota1_tops [list 8.8 $xe $y0 $g1 $g2]
    # tap between the tops and the cascodes
    draw_tapstrip n [expr {$xe + 0.27}] $y0 $w
    lappend stops [list [expr {$xe + 0.52}] VDD]
    # cascodes xcaspp/xcaspn: fingers p n n p as groups p1 n2 p1 on separate
    # diffusions (drains inside), l=0.5 dummies (all VDD) at the ends
    set wc 41.5
    set yc [expr {$yT - $wc}]
    set x [expr {$xe + 0.27 + 0.5 + 0.5}]
    set xc0 $x
    set groups {
        dumw 1 {VDD VDD}
        xcaspp_0 1 {srcp drvp}
        xcaspn_0 2 {srcn drvn srcn}
        xcaspp_1 1 {drvp srcp}
        dume 1 {VDD VDD}
    }
    set scas {}
    set cg1 ""
    foreach {n nf nets} $groups {
        draw_mos xcasp_$n sky130_fd_pr__pfet_01v8 $wc 0.5 $nf $x $yc
        if {[string match dum* $n]} {
            draw_dummy $x $yc $wc 0.5 top [expr {$ry2 - 0.3}]
        } else {
            if {$cg1 eq ""} { set cg1 [draw_gx1 $x 0.5 0] }
            set cg2 [draw_gx2 $x 0.5 [expr {$nf-1}]]
        }
        set j 0
        foreach net $nets { lappend scas [list [draw_sx $x 0.5 $j] $net]; incr j }
        set x [expr {$x + $nf * 0.79 + 0.29 + 0.4}]
    }
    set xc1 [expr {$x - 0.4}]
    set ::ota1_casp [list $xc0 $xc1 $yc $cg1 $cg2]
    draw_rect metal1 $cg1 [expr {$yc-0.39}] $cg2 [expr {$yc-0.16}]
    # tap between the cascodes and the tail
    draw_tapstrip n [expr {$xc1 + 0.3}] $yc $wc
    lappend scas [list [expr {$xc1 + 0.55}] VDD]
    # tail xtail: four two-finger units, l=2, 41.625 um fingers
    set wt 41.625
    set yt [expr {$yT - $wt}]
    set xt0 [expr {$xc1 + 0.3 + 0.5 + 0.27}]
    lassign [ota1_prow $xt0 $yt $wt 2 {xtail_0 tail xtail_1 tail xtail_2 tail xtail_3 tail} -1] xte stail tg1 tg2
    set ::ota1_tail [list $xt0 $xte $yt $tg1 $tg2]
    # tail control xtailc: one ten-finger device under the tail, gate cmc
    set xtc [expr {($xt0 + $xte) / 2.0 - (10 * 0.79 + 0.29) / 2.0}]
    set ytc 48.0
    draw_mos xtailc sky130_fd_pr__pfet_01v8 4.0 0.5 10 $xtc $ytc
    set stc {}
    for {set j 0} {$j <= 10} {incr j} { lappend stc [list [draw_sx $xtc 0.5 $j] [expr {$j % 2 ? "tail" : "VDD"}]] }
    set ::ota1_tailc [list $xtc [expr {$xtc + 8.19}] $ytc]
    # gate straps: VBP on the tops' and the tail's south pads, VCASP on the
    # cascodes', cmc on xtailc's south pads
    lassign $::ota1_tops - - ty0 tg1 tg2
    draw_rect metal1 $tg1 [expr {$ty0-0.39}] $tg2 [expr {$ty0-0.16}]
    lassign $::ota1_tail - - tly0 lg1 lg2
    draw_rect metal1 $lg1 [expr {$tly0-0.39}] $lg2 [expr {$tly0-0.16}]
    draw_rect metal1 [draw_gx1 $xtc 0.5 0] [expr {$ytc-0.39}] [draw_gx2 $xtc 0.5 9] [expr {$ytc-0.16}]
    # ring and well
    draw_ring n $rx1 $ry1 $rx2 $ry2 0.6
    draw_rect nwell [expr {$rx1-0.18}] [expr {$ry1-0.18}] [expr {$rx2+0.18}] [expr {$ry2+0.18}]
    # metal2 tracks (south to north): drvn drvp srcn srcp VDD
    set xa [expr {8.8 - 0.2}]
    set xcb [expr {$xc1 + 0.2}]
    set all [concat $stops $scas]
    draw_track $all VDD 88.5 95.5 $rx1 $rx2
    draw_track $stail VDD 88.5 95.5 $rx1 $rx2
    draw_sv1 [expr {$rx1+0.3}] 88.8 95.2
    draw_sv1 [expr {$rx2-0.3}] 88.8 95.2
    draw_track $all srcp 80.0 87.5 $xa $xcb
    draw_track $all srcn 71.5 79.0 $xa $xcb
    draw_track $scas drvp 63.0 70.5 [expr {$xc0 - 0.2}] $xcb
    draw_track $scas drvn 55.0 62.5 [expr {$xc0 - 0.2}] $xcb
    draw_track $stail tail 72.0 87.0 [expr {$xt0 - 0.2}] [expr {$xte + 0.2}]
    # xtailc: tail (south) and VDD (north) tracks; VDD to the ring's east side
    draw_track $stc tail 48.2 49.8 [expr {$xtc - 0.2}] [expr {$xtc + 8.39}]
    draw_track $stc VDD 50.2 51.8 [expr {$xtc - 0.2}] $rx2
    draw_sv1 [expr {$rx2-0.3}] 50.5 51.5
}

# ---- input pair xinp/xinn in its own well (body = tail) ----------------------
# Fingers ABBA: foldn | A | tail | B | foldp | B | tail | A | foldn, A = xinp
# (gate INP, drain foldn), B = xinn (gate INN, drain foldp); an l=1 dummy on
# its own diffusion at each end (all terminals tail).  Gates: A's north pads
# by metal1 risers and a metal2 strap (INP), B's by a metal1 strap (INN).
set ::ota1_pring {88.5 43.0 101.5 100.8}
set ::ota1_py0 45.0

proc ota1_pair {} {
    set w 52.5
    set y0 $::ota1_py0
    set xP $::ota1_xP
    set x0 [expr {$xP - 9.41 / 2.0}]
    draw_mos dpw sky130_fd_pr__pfet_01v8_lvt $w 1 1 $x0 $y0
    draw_dummy $x0 $y0 $w 1 bot [expr {[lindex $::ota1_pring 1] + 0.3}]
    set xa1 [expr {$x0 + 1.58 + 0.4}]
    draw_mos xinp_0 sky130_fd_pr__pfet_01v8_lvt $w 1 1 $xa1 $y0
    draw_mos xinn_0 sky130_fd_pr__pfet_01v8_lvt $w 1 2 [expr {$xa1 + 1.29}] $y0
    draw_mos xinp_1 sky130_fd_pr__pfet_01v8_lvt $w 1 1 [expr {$xa1 + 3.87}] $y0
    set xd2 [expr {$xa1 + 5.45 + 0.4}]
    draw_mos dpe sky130_fd_pr__pfet_01v8_lvt $w 1 1 $xd2 $y0
    draw_dummy $xd2 $y0 $w 1 bot [expr {[lindex $::ota1_pring 1] + 0.3}]
    set strips {}
    foreach j {0 1 2 3 4} n {foldn tail foldp tail foldn} { lappend strips [list [draw_sx $xa1 1 $j] $n] }
    # gates
    set pt [expr {$y0 + $w + 0.16}]
    # B strap (INN) and its via to the INN line
    draw_rect metal1 [draw_gx1 $xa1 1 1] $pt [draw_gx2 $xa1 1 2] 98.9
    draw_v1 [expr {$xP-0.13}] 98.37 [expr {$xP+0.13}] 98.63
    # A risers (INP) and their vias to the INP line
    foreach k {0 3} {
        set g1 [draw_gx1 $xa1 1 $k]; set g2 [draw_gx2 $xa1 1 $k]
        draw_rect metal1 $g1 $pt $g2 99.8
        set gc [expr {($g1 + $g2) / 2.0}]
        draw_v1 [expr {$gc-0.13}] 99.32 [expr {$gc+0.13}] 99.58
    }
    set ::ota1_pa2 [expr {([draw_gx1 $xa1 1 3] + [draw_gx2 $xa1 1 3]) / 2.0 + 0.2}]
    # ring and well
    lassign $::ota1_pring rx1 ry1 rx2 ry2
    draw_ring n $rx1 $ry1 $rx2 $ry2 0.6
    draw_rect nwell [expr {$rx1-0.18}] [expr {$ry1-0.18}] [expr {$rx2+0.18}] [expr {$ry2+0.18}]
    # tracks: foldn foldp tail (south to north); tail onto the ring sides
    draw_track $strips foldn 45.3 61.5 [expr {$x0 - 0.2}] [expr {$xd2 + 1.78}]
    draw_track $strips foldp 62.5 79.5 [expr {$x0 - 0.2}] [expr {$xd2 + 1.78}]
    draw_track $strips tail 80.5 97.2 $rx1 $rx2
    draw_sv1 [expr {$rx1+0.3}] 80.8 96.9
    draw_sv1 [expr {$rx2-0.3}] 80.8 96.9
}

# ---- CMFB: eight tgates, Cc and Cr --------------------------------------------
# Each tgate is a column: nfet (south, gate pad south) under pfet (north, gate
# pad north); its two strips run through the 3.5 um gap between them, where
# they jog out to via stacks.  Columns mirror about x = 20.665:
#   xsrtp1 xsrtp2 xsrbp1 xsrbp2 | xsrbn2 xsrbn1 xsrtn2 xsrtn1
set ::ota1_tg {
    xsrtp1 cmc crtp P1 P1B
    xsrtp2 crtp VBCM P2 P2B
    xsrbp1 OUTP crbp P1 P1B
    xsrbp2 crbp VCM P2 P2B
    xsrbn2 VCM crbn P2 P2B
    xsrbn1 crbn OUTN P1 P1B
    xsrtn2 VBCM crtn P2 P2B
    xsrtn1 crtn cmc P1 P1B
}
# gate lines (metal2): name y1 y2
set ::ota1_glines {P2 5.2 5.6 P1 6.0 6.4 P1B 13.3 13.7 P2B 14.1 14.5}

proc ota1_cmfb {} {
    set yn 7.5
    set yp 11.42
    set k 0
    array set gl {}
    foreach {n y1 y2} $::ota1_glines { set gl($n) [list $y1 $y2] }
    foreach {name a b en enb} $::ota1_tg {
        set x0 [expr {9.0 + 3.2 * $k}]
        draw_mos ${name}_n sky130_fd_pr__nfet_01v8_lvt 0.42 0.35 1 $x0 $yn {topc 0}
        draw_mos ${name}_p sky130_fd_pr__pfet_01v8_lvt 0.84 0.35 1 $x0 $yp {botc 0}
        # strips through the gap
        foreach xs [list [expr {$x0+0.03}] [expr {$x0+0.67}]] {
            draw_rect metal1 $xs $yn [expr {$xs+0.23}] [expr {$yp+0.84}]
        }
        # gate risers to their lines
        set gc [expr {$x0 + 0.465}]
        lassign $gl($en) l1 l2
        draw_rect metal1 [expr {$x0+0.31}] [expr {$l1-0.1}] [expr {$x0+0.62}] [expr {$yn-0.16}]
        draw_v1 [expr {$gc-0.13}] [expr {($l1+$l2)/2.0-0.13}] [expr {$gc+0.13}] [expr {($l1+$l2)/2.0+0.13}]
        lassign $gl($enb) l1 l2
        draw_rect metal1 [expr {$x0+0.31}] [expr {$yp+0.84+0.16}] [expr {$x0+0.62}] [expr {$l2+0.1}]
        draw_v1 [expr {$gc-0.13}] [expr {($l1+$l2)/2.0-0.13}] [expr {$gc+0.13}] [expr {($l1+$l2)/2.0+0.13}]
        incr k
    }
    foreach {n y1 y2} $::ota1_glines { draw_rect metal2 8.5 $y1 34.0 $y2 }
    # strip jogs (y 9.4..9.8) to the via stacks in the spaces
    # space s lies east of column s (s = -1: west of column 0)
    set ys 9.6
    foreach {xs xst} {
        9.145 8.2
        9.935 10.265  12.345 10.265
        13.135 13.75  15.545 14.8
        16.335 17.465 18.745 17.465
        19.535 20.665 21.945 20.665
        22.735 23.865 25.145 23.865
        25.935 26.55  28.345 27.6
        29.135 30.265 31.545 30.265
        32.335 33.13
    } {
        draw_rect metal1 [expr {min($xs,$xst)-0.115}] [expr {$ys-0.2}] [expr {max($xs,$xst)+0.115}] [expr {$ys+0.2}]
    }
    foreach xst {8.2 10.265 13.75 14.8 17.465 20.665 23.865 26.55 27.6 30.265 33.13} {
        draw_v12 $xst $ys
    }
    # taps: substrate (VSS) south, n-well (VDD) north; their metal1 runs east
    # to the straps
    draw_rect psubdiff 8.5 4.0 33.5 4.6
    draw_rect psubdiffcont 8.8 4.215 33.2 4.385
    draw_v0 8.8 4.215 33.2 4.385
    draw_rect locali 8.7 4.215 33.3 4.385
    draw_rect metal1 8.5 4.0 170.0 4.6
    draw_rect nwell 7.8 10.9 34.2 16.3
    draw_rect nsubdiff 8.5 15.2 33.5 15.8
    draw_rect nsubdiffcont 8.8 15.415 33.2 15.585
    draw_v0 8.8 15.415 33.2 15.585
    draw_rect locali 8.7 15.415 33.3 15.585
    draw_rect metal1 8.5 15.2 196.0 15.8
    # capacitors: Cr (7.07) over the tgates, Cc (10) near xtailc; the p-side
    # ones flipped so that the top plates face the centre
    draw_cap xcrp 7.07 9.5 23.5 1
    draw_cap xcrn 7.07 22.9 23.5 0
    draw_cap xccp 10 62.0 23.5 1
    draw_cap xccn 10 75.0 23.5 0
}

# ---- wiring between the blocks ----------------------------------------------
proc ota1_route {} {
    set xP $::ota1_xP
    # -- fold nets: metal3 risers mirrored about the pair's axis, each from the
    #    pair's south track to row B's foldp track, via2 onto its own tracks
    set fp [list [expr {$xP-3.0}] [expr {$xP-1.5}]]
    set fn [list [expr {$xP+1.5}] [expr {$xP+3.0}]]
    set ytop [lindex $::ota1_trB(foldp) 1]
    foreach r [list $fp $fn] { draw_rect metal3 [lindex $r 0] 45.3 [lindex $r 1] $ytop }
    set trs [list foldn 45.3 61.5 foldp 62.5 79.5 \
        foldp {*}$::ota1_trC(foldp) foldn {*}$::ota1_trC(foldn) \
        foldp {*}$::ota1_trA(foldp) foldn {*}$::ota1_trA(foldn) \
        foldp {*}$::ota1_trB(foldp) foldn {*}$::ota1_trB(foldn)]
    foreach {n y1 y2} $trs {
        set r [expr {$n eq "foldp" ? $fp : $fn}]
        set d [expr {($y2 - $y1) > 2 ? 0.5 : 0.12}]
        draw_v2 [expr {[lindex $r 0]+0.1}] [expr {$y1+$d}] [expr {[lindex $r 1]-0.1}] [expr {$y2-$d}]
    }
    # -- mid nets: risers joining the rows' mid tracks
    foreach {n xm} [list midp [expr {$xP-14.25}] midn [expr {$xP+14.25}]] {
        draw_rect metal3 [expr {$xm-0.75}] [lindex $::ota1_trA(midp) 0] [expr {$xm+0.75}] [lindex $::ota1_trB(midp) 1]
        foreach t [list $::ota1_trA($n) $::ota1_trB($n)] {
            draw_v2 [expr {$xm-0.65}] [expr {[lindex $t 0]+0.5}] [expr {$xm+0.65}] [expr {[lindex $t 1]-0.5}]
        }
    }
    # -- tail: tail device's track to the pair's over the wells' gap; xtailc's
    #    tail track up to the tail device's
    lassign $::ota1_tail xt0 xte
    draw_rect metal2 [expr {$xte - 0.5}] 80.5 [expr {[lindex $::ota1_pring 0] + 0.6}] 87.0
    lassign $::ota1_tailc xtc
    set xk [expr {$xtc + 1.0}]
    draw_rect metal3 [expr {$xk-0.35}] 48.35 [expr {$xk+0.35}] 86.55
    draw_v2 [expr {$xk-0.3}] 48.45 [expr {$xk+0.3}] 49.55
    draw_v2 [expr {$xk-0.3}] 72.5 [expr {$xk+0.3}] 86.5
    # -- drv: casp tracks -> metal3 risers -> casn tracks (extended west);
    #    probe resistors beside the risers
    lassign $::ota1_casp xc0 xc1
    set xdn [expr {$xc0 + 1.3}]
    set xdp [expr {$xc1 - 1.6}]
    set tdp $::ota1_trC(drvp); set tdn $::ota1_trC(drvn)
    draw_rect metal3 [expr {$xdn-0.6}] 55.0 [expr {$xdn+0.6}] [lindex $tdn 1]
    draw_rect metal3 [expr {$xdp-0.6}] 63.0 [expr {$xdp+0.6}] [lindex $tdp 1]
    draw_v2 [expr {$xdn-0.5}] 55.5 [expr {$xdn+0.5}] 62.0
    draw_v2 [expr {$xdp-0.5}] 63.5 [expr {$xdp+0.5}] 70.0
    set cx0 [lindex $::ota1_casn_x 0]
    draw_rect metal2 [expr {$xdn-0.7}] [lindex $tdn 0] [expr {$cx0 + 0.5}] [lindex $tdn 1]
    draw_rect metal2 [expr {$xdp-0.7}] [lindex $tdp 0] [expr {$cx0 + 0.5}] [lindex $tdp 1]
    draw_v2 [expr {$xdn-0.5}] [expr {[lindex $tdn 0]+0.12}] [expr {$xdn+0.5}] [expr {[lindex $tdn 1]-0.12}]
    draw_v2 [expr {$xdp-0.5}] [expr {[lindex $tdp 0]+0.12}] [expr {$xdp+0.5}] [expr {[lindex $tdp 1]-0.12}]
    # probe resistors: 2 x 4 um metal1, drv at the south end, OUT at the north
    set yr 104.0
    foreach {name xr xd} [list rproben [expr {$xdn - 4.0}] $xdn rprobep [expr {$xdp + 2.0}] $xdp] {
        box values [draw_um $xr] [draw_um $yr] [draw_um $xr] [draw_um $yr]
        magic::gencell sky130::sky130_fd_pr__res_generic_m1 $name w 2 l 4
        draw_rect metal1 [expr {min($xr,$xd-0.3)}] [expr {$yr-0.6}] [expr {max($xr+2.0,$xd+0.3)}] [expr {$yr+0.285}]
        draw_v12 $xd [expr {$yr-0.3}]
        draw_rect metal1 $xr [expr {$yr+4.285}] [expr {$xr+2.0}] [expr {$yr+5.3}]
        draw_v12 [expr {$xr+1.0}] [expr {$yr+5.0}]
        draw_v3 [expr {$xr+0.84}] [expr {$yr+4.84}] [expr {$xr+1.16}] [expr {$yr+5.16}]
        draw_rect metal3 [expr {$xr+0.7}] [expr {$yr+4.7}] [expr {$xr+1.3}] [expr {$yr+5.3}]
    }
    # OUT lines (metal4) to the west pins, and risers (metal3) down the west
    # edge to the CMFB
    set xrn [expr {$xdn - 3.0}]; set xrp [expr {$xdp + 3.0}]
    draw_rect metal4 [expr {$xrn-0.3}] 108.7 [expr {$xrn+0.3}] 112.0
    draw_rect metal4 0.3 110.0 [expr {$xrn+0.3}] 112.0
    draw_rect metal4 [expr {$xrp-0.3}] 108.7 [expr {$xrp+0.3}] 118.0
    draw_rect metal4 0.3 116.0 [expr {$xrp+0.3}] 118.0
    draw_v3 0.4 110.4 1.6 111.6
    draw_v3 0.4 116.4 1.6 117.6
    draw_rect metal3 2.0 110.0 3.5 112.0
    draw_rect metal3 2.5 20.0 3.5 112.0
    draw_rect metal3 2.0 116.0 5.5 118.0
    draw_rect metal3 4.5 21.2 5.5 118.0
    draw_v2 2.6 20.1 3.4 20.5
    draw_v2 4.6 21.3 5.4 21.7
    draw_rect metal2 2.5 20.0 88.0 20.6
    draw_rect metal2 4.5 21.2 62.0 21.8
    # OUT to the tgates, and to the Cc bottom plates (metal3 tabs outside the plates)
    foreach {x y1 y2} {14.8 9.6 21.7 26.55 9.6 20.5} {
        draw_rect metal3 [expr {$x-0.2}] $y1 [expr {$x+0.2}] $y2
        draw_v2 [expr {$x-0.2}] [expr {$y2-0.4}] [expr {$x+0.2}] $y2
    }
    draw_rect metal2 61.0 21.2 61.9 25.0
    draw_v2 61.1 24.2 61.8 24.9
    draw_rect metal3 60.8 24.0 62.1 25.1
    draw_rect metal2 87.0 20.0 87.9 25.0
    draw_v2 87.1 24.2 87.8 24.9
    draw_rect metal3 86.8 24.0 88.1 25.1
    # -- inputs: metal2 lines from the pair's straps to the west pins
    draw_rect metal2 0.3 98.2 [expr {$xP+0.2}] 98.8
    draw_rect metal2 0.3 99.15 $::ota1_pa2 99.75
    draw_rect metal3 0.0 94.0 2.0 98.74
    draw_v2 0.5 98.36 1.5 98.64
    draw_rect metal3 0.0 99.21 2.0 102.0
    draw_v2 0.5 99.31 1.5 99.59
    # -- CMFB nets
    # Cr: top plates over metal4 from via3 beside the tgate stacks; bottom
    # plates by metal3 risers
    # (via3 held 1.4 um below the plates: capm.11)
    draw_rect metal3 10.065 9.6 10.465 22.1
    draw_rect metal3 10.065 21.5 11.83 22.1
    draw_v3 11.33 21.6 11.73 22.0
    draw_rect metal4 11.33 21.55 11.93 25.0
    draw_rect metal3 30.065 9.6 30.465 22.1
    draw_rect metal3 29.5 21.5 30.465 22.1
    draw_v3 29.6 21.6 30.0 22.0
    draw_rect metal4 29.4 21.55 30.0 25.0
    draw_rect metal3 17.265 9.6 17.665 24.0
    draw_rect metal3 23.665 9.6 24.065 24.0
    # VBCM / VCM lines to their pins
    foreach x {13.75 27.6} {
        draw_rect metal3 [expr {$x-0.2}] 3.0 [expr {$x+0.2}] 9.6
        draw_v2 [expr {$x-0.2}] 3.06 [expr {$x+0.2}] 3.44
    }
    draw_rect metal2 13.5 3.0 68.0 3.5
    draw_rect metal3 66.0 0.0 68.0 3.5
    draw_v2 66.2 3.11 67.8 3.39
    draw_rect metal3 20.465 2.0 20.865 9.6
    draw_v2 20.465 2.06 20.865 2.44
    draw_rect metal2 20.4 2.0 62.0 2.5
    draw_rect metal3 60.0 0.0 62.0 2.5
    draw_v2 60.2 2.11 61.8 2.39
    # clocks
    foreach {pin x1 x2} {P1 34 36 P2 46 48 P1B 40 42 P2B 52 54} {
        foreach {n y1 y2} $::ota1_glines { if {$n eq $pin} break }
        draw_rect metal2 8.5 $y1 $x2 $y2
        draw_rect metal3 $x1 0.0 $x2 $y2
        draw_v2 [expr {$x1+0.2}] [expr {($y1+$y2)/2.0-0.14}] [expr {$x2-0.2}] [expr {($y1+$y2)/2.0+0.14}]
    }
    # cmc: tgate stacks -> metal4 line (south) -> riser between the Cc top
    # plates (bridged) -> xtailc's gate strap
    foreach x {8.2 33.13} {
        draw_rect metal3 [expr {$x-0.2}] 2.8 [expr {$x+0.2}] 9.6
        draw_v3 [expr {$x-0.16}] 2.84 [expr {$x+0.16}] 3.16
    }
    draw_rect metal4 7.9 2.6 75.0 3.4
    # riser 0.4+ um from both plates (met4.5b), bridged over their height
    draw_rect metal4 73.95 2.6 74.95 47.66
    draw_rect metal4 73.4 23.9 75.45 33.5
    set xs [expr {[draw_gx1 $xtc 0.5 6] + 0.23}]
    draw_v1 [expr {$xs-0.13}] 47.32 [expr {$xs+0.13}] 47.58
    draw_v2 [expr {$xs-0.14}] 47.31 [expr {$xs+0.14}] 47.59
    draw_v3 [expr {$xs-0.16}] 47.29 [expr {$xs+0.16}] 47.61
    draw_rect metal3 [expr {$xs-0.3}] 47.15 [expr {$xs+0.3}] 47.75
    draw_rect metal4 [expr {min(73.95,$xs-0.21)}] 47.0 [expr {max(74.95,$xs+0.21)}] 47.66
    # -- biases
    # VBP: bus (metal2) from its pin; risers to the tops' and the tail's straps
    draw_rect metal3 124.0 0.0 126.0 42.0
    draw_rect metal2 19.5 41.0 126.0 42.0
    draw_v2 124.2 41.1 125.8 41.9
    lassign $::ota1_tops - - ty0
    lassign $::ota1_tail - - tly0 lg1
    foreach {x yt} [list 20.0 [expr {$ty0-0.55}] [expr {$lg1+1.7}] [expr {$tly0-0.55}]] {
        draw_rect metal3 [expr {$x-0.2}] 41.0 [expr {$x+0.2}] $yt
        draw_v2 [expr {$x-0.2}] 41.2 [expr {$x+0.2}] 41.8
        draw_v12 $x $yt
        draw_rect metal1 [expr {$x-0.16}] $yt [expr {$x+0.16}] [expr {$yt+0.39}]
    }
    # VCASP
    draw_rect metal3 130.0 0.0 132.0 40.5
    lassign $::ota1_casp - - yc cg1 cg2
    set xv [expr {($cg1 + $cg2) / 2.0}]
    draw_rect metal2 [expr {$xv-0.3}] 39.5 132.0 40.5
    draw_v2 130.2 39.6 131.8 40.4
    draw_rect metal3 [expr {$xv-0.2}] 39.5 [expr {$xv+0.2}] [expr {$yc-0.55}]
    draw_v2 [expr {$xv-0.2}] 39.7 [expr {$xv+0.2}] 40.3
    draw_v12 $xv [expr {$yc-0.55}]
    draw_rect metal1 [expr {$xv-0.3}] [expr {$yc-0.75}] [expr {$xv+0.3}] [expr {$yc-0.16}]
    # VCASN: pin riser, metal2 east of the cascode row, riser on the strap's end
    draw_rect metal3 136.0 0.0 138.0 127.2
    draw_rect metal2 [expr {$::ota1_vcasn_x-0.35}] 126.4 138.0 127.2
    draw_v2 136.2 126.5 137.8 127.1
    set yc0 [expr {$::ota1_yC + 4.6}]
    draw_rect metal1 [expr {$::ota1_vcasn_x-0.32}] [expr {$yc0+0.16}] $::ota1_vcasn_x 127.3
    draw_v1 [expr {$::ota1_vcasn_x-0.29}] 126.67 [expr {$::ota1_vcasn_x-0.03}] 126.93
    # VBN: pin riser to the strap between the sink rows
    draw_rect metal3 142.0 0.0 144.0 [expr {$::ota1_vbn_y + 0.3}]
    draw_v1 142.3 [expr {$::ota1_vbn_y-0.3}] 143.7 [expr {$::ota1_vbn_y+0.3}]
    draw_v2 142.3 [expr {$::ota1_vbn_y-0.3}] 143.7 [expr {$::ota1_vbn_y+0.3}]
    # -- VSS strap: CMFB tap line, NMOS ring, sink VSS tracks
    lassign $::ota1_nring nx1 ny1 nx2 ny2
    draw_rect metal3 150.0 0.0 170.0 $ny2
    draw_v1 151.0 4.17 169.0 4.43
    draw_v2 151.0 4.16 169.0 4.44
    draw_v1 151.0 [expr {$ny1+0.17}] [expr {$nx2-0.8}] [expr {$ny1+0.43}]
    draw_v2 151.0 [expr {$ny1+0.16}] [expr {$nx2-0.8}] [expr {$ny1+0.44}]
    draw_v1 [expr {$nx2-0.43}] [expr {$ny1+0.8}] [expr {$nx2-0.17}] [expr {$ny2-0.8}]
    draw_v2 [expr {$nx2-0.44}] [expr {$ny1+0.8}] [expr {$nx2-0.16}] [expr {$ny2-0.8}]
    foreach t [list $::ota1_trA(VSS) $::ota1_trB(VSS)] {
        draw_v2 151.0 [expr {[lindex $t 0]+0.5}] 167.0 [expr {[lindex $t 1]-0.5}]
        draw_rect metal2 $nx1 [lindex $t 0] $nx2 [lindex $t 1]
        draw_sv1 [expr {$nx1+0.3}] [expr {[lindex $t 0]+0.2}] [expr {[lindex $t 1]-0.2}]
    }
    # -- VDD strap: CMFB n-tap line, metal4 over the PMOS onto the VDD track
    draw_rect metal3 176.0 0.0 196.0 95.0
    draw_v1 177.0 15.37 195.0 15.63
    draw_v2 177.0 15.36 195.0 15.64
    draw_rect metal4 7.5 88.5 196.0 95.0
    draw_v3 177.0 89.0 195.0 94.5
    foreach x {15.0 40.0 80.0} {
        draw_v2 [expr {$x-1.0}] 89.0 [expr {$x+1.0}] 95.0
        draw_v3 [expr {$x-1.0}] 89.0 [expr {$x+1.0}] 94.5
    }
}

# internal net names, for reading the extraction
proc ota1_labels {} {
    set xP $::ota1_xP
    draw_label foldp metal3 [expr {$xP-2.25}] 100.0
    draw_label foldn metal3 [expr {$xP+2.25}] 100.0
    draw_label tail metal2 [expr {$xP}] 90.0
    draw_label cmc metal4 74.5 20.0
    draw_label crtp metal3 10.265 15.0
    draw_label crbp metal3 17.465 15.0
    draw_label crtn metal3 30.265 15.0
    draw_label crbn metal3 23.865 15.0
    lassign $::ota1_casp xc0 xc1
    draw_label drvn metal3 [expr {$xc0 + 1.3}] 100.0
    draw_label drvp metal3 [expr {$xc1 - 1.6}] 100.0
    draw_label srcp metal2 20.0 84.0
    draw_label srcn metal2 20.0 75.0
    draw_label midp metal3 [expr {$xP-14.25}] 190.0
    draw_label midn metal3 [expr {$xP+14.25}] 190.0
}

proc draw_ota1 {} {
    load ota1
    box values 0 0 0 0
    ota1_nmos
    ota1_casn
    ota1_nring
    ota1_pmos
    ota1_pair
    ota1_cmfb
    ota1_route
    ota1_labels
    foreach {name idx x1 y1 x2 y2 use} $::ota1_pins {
        draw_pin $name metal3 $idx $x1 $y1 $x2 $y2 $use
    }
    draw_outline $::ota1_W $::ota1_H
    select clear
}

# ============================================================================
# int1
# ============================================================================

# ---- ports, in the schematic's order ------------------------------------------
set int1_ports {VDD VSS INP INN REFP REFN VCM VTP OUTP OUTN P1 P1B P1D P1DB P2 P2B
    P2D P2DB RP RPB RN RNB VBCM VBN VBP VCASN VCASP}

# ---- ota1 (drawn into its own cell) ------------------------------------------------
# ota1's pin plan (draw_ota1 above): lower-left at 0,0; name x1 y1 x2 y2, met3.
set int1_ota_W 200.0
set int1_ota_H 250.0
set int1_ota_pins {
    VDD   176 0 196 2
    VSS   150 0 170 2
    INP   0 100 2 102
    INN   0 94 2 96
    OUTP  0 116 2 118
    OUTN  0 110 2 112
    VCM   60 0 62 2
    VBCM  66 0 68 2
    VBN   142 0 144 2
    VBP   124 0 126 2
    VCASN 136 0 138 2
    VCASP 130 0 132 2
    P1    34 0 36 2
    P1B   40 0 42 2
    P2    46 0 48 2
    P2B   52 0 54 2
}
# draw_ota1 runs at Magic's default snap; int1 works in internal units
draw_ota1
snap internal

load int1
box values 0 0 0 0

# ---- geometry ---------------------------------------------------------------------
# Capacitor unit (generator, w = l = 15.66): boundary +-8.76 x +-8.03; top
# plate met4 x -8.365..6.905, y +-7.635; bottom-plate contact met4 x
# 8.26..8.74, y +-7.97; bottom plate met3 +-8.76 x +-8.03.
set PX 19.0                 ;# unit pitch, x
set PY 22.2                 ;# unit pitch, y (6.14 um channel between rows)
set AX 46.76                ;# array centre (its west edge at x = 0)
set AY 133.0
set UHW 8.76
set UHH 8.03
proc ucx {i} { return [expr {$::AX + $i * $::PX}] }
proc ucy {j} { return [expr {$::AY + $j * $::PY}] }

# group of each core unit, by row (top to bottom) and column (-1, 0, 1)
set int1_pattern {
     3 {Cip Cin Cip}
     2 {Cin Csn Cin}
     1 {Csp Cip Csp}
    -1 {Csn Cin Csn}
    -2 {Cip Csp Cip}
    -3 {Cin Cip Cin}
}
# top-plate net and bottom-plate net of each group
array set int1_plates {
    Csp {topp botp}  Cip {sump OUTP}
    Csn {topn botn}  Cin {sumn OUTN}
}
# Channels. The channel south of row j (between rows j and j-1) is named j.
# Each holds five met3 tracks on one grid centred in the channel, slot 0
# nearest row j: 2 x 1.27 + 5 x 0.4 + 4 x 0.4 = 6.14 um. A slot holds a net,
# a VSS shield or nothing ({}). Every top plate (met4, a quiet net: sump
# sumn topp topn) and every bottom plate (met3, a moving one: botp botn OUTP
# OUTN) of a row leaves on opposite sides, so a channel holds the tops of
# one row and the bottoms of the other, or one kind only; quiet and moving
# tracks are split by a VSS shield, and so are the p and n quiet tracks.
# Channel 2 carries sumn and topn nearest row 2, whose plates there are
# 2 x OUTN and 1 x botn, so what they add goes to Ci and Cs as 2 : 1 and
# leaves Cs/Ci alone. The south half is the mirror image with p and n
# swapped: channel 1-j is channel j reversed.
array set int1_chan {
     4 {{}   sumn VSS  sump VSS}
     3 {OUTP {}   OUTN {}   botn}
     2 {sumn topn VSS  OUTP botp}
     1 {VSS  topp sump {}   {}}
}
array set int1_pn {sump sumn sumn sump topp topn topn topp botp botn botn botp OUTP OUTN OUTN OUTP}
foreach j {4 3 2 1} {
    set m {}
    foreach n [lreverse $int1_chan($j)] {
        lappend m [expr {[info exists int1_pn($n)] ? $int1_pn($n) : $n}]
    }
    set int1_chan([expr {1 - $j}]) $m
}
# direction (n or s) of the top-plate stubs and of the bottom-plate stubs of
# each core row; the south rows are the mirror image
array set int1_dir {3 {n s} 2 {s n} 1 {s n} -1 {n s} -2 {n s} -3 {s n}}

# vertical met4 trunks east of the array, mirrored about AXIS. The axis and
# ota1's place are those of the former eight-trunk row (pitch 1.6, width 1.0),
# and so are OUTP and OUTN, whose ports sit on their trunks.
set XT0 [expr {$AX + 2*$PX + $UHW + 1.5}]
set TW 1.0
set TP 1.6
set AXIS [expr {$XT0 + 3*$TP + $TW + ($TP - $TW)/2.0}]
# west of the axis, from the axis out: net and width; VSS is a shield, so
# the quiet pair (sump topp) is fenced off from OUTP and botp
set int1_tlist {OUTP 1.0 VSS 0.35 sump 0.6 topp 0.6 VSS 0.35 botp 0.6}
set TG 0.45                 ;# gap between trunks
array set int1_tx {}
set int1_shields {}
set x [expr {$AXIS - ($TP - $TW)/2.0}]
foreach {net w} $int1_tlist {
    set x1 [expr {$x - $w}]
    set m1 [expr {2*$AXIS - $x}]; set m2 [expr {2*$AXIS - $x1}]
    if {$net eq "VSS"} {
        lappend int1_shields [list $x1 $x] [list $m1 $m2]
    } else {
        set int1_tx($net) [list $x1 $x]
        set int1_tx($int1_pn($net)) [list $m1 $m2]
    }
    set x [expr {$x1 - $TG}]
}
proc trunk_c {net} { return [expr {([lindex $::int1_tx($net) 0] + [lindex $::int1_tx($net) 1]) / 2.0}] }
proc trunk_w {net} { return [expr {[lindex $::int1_tx($net) 1] - [lindex $::int1_tx($net) 0]}] }
# tracks go down to met2 at XDROP, west of every trunk, and pass under the
# other trunks on met2 (a quarter of met3's overlap capacitance to met4)
set XDROP [expr {$x + $TG - 0.77}]

# ota1's lower-left: its input pins centred on the array's centre row
array set int1_op {}
foreach {n x1 y1 x2 y2} $int1_ota_pins { set int1_op($n) [list $x1 $y1 $x2 $y2] }
set OX [expr {$XT0 + 8*$TP - ($TP - $TW) + 2.0}]
set OY [expr {$AY - ([lindex $int1_op(INP) 1] + [lindex $int1_op(INN) 3]) / 2.0}]

# ---- capacitor array -----------------------------------------------------------
set BUSW 0.4                ;# met3 track width
set BUSP 0.8                ;# track pitch
set BUS0 1.27               ;# plate edge to slot 0 (capm.11: 1.34 from capm, 0.2 inside the plate)
set NSLOT 5                 ;# slots a channel
set TSX1 -1.03              ;# top-plate stub, x relative to the unit centre
set TSX2 -0.43
set BSX1 8.26               ;# bottom-plate stub (under the contact strip)
set BSX2 8.74
set VIA3W 0.32              ;# via3 onto a track: the kit's smallest, inside the track

# slot k (counted from the upper row) of channel c: {y1 y2}
proc track_y {c k} {
    set t [expr {[ucy $c] - $::UHH - $::BUS0 - $k * $::BUSP}]
    return [list [expr {$t - $::BUSW}] $t]
}

# west end of each track, from the stubs that land on it
array set trk_x1 {}
array set gidx {Csp 0 Cip 0 Csn 0 Cin 0}
array set gname {Csp cs%dp Cip ci%dp Csn cs%dn Cin ci%dn}
for {set j -4} {$j <= 4} {incr j} {
    for {set i -2} {$i <= 2} {incr i} {
        set x [ucx $i]; set y [ucy $j]
        set core [expr {abs($i) <= 1 && abs($j) <= 3 && $j != 0}]
        if {$core} {
            set g [lindex [dict get $int1_pattern $j] [expr {$i + 1}]]
            incr gidx($g)
            set nm x[format $gname($g) $gidx($g)]
        } else {
            set nm xdum_[expr {$i + 2}]_[expr {$j + 4}]
        }
        draw_idev $nm sky130_fd_pr__cap_mim_m3_1 {w 15.66 l 15.66} $x $y
        if {!$core} {
            # dummy: top plate tied to its own bottom plate
            draw_irect metal4 [expr {$x + 6.5}] [expr {$y - 2.0}] [expr {$x + 8.5}] [expr {$y + 2.0}]
            continue
        }
        # one met4 stub from the top plate and one from the bottom-plate
        # contact, on opposite sides; each stops at the far edge of its own
        # track, so it crosses only the slots between its row and that track
        foreach net $int1_plates($g) dir $int1_dir($j) sx1 [list $TSX1 $BSX1] sx2 [list $TSX2 $BSX2] from {7.5 7.8} {
            set s [expr {$dir eq "n" ? 1 : -1}]
            set c [expr {$s > 0 ? $j + 1 : $j}]
            set k [lsearch -exact $int1_chan($c) $net]
            if {$k < 0} { error "int1: $net of row $j has no track in channel $c" }
            # the slot counted from this unit's side of the channel
            set kk [expr {$s < 0 ? $k : $NSLOT - 1 - $k}]
            set send [expr {$UHH + $BUS0 + $kk*$BUSP + $BUSW}]
            draw_irect metal4 [expr {$x + $sx1}] [expr {$y + $s*$from}] [expr {$x + $sx2}] [expr {$y + $s*$send}]
            lassign [track_y $c $k] b1 b2
            draw_ivia via3 [expr {$x + ($sx1 + $sx2)/2.0}] [expr {($b1 + $b2)/2.0}] $VIA3W $VIA3W
            set key $c,$k
            if {![info exists trk_x1($key)] || $x + $sx1 < $trk_x1($key)} { set trk_x1($key) [expr {$x + $sx1}] }
        }
    }
}

# dummy ring and centre row tied together: met3 across the column gaps in
# rows -4, 0, 4; met4 up the outer columns across the row gaps
foreach j {-4 0 4} {
    for {set i -2} {$i < 2} {incr i} {
        draw_irect metal3 [expr {[ucx $i] + $UHW - 0.1}] [expr {[ucy $j] - 2.0}] \
            [expr {[ucx [expr {$i + 1}]] - $UHW + 0.1}] [expr {[ucy $j] + 2.0}]
    }
}
foreach i {-2 2} {
    draw_irect metal4 [expr {[ucx $i] + $TSX1}] [expr {[ucy -4]}] [expr {[ucx $i] + $TSX2}] [expr {[ucy 4]}]
}
# met4 VSS shields in the column gaps: each unit's bottom-plate contact strip
# (east edge) would otherwise face its east neighbour's top plate 1.9 um
# away, about 0.6 fF a pair. Tied by via3 to the dummy rows' met3 ties.
set CSX1 [expr {$UHW + 0.48}]
set CSX2 [expr {$CSX1 + 0.3}]
for {set i -2} {$i < 2} {incr i} {
    set x1 [expr {[ucx $i] + $CSX1}]; set x2 [expr {[ucx $i] + $CSX2}]
    draw_irect metal4 $x1 [ucy -4] $x2 [ucy 4]
    foreach j {-4 0 4} { draw_ivia via3 [expr {($x1 + $x2)/2.0}] [ucy $j] $VIA3W $VIA3W }
}

# tracks: met3 from west of their first stub to XDROP, met2 on to the net's
# trunk (via2 + via3 up into it). The VSS shields run from the west dummy
# column's met4 strap (via3 there and on the east one) and go on in met2
# under the trunks as far as their neighbours.
array set tr_top {}
array set tr_bot {}
foreach c {4 3 2 1 0 -1 -2 -3} {
    set xend 0
    foreach net $int1_chan($c) {
        if {$net ni {{} VSS}} { set xend [expr {max($xend, [trunk_c $net] + 0.3)}] }
    }
    set k 0
    foreach net $int1_chan($c) {
        lassign [track_y $c $k] b1 b2
        set ym [expr {($b1 + $b2)/2.0}]
        if {$net eq "VSS"} {
            set x1 [expr {[ucx -2] + $TSX1 - 0.3}]
            set x2 $xend
            foreach i {-2 2} { draw_ivia via3 [expr {[ucx $i] + ($TSX1 + $TSX2)/2.0}] $ym $VIA3W $VIA3W }
        } elseif {$net ne {}} {
            set x1 [expr {$trk_x1($c,$k) - 0.3}]
            set x2 [trunk_c $net]
            draw_ivia via2 $x2 $ym 0.3 0.3
            draw_ivia via3 $x2 $ym $VIA3W $VIA3W
            draw_irect metal3 [expr {$x2 - 0.3}] [expr {$ym - 0.225}] [expr {$x2 + 0.3}] [expr {$ym + 0.225}]
            if {![info exists tr_top($net)] || $b2 > $tr_top($net)} { set tr_top($net) $b2 }
            if {![info exists tr_bot($net)] || $b1 < $tr_bot($net)} { set tr_bot($net) $b1 }
        }
        if {$net ne {}} {
            draw_irect metal3 $x1 $b1 [expr {$XDROP + 0.2}] $b2
            draw_ivia via2 $XDROP $ym 0.3 0.3
            draw_irect metal2 [expr {$XDROP - 0.15}] $b1 [expr {$x2 + 0.15}] $b2
        }
        incr k
    }
}

# ---- switch row -------------------------------------------------------------------
# Control rails (met2), bottom up; a rail shared by mirror holds the p
# side's net west of AXIS and the n side's east of it.
set Y_VSS {2.0 3.0}
set Y_VDD {3.6 4.6}
array set Y_CTL {}
foreach n {P1 P2 P1D P1DB R1 R2} k {0 1 2 3 4 5} {
    set Y_CTL($n) [list [expr {5.2 + $k}] [expr {5.7 + $k}]]
}
set YDEV 18.5               ;# device centre line
# signal rails (met2), bottom up
array set Y_SIG {}
foreach n {REFP REFN VTP IN bot top sum} k {0 1 2 3 4 5 6} {
    set Y_SIG($n) [list [expr {27.0 + $k}] [expr {27.5 + $k}]]
}
proc ymid {pair} { return [expr {([lindex $pair 0] + [lindex $pair 1]) / 2.0}] }

# devices, from the axis outwards: name generator params(one finger) slot
# drain-side net, source-side net, gate rail, body
#   stv/sts/srn: one finger, the left strip is the "a" terminal
#   tgp/srp: several fingers, "a" = odd strips (drains), "b" = even strips
set int1_sw {
    sts sky130_fd_pr__nfet_01v8_lvt {w 10 l 0.15 nf 1}  0 {sum top}  P2   VSS
    stv sky130_fd_pr__nfet_01v8_lvt {w 10 l 0.15 nf 1}  1 {top VTP}  P1   VSS
    srn sky130_fd_pr__nfet_01v8     {w 8 l 0.15 nf 1}   2 {bot REFN} R2   VSS
    tgn sky130_fd_pr__nfet_01v8_lvt {w 12 l 0.35 nf 1}  3 {bot IN}   P1D  VSS
    tgp sky130_fd_pr__pfet_01v8_lvt {w 12 l 0.35 nf 2}  4 {bot IN}   P1DB VDD
    srp sky130_fd_pr__pfet_01v8_lvt {w 8.5 l 0.35 nf 4} 5 {bot REFP} R1   VDD
}
# signal rails' x extents, grown as terminals land on them
array set sig_x {}
array set ctl_x {}
proc grow {arr key x} {
    upvar #0 $arr a
    if {![info exists a($key)]} { set a($key) [list $x $x]; return }
    lassign $a($key) x1 x2
    set a($key) [list [expr {min($x1,$x)}] [expr {max($x2,$x)}]]
}
# column on met1 from y1 up to the rail RAIL (y pair), via1 on the rail
proc col_up {x w y1 pair} {
    draw_irect metal1 [expr {$x - $w/2.0}] $y1 [expr {$x + $w/2.0}] [lindex $pair 1]
    draw_ivia via1 $x [ymid $pair] 0.3 0.3
}
proc col_down {x w y1 pair} {
    draw_irect metal1 [expr {$x - $w/2.0}] [lindex $pair 0] [expr {$x + $w/2.0}] $y1
    draw_ivia via1 $x [ymid $pair] 0.3 0.3
}

foreach side {p n} {
    set s [expr {$side eq "p" ? -1 : 1}]
    foreach {nm gen par slot nets gate body} $int1_sw {
        set xd [expr {$AXIS + $s * (4.0 + 5.0 * $slot)}]
        set w [dict get $par w]; set l [dict get $par l]; set nf [dict get $par nf]
        set name x${nm}_$side
        lassign [draw_idev $name $gen [concat $par {topc 0 viagl 100 viagr 100}] $xd $YDEV] gx gy
        # signal nets of this side
        set a [lindex $nets 0]; set b [lindex $nets 1]
        if {$a in {top bot sum}} { set ka $a$side } else { set ka $a }
        if {$b in {top bot sum IN}} { set kb $b$side } else { set kb $b }
        set ringtop [expr {$YDEV + $gy + 0.085}]
        if {$nf == 1} {
            # one finger: strips at +-(l/2 + 0.03 .. + 0.26); jog out to
            # columns at +-1.1 above the guard ring. The outer column
            # (away from the axis) takes "b", the inner one "a".
            set yj [expr {$ringtop + 0.3}]
            foreach t {-1 1} {
                set e1 [expr {$l/2.0 + 0.03}]
                set sx1 [expr {$xd + $t*$e1}]; set sx2 [expr {$xd + $t*($e1 + 0.23)}]
                draw_irect metal1 $sx1 [expr {$YDEV + $w/2.0 - 0.5}] $sx2 [expr {$yj + 0.4}]
                draw_irect metal1 [expr {$xd + $t*1.3}] $yj $sx1 [expr {$yj + 0.4}]
                set net [expr {$t == $s ? $kb : $ka}]
                set rail [expr {$t == $s ? $b : $a}]
                set cx [expr {$xd + $t*1.1}]
                col_up $cx 0.4 $yj $Y_SIG($rail)
                grow sig_x $net $cx
            }
            set gsx 0.155
        } else {
            # several fingers: strips at pitch 0.64 straight up
            for {set f 0} {$f <= $nf} {incr f} {
                set cx [expr {$xd + ($f - $nf/2.0) * 0.64}]
                set rail [expr {$f % 2 ? $a : $b}]
                set net [expr {$f % 2 ? $ka : $kb}]
                col_up $cx 0.3 [expr {$YDEV + $w/2.0 - 0.5}] $Y_SIG($rail)
                grow sig_x $net $cx
            }
            set gsx [expr {($nf/2.0 - 0.5) * 0.64 + 0.155}]
        }
        # gate: strap the finger pads, one column down to the clock rail
        set gy1 [expr {$YDEV - $w/2.0 - 0.255}]
        set gy2 [expr {$YDEV - $w/2.0 - 0.005}]
        draw_irect metal1 [expr {$xd - $gsx}] $gy1 [expr {$xd + $gsx}] $gy2
        if {$gate eq "R1"} { set gnet [expr {$side eq "p" ? "RPB" : "RNB"}]
        } elseif {$gate eq "R2"} { set gnet [expr {$side eq "p" ? "RN" : "RP"}]
        } else { set gnet $gate }
        col_down $xd 0.3 $gy2 $Y_CTL($gate)
        grow ctl_x $gnet $xd
        # guard ring: its met1 side away from the axis down to VSS or VDD
        set rx [expr {$xd + $s * $gx}]
        set rail [expr {$body eq "VSS" ? $Y_VSS : $Y_VDD}]
        col_down $rx 0.3 [expr {$YDEV - $gy + 0.5}] $rail
        grow ctl_x $body $rx
    }
}

# trunks down to their signal rails; via3 + via2 onto the met2 rail
# each pair of trunks spans the same height, so p and n see equal trunk
# coupling though the switches sit south of the array
foreach {a b} {botp botn topp topn sump sumn} {
    set t [expr {max($tr_top($a), $tr_top($b))}]
    set tr_top($a) $t; set tr_top($b) $t
}
foreach net {botp topp sump botn topn sumn} {
    set r [string range $net 0 2]
    lassign $int1_tx($net) xt xt2
    set xc [trunk_c $net]
    set yr [ymid $Y_SIG($r)]
    draw_irect metal4 $xt [expr {$yr - 0.25}] $xt2 $tr_top($net)
    draw_irect metal3 [expr {$xc - 0.3}] [expr {$yr - 0.25}] [expr {$xc + 0.3}] [expr {$yr + 0.25}]
    draw_ivia via3 $xc $yr
    draw_ivia via2 $xc $yr
    grow sig_x $net $xc
}

# ---- ports ----------------------------------------------------------------------
# Each port leaves on met3 down to the south edge, pin at y 0..1.
# drop NAME from rail PAIR at x: via2 on the rail, met3 to y = 0
proc drop {name x pair {w 0.6}} {
    draw_irect metal3 [expr {$x - $w/2.0}] 0 [expr {$x + $w/2.0}] [lindex $pair 1]
    draw_ivia via2 $x [ymid $pair] 0.3 0.3
    draw_iport $::int1_ports $name metal3 [expr {$x - $w/2.0}] 0 [expr {$x + $w/2.0}] 1.0
}
set XINP [expr {$AXIS - 33.12}]
set XINN [expr {$AXIS + 33.12}]
drop INP $XINP $Y_SIG(IN);  grow sig_x INp $XINP
drop INN $XINN $Y_SIG(IN);  grow sig_x INn $XINN
drop REFP [expr {$AXIS - 1.5}] $Y_SIG(REFP); grow sig_x REFP [expr {$AXIS - 1.5}]
drop VTP $AXIS $Y_SIG(VTP);                 grow sig_x VTP $AXIS
drop REFN [expr {$AXIS + 1.5}] $Y_SIG(REFN); grow sig_x REFN [expr {$AXIS + 1.5}]
foreach {name d rail} {RN -11.52 R2  RP 11.52 R2  RPB -26.52 R1  RNB 26.52 R1
                      P1D -16.52 P1D  P1DB 16.52 P1DB} {
    set x [expr {$AXIS + $d}]
    drop $name $x $Y_CTL($rail)
    grow ctl_x $name $x
}
# ports that int1 passes on unused
draw_iport $::int1_ports P2D  metal3 [expr {$AXIS - 21.82}] 0 [expr {$AXIS - 21.22}] 1.0
draw_iport $::int1_ports P2DB metal3 [expr {$AXIS + 21.22}] 0 [expr {$AXIS + 21.82}] 1.0

# ota1's south pins straight down; P1 P2 VDD VSS also onto their rails
foreach n {VDD VSS VCM VBCM VBN VBP VCASN VCASP P1 P1B P2 P2B} {
    lassign $int1_op($n) x1 y1 x2 y2
    set x1 [expr {$OX + $x1}]; set x2 [expr {$OX + $x2}]
    draw_irect metal3 $x1 0 $x2 [expr {$OY + $y2}]
    draw_iport $::int1_ports $n metal3 $x1 0 $x2 1.0
    set xm [expr {($x1 + $x2)/2.0}]
    if {$n in {VDD VSS}} {
        set pair [expr {$n eq "VDD" ? $Y_VDD : $Y_VSS}]
        for {set x [expr {$x1 + 1.0}]} {$x < $x2 - 0.9} {set x [expr {$x + 1.0}]} {
            draw_ivia via2 $x [ymid $pair] 0.4 0.4
        }
        grow ctl_x $n $x2
    } elseif {$n in {P1 P2}} {
        draw_ivia via2 $xm [ymid $Y_CTL($n)] 0.3 0.3
        grow ctl_x $n $xm
    }
}

# dummy ring to VSS: met3 from the south-west dummy down to the VSS rail
set xd [ucx -2]
draw_irect metal3 [expr {$xd - 1.0}] [lindex $Y_VSS 0] [expr {$xd + 1.0}] [expr {[ucy -4] - 6.0}]
foreach dx {-0.5 0.5} { draw_ivia via2 [expr {$xd + $dx}] [ymid $Y_VSS] 0.4 0.4 }
grow ctl_x VSS [expr {$xd - 1.0}]

# ---- rails ----------------------------------------------------------------------
proc rail {pair xr} {
    lassign $xr x1 x2
    draw_irect metal2 [expr {$x1 - 0.4}] [lindex $pair 0] [expr {$x2 + 0.4}] [lindex $pair 1]
}
foreach n {VSS VDD} { rail [set Y_$n] $ctl_x($n) }
foreach n {P1 P2 P1D P1DB} { rail $Y_CTL($n) $ctl_x($n) }
rail $Y_CTL(R1) $ctl_x(RPB); rail $Y_CTL(R1) $ctl_x(RNB)
rail $Y_CTL(R2) $ctl_x(RN);  rail $Y_CTL(R2) $ctl_x(RP)
foreach n {REFP REFN VTP} { rail $Y_SIG($n) $sig_x($n) }
foreach side {p n} {
    foreach r {IN bot top sum} { rail $Y_SIG($r) $sig_x($r$side) }
}

# ---- trunks, ota1 connections, OUTP/OUTN ports ----------------------------------
foreach net {OUTP OUTN} {
    lassign $int1_tx($net) xt xt2
    set ytop [expr {[ucy 4] + $UHH}]
    draw_irect metal4 $xt $tr_bot($net) $xt2 $ytop
    draw_iport $::int1_ports $net metal4 $xt [expr {$ytop - 2.0}] $xt2 $ytop
}
# array nets to ota1's west pins: met2 at the pin's height under the trunks
# east of the net's own, met3 into the pin. In int1.spice ota1's INP is sumn
# and its INN is sump.
foreach {net pin} {sump INN sumn INP OUTP OUTP OUTN OUTN} {
    lassign $int1_op($pin) x1 y1 x2 y2
    set y [expr {$OY + ($y1 + $y2)/2.0}]
    set xc [trunk_c $net]
    set hw [expr {[trunk_w $net]/2.0}]
    draw_ivia via3 $xc $y $VIA3W $VIA3W
    draw_ivia via2 $xc $y 0.3 0.3
    draw_irect metal3 [expr {$xc - 0.3}] [expr {$y - 0.225}] [expr {$xc + 0.3}] [expr {$y + 0.225}]
    draw_irect metal2 [expr {$xc - 0.15}] [expr {$y - 0.2}] [expr {$OX - 0.35}] [expr {$y + 0.2}]
    draw_ivia via2 [expr {$OX - 0.5}] $y 0.3 0.3
    draw_irect metal3 [expr {$OX - 0.7}] [expr {$y - 0.5}] [expr {$OX + $x2}] [expr {$y + 0.5}]
    if {$y > $tr_top($net)} { draw_irect metal4 [expr {$xc - $hw}] $tr_top($net) [expr {$xc + $hw}] [expr {$y + 0.3}] }
    if {$y < $tr_bot($net)} { draw_irect metal4 [expr {$xc - $hw}] [expr {$y - 0.3}] [expr {$xc + $hw}] $tr_bot($net) }
}
# VSS shield trunks, over the length of the quiet trunks beside them, tied by
# a met3 strap at the centre row to its east dummy
set ysh2 [expr {max($tr_top(sump), $tr_top(topp)) + 1.0}]
set ysh1 34.0
set xs2 0
foreach sh $int1_shields {
    lassign $sh x1 x2
    draw_irect metal4 $x1 $ysh1 $x2 $ysh2
    draw_ivia via3 [expr {($x1 + $x2)/2.0}] $AY $VIA3W $VIA3W
    set xs2 [expr {max($xs2, $x2)}]
}
draw_irect metal3 [expr {[ucx 2] + $UHW - 0.1}] [expr {$AY - 0.5}] [expr {$xs2 + 0.2}] [expr {$AY + 0.5}]

# ---- ota1 ---------------------------------------------------------------------
select clear
draw_ibox $OX $OY $OX $OY
getcell ota1
identify xota
select clear

# ---- write ------------------------------------------------------------------------
# abutment box (prBoundary): lower-left 0,0, to ota1's upper-right corner
property FIXED_BBOX [list 0 0 [draw_i [expr {$OX + $int1_ota_W}]] [draw_i [expr {$OY + $int1_ota_H}]]]
file mkdir [file dirname $int1_out]
gds write $int1_out
puts "int1: wrote $int1_out"
quit -noprompt
