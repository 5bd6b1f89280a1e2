# ----------------------------------------------------------------------------
# int2.tcl  layout of int2, the second integrator (ip/int2.spice)
# ----------------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/int2.tcl
# writes build/layout/int2.gds. Only the kit's device generators, painted
# wires, vias and labels, placed by coordinates (um, lower-left at 0,0),
# with the primitives of layout/draw.tcl; int1's layout (layout/int1.tcl)
# is the model, block by block.
#
# Floorplan
#   west   the Cs2/Ci2 array: 6 units of 0.5 pF (cap_mim_m3_1, 15.66 um)
#          in 3 columns x 2 rows, the centre row and a ring around all
#          dummies (5 x 5 units, plates of every dummy tied to VSS)
#   middle eight vertical met4 trunks, one per array net, and four VSS
#          shield trunks between the quiet (sum, top) and moving ones
#   east   ota2, its INP/INN/OUTP/OUTN on its west edge facing the trunks
#   south  the switches, as in int1: p side west of the trunks' axis, n
#          side mirrored east of it, each in its own guard ring; below them
#          the clock and supply rails; every port on met3 at the south
#          edge, except OUTP and OUTN, on met4 at the north end of their
#          trunks
#
# Array pattern (core columns -1..1, rows 1 and -1; P = Ci_p, N = Ci_n,
# S = Cs_p, T = Cs_n, D = dummy):
#      P S P        each side's Cs and Ci share one centroid, so a gradient
#      D D D        leaves each side's Cs/Ci alone; the n side is the p side
#      N T N        mirrored about the centre row
# Each unit is wired as in int1: one met4 stub from the top plate into the
# channel on one side and one from the bottom-plate contact into the channel
# on the other, each stopping at its own met3 track. Quiet nets (sump sumn
# topp topn, on top plates) and moving ones (botp botn OUTP OUTN, on bottom
# plates) never share a channel; VSS tracks, trunks and met4 lines in the
# column gaps shield the one from the other.
#
# Magic adds about 22.3 fF between the plates of every unit (int1.tcl says
# why); the same on every unit, it leaves Cs/Ci alone.

source [file join [file dirname [info script]] draw.tcl]

set int2_out build/layout/int2.gds

drc off

# ============================================================================
# ota2: the second integrator's OTA as its own cell (draw_ota2)
# ============================================================================
# draw_ota2 builds cell ota2, ota1's folded cascode at 0.4 of its widths,
# with the structure of draw_ota1 in layout/int1.tcl. Units: um; the cell's
# lower-left corner is (0,0); pin plan below.
#
# Floorplan (south to north):
#   y   3..37   CMFB: Cr, Cc and the cmc-to-VDD cap (cap_mim_m3_1), eight
#               tgates, bias buses
#   y  44..89   PMOS: tops, cascodes, tail in a VDD n-well ring (west);
#               input pair in its own n-well (body = tail) and ring (east)
#   y  92..107  probe resistors, drv/OUT wiring
#   y 108..214  NMOS in a VSS substrate ring: cascodes, then the two rows
#               of folding-sink stacks
#   x  76..104  vertical bias lines and the VSS / VDD straps (south pins)

# ---- pin plan ------------------------------------------------------------------
set ::ota2_W 106.0
set ::ota2_H 216.0
set ::ota2_pins {
    VDD   1  98 0 104 2 power
    VSS   2  90 0 96 2 ground
    INP   3  0 90 2 92 signal
    INN   4  0 82 2 84 signal
    OUTP  5  0 104.5 2 106.5 signal
    OUTN  6  0 98.5 2 100.5 signal
    VCM   7  60 0 62 2 signal
    VBCM  8  66 0 68 2 signal
    VBN   9  76 0 78 2 signal
    VBP   10 86.5 0 88.5 2 signal
    VCASN 11 79.5 0 81.5 2 signal
    VCASP 12 83 0 85 2 signal
    P1    13 34 0 36 2 signal
    P1B   14 40 0 42 2 signal
    P2    15 46 0 48 2 signal
    P2B   16 52 0 54 2 signal
}

# ---- NMOS: folding-sink stacks --------------------------------------------------
# As in ota1: each stack unit is one diffusion VSS | long | mid | short |
# fold | short | mid | long | VSS (xsinkb* l=7, xsink* l=1, 45.65 um
# fingers, two of each device). Eight units in two rows, p/n by unit in ABBA
# order and mirrored between the rows (common centroid); an l=7 dummy ends
# each row; p-tap strips between the units (LU.2).
set ::ota2_ws 45.65
set ::ota2_XS 6.0
set ::ota2_yA 118.16
set ::ota2_yB [expr {118.16 + 45.65 + 1.88}]
set ::ota2_xP 67.5           ;# axis of the input pair and the NMOS cascodes
set ::ota2_TP 9.2            ;# sink track pitch
set ::ota2_TW 2.5            ;# sink track width

proc ota2_sinkrow {row y0 order} {
    set XS $::ota2_XS
    set w $::ota2_ws
    set strips {}
    set wa [draw_mos dm${row}w sky130_fd_pr__nfet_01v8 $w 7 1 $XS $y0]
    lappend strips [list [draw_sx $XS 7 0] VSS]
    set x [expr {$XS + 7.29}]
    set u 0
    foreach s $order {
        if {$u > 0} {
            # substrate tap between units (LU.2)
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
    set ::ota2_rowend [expr {$x + 7.58}]
    return [list $wa [lsort -unique -index 0 -real $strips]]
}

proc ota2_nmos {} {
    set XS $::ota2_XS
    # row A (south) p n n p; row B (north) n p p n
    lassign [ota2_sinkrow A $::ota2_yA {p n n p}] wa stripsA
    lassign [ota2_sinkrow B $::ota2_yB {n p p n}] wb stripsB
    set xe $::ota2_rowend
    # dummies: gate to their outer VSS strip, on the outer side of each row
    draw_tie $XS $::ota2_yA $wa 7 0 0 bot
    draw_tie [expr {$xe-7.58}] $::ota2_yA $wa 7 0 1 bot
    draw_tie $XS $::ota2_yB $wb 7 0 0 top
    draw_tie [expr {$xe-7.58}] $::ota2_yB $wb 7 0 1 top
    # VBN: one metal1 strap between the rows over all real gate pads
    set ya2 [expr {$::ota2_yA + $wa}]
    draw_rect metal1 [expr {$XS+7.60}] [expr {$ya2+0.16}] [expr {$xe-7.60}] [expr {$::ota2_yB-0.16}]
    set ::ota2_vbn_y [expr {($ya2 + $::ota2_yB) / 2.0}]
    # metal2 tracks over the rows: A (south to north) VSS midp foldp foldn midn;
    # B mirrored. Tracks 2.5 um at 9.2 um pitch: narrow, so that the fold
    # nets couple little to the gates (VBN), strips and mid nets beneath.
    set xa [expr {$XS - 0.5}]
    set xb [expr {$xe + 0.5}]
    set nets {VSS midp foldp foldn midn}
    set i 0
    foreach n $nets {
        set y1 [expr {$::ota2_yA + 0.3 + $i * $::ota2_TP}]
        draw_track $stripsA $n $y1 [expr {$y1 + $::ota2_TW}] $xa $xb
        set ::ota2_trA($n) [list $y1 [expr {$y1 + $::ota2_TW}]]
        incr i
    }
    set i 0
    foreach n [lreverse $nets] {
        set y1 [expr {$::ota2_yB + 0.3 + $i * $::ota2_TP}]
        draw_track $stripsB $n $y1 [expr {$y1 + $::ota2_TW}] $xa $xb
        set ::ota2_trB($n) [list $y1 [expr {$y1 + $::ota2_TW}]]
        incr i
    }
}

# ---- NMOS cascodes (xcasnp/xcasnn) and the substrate ring ---------------------
# Four fingers p n n p, grouped by device into separate diffusions, drains
# (drv) inside; an l=0.5 dummy (all VSS) at each end. Gates (VCASN) strapped
# over the top pads.
set ::ota2_yC 109.5

proc ota2_casn {} {
    set y0 $::ota2_yC
    set w 4.6
    set l 0.5
    set groups {
        dumw 1 {VSS VSS}
        xcasnp_0 1 {foldp drvp}
        xcasnn_0 2 {foldn drvn foldn}
        xcasnp_1 1 {drvp foldp}
        dume 1 {VSS VSS}
    }
    set tot 0.0
    foreach {n nf nets} $groups { set tot [expr {$tot + $nf * 0.79 + 0.29 + 0.4}] }
    set tot [expr {$tot - 0.4}]
    set x [expr {$::ota2_xP - $tot / 2.0}]
    set strips {}
    set gx1 {}; set gx2 {}
    foreach {n nf nets} $groups {
        draw_mos $n sky130_fd_pr__nfet_01v8 $w $l $nf $x $y0
        if {[string match dum* $n]} {
            draw_dummy $x $y0 $w $l bot [expr {$y0 - 1.5}]
        } else {
            set j 0
            foreach net $nets { lappend strips [list [draw_sx $x $l $j] $net]; incr j }
            lappend gx1 [draw_gx1 $x $l 0]
            lappend gx2 [draw_gx2 $x $l [expr {$nf-1}]]
        }
        set x [expr {$x + $nf * 0.79 + 0.29 + 0.4}]
    }
    set ::ota2_casn_x [list [expr {$::ota2_xP - $tot/2.0}] [expr {$::ota2_xP + $tot/2.0}]]
    # VCASN strap over the top pads, carried east to a via1 at its end
    set xs1 [lindex $gx1 0]; set xs2 [lindex $gx2 end]
    draw_rect metal1 $xs1 [expr {$y0+$w+0.16}] $xs2 [expr {$y0+$w+0.39}]
    set ::ota2_vcasn_x $xs2
    # metal2 tracks: foldp foldn drvp drvn, south to north
    set xa [expr {[lindex $::ota2_casn_x 0] - 0.2}]
    set xb [expr {[lindex $::ota2_casn_x 1] + 0.2}]
    set i 0
    foreach n {foldp foldn drvp drvn} {
        set ty1 [expr {$y0 + 0.16 + $i * 1.16}]
        draw_track $strips $n $ty1 [expr {$ty1 + 0.8}] $xa $xb
        set ::ota2_trC($n) [list $ty1 [expr {$ty1 + 0.8}]]
        incr i
    }
}

# substrate ring around the NMOS (VSS)
proc ota2_nring {} {
    set ::ota2_nring [list 3.9 [expr {$::ota2_yC - 1.8}] [expr {$::ota2_rowend + 2.1}] \
        [expr {$::ota2_yB + $::ota2_ws + 2.14}]]
    draw_ring p {*}$::ota2_nring 0.6
}

# ---- PMOS: tops, cascodes, tail in the VDD well ------------------------------
# All PMOS diffusions end at y = 86 (north); gates strapped over the south
# pads; n-tap strips between the blocks and in the middle of the tops (LU.3).
set ::ota2_yT 86.0
set ::ota2_vring {7.0 44.0 59.28 88.2}

# a row of two-finger units sharing VDD strips, with an l=L dummy at each end
# (all terminals VDD) and an n-tap strip after unit TAPAFTER (-1: none).
# Returns {x_end strips gx1 gx2}
proc ota2_prow {x0 y0 w l units tapafter} {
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

proc ota2_pmos {} {
    set yT $::ota2_yT
    lassign $::ota2_vring rx1 ry1 rx2 ry2
    # tops: p n | tap | n p, 30 um fingers, l=2, VDD sources shared
    set w 30.0
    set y0 [expr {$yT - $w}]
    set units {}
    set k 0
    foreach s {p n n p} { lappend units xtop${s}_$k src$s; incr k }
    lassign [ota2_prow 8.8 $y0 $w 2 $units 1] xe stops g1 g2
    set ::ota2_tops [list 8.8 $xe $y0 $g1 $g2]
    # tap between the tops and the cascodes
    draw_tapstrip n [expr {$xe + 0.27}] $y0 $w
    lappend stops [list [expr {$xe + 0.52}] VDD]
    # cascodes xcaspp/xcaspn: each device as two 16.6 um fingers p n n p, on
    # separate diffusions (drains inside), l=0.5 dummies (all VDD) at the ends
    set wc 16.6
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
    set ::ota2_casp [list $xc0 $xc1 $yc $cg1 $cg2]
    draw_rect metal1 $cg1 [expr {$yc-0.39}] $cg2 [expr {$yc-0.16}]
    # tap between the cascodes and the tail
    draw_tapstrip n [expr {$xc1 + 0.3}] $yc $wc
    lappend scas [list [expr {$xc1 + 0.55}] VDD]
    # tail xtail: two two-finger units, l=2, 33.3 um fingers
    set wt 33.3
    set yt [expr {$yT - $wt}]
    set xt0 [expr {$xc1 + 0.3 + 0.5 + 0.27}]
    lassign [ota2_prow $xt0 $yt $wt 2 {xtail_0 tail xtail_1 tail} -1] xte stail tg1 tg2
    set ::ota2_tail [list $xt0 $xte $yt $tg1 $tg2]
    # tail control xtailc: one four-finger device under the tail, gate cmc
    set xtc [expr {($xt0 + $xte) / 2.0 - (4 * 0.79 + 0.29) / 2.0}]
    set ytc 46.6
    draw_mos xtailc sky130_fd_pr__pfet_01v8 4.0 0.5 4 $xtc $ytc
    set stc {}
    for {set j 0} {$j <= 4} {incr j} { lappend stc [list [draw_sx $xtc 0.5 $j] [expr {$j % 2 ? "tail" : "VDD"}]] }
    set ::ota2_tailc [list $xtc [expr {$xtc + 3.45}] $ytc]
    # gate straps: VBP on the tops' and the tail's south pads, cmc on
    # xtailc's south pads
    draw_rect metal1 $g1 [expr {$y0-0.39}] $g2 [expr {$y0-0.16}]
    draw_rect metal1 $tg1 [expr {$yt-0.39}] $tg2 [expr {$yt-0.16}]
    draw_rect metal1 [draw_gx1 $xtc 0.5 0] [expr {$ytc-0.39}] [draw_gx2 $xtc 0.5 3] [expr {$ytc-0.16}]
    # ring and well
    draw_ring n $rx1 $ry1 $rx2 $ry2 0.6
    draw_rect nwell [expr {$rx1-0.18}] [expr {$ry1-0.18}] [expr {$rx2+0.18}] [expr {$ry2+0.18}]
    # metal2 tracks (south to north): drvn drvp srcn srcp VDD
    set xa [expr {8.8 - 0.2}]
    set xcb [expr {$xc1 + 0.2}]
    set all [concat $stops $scas]
    draw_track $all VDD 83.0 85.6 $rx1 $rx2
    draw_track $stail VDD 83.0 85.6 $rx1 $rx2
    draw_sv1 [expr {$rx1+0.3}] 83.3 85.3
    draw_sv1 [expr {$rx2-0.3}] 83.3 85.3
    draw_track $all srcp 79.8 82.4 $xa $xcb
    draw_track $all srcn 76.6 79.2 $xa $xcb
    draw_track $scas drvp 73.4 76.0 [expr {$xc0 - 0.2}] $xcb
    draw_track $scas drvn 70.2 72.8 [expr {$xc0 - 0.2}] $xcb
    draw_track $stail tail 60.0 82.2 [expr {$xt0 - 0.2}] [expr {$xte + 0.2}]
    # xtailc: tail (south) and VDD (north) tracks; VDD to the ring's east side
    draw_track $stc tail [expr {$ytc+0.2}] [expr {$ytc+1.8}] [expr {$xtc - 0.2}] [expr {$xtc + 3.65}]
    draw_track $stc VDD [expr {$ytc+2.2}] [expr {$ytc+3.8}] [expr {$xtc - 0.2}] $rx2
    draw_sv1 [expr {$rx2-0.3}] [expr {$ytc+2.5}] [expr {$ytc+3.5}]
}

# ---- input pair xinp/xinn in its own well (body = tail) ----------------------
# Fingers ABBA of 21 um: foldn | A | tail | B | foldp | B | tail | A | foldn,
# A = xinp (gate INP), B = xinn (gate INN); an l=1 dummy on its own
# diffusion at each end (all terminals tail).
set ::ota2_pring {61.0 63.0 74.0 89.3}
set ::ota2_py0 65.0

proc ota2_pair {} {
    set w 21.0
    set y0 $::ota2_py0
    set xP $::ota2_xP
    set x0 [expr {$xP - 9.41 / 2.0}]
    draw_mos dpw sky130_fd_pr__pfet_01v8_lvt $w 1 1 $x0 $y0
    draw_dummy $x0 $y0 $w 1 bot [expr {[lindex $::ota2_pring 1] + 0.3}]
    set xa1 [expr {$x0 + 1.58 + 0.4}]
    draw_mos xinp_0 sky130_fd_pr__pfet_01v8_lvt $w 1 1 $xa1 $y0
    draw_mos xinn_0 sky130_fd_pr__pfet_01v8_lvt $w 1 2 [expr {$xa1 + 1.29}] $y0
    draw_mos xinp_1 sky130_fd_pr__pfet_01v8_lvt $w 1 1 [expr {$xa1 + 3.87}] $y0
    set xd2 [expr {$xa1 + 5.45 + 0.4}]
    draw_mos dpe sky130_fd_pr__pfet_01v8_lvt $w 1 1 $xd2 $y0
    draw_dummy $xd2 $y0 $w 1 bot [expr {[lindex $::ota2_pring 1] + 0.3}]
    set strips {}
    foreach j {0 1 2 3 4} n {foldn tail foldp tail foldn} { lappend strips [list [draw_sx $xa1 1 $j] $n] }
    # gates
    set pt [expr {$y0 + $w + 0.16}]
    # B strap (INN) and its via to the INN line
    draw_rect metal1 [draw_gx1 $xa1 1 1] $pt [draw_gx2 $xa1 1 2] [expr {$pt+1.24}]
    draw_v1 [expr {$xP-0.13}] [expr {$pt+0.71}] [expr {$xP+0.13}] [expr {$pt+0.97}]
    # A risers (INP) and their vias to the INP line
    foreach k {0 3} {
        set g1 [draw_gx1 $xa1 1 $k]; set g2 [draw_gx2 $xa1 1 $k]
        draw_rect metal1 $g1 $pt $g2 [expr {$pt+2.14}]
        set gc [expr {($g1 + $g2) / 2.0}]
        draw_v1 [expr {$gc-0.13}] [expr {$pt+1.66}] [expr {$gc+0.13}] [expr {$pt+1.92}]
    }
    set ::ota2_pa2 [expr {([draw_gx1 $xa1 1 3] + [draw_gx2 $xa1 1 3]) / 2.0 + 0.2}]
    set ::ota2_pt $pt
    # ring and well
    lassign $::ota2_pring rx1 ry1 rx2 ry2
    draw_ring n $rx1 $ry1 $rx2 $ry2 0.6
    draw_rect nwell [expr {$rx1-0.18}] [expr {$ry1-0.18}] [expr {$rx2+0.18}] [expr {$ry2+0.18}]
    # tracks: foldn foldp tail (south to north); tail onto the ring sides
    draw_track $strips foldn 65.3 71.5 [expr {$x0 - 0.2}] [expr {$xd2 + 1.78}]
    draw_track $strips foldp 72.1 78.3 [expr {$x0 - 0.2}] [expr {$xd2 + 1.78}]
    draw_track $strips tail 78.9 85.7 $rx1 $rx2
    draw_sv1 [expr {$rx1+0.3}] 79.2 85.4
    draw_sv1 [expr {$rx2-0.3}] 79.2 85.4
}

# ---- CMFB: eight tgates, Cr, Cc and Cmcd ----------------------------------------
# The tgate columns, Cr and their wiring are ota1's (layout/int1.tcl).
set ::ota2_tg {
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
set ::ota2_glines {P2 5.2 5.6 P1 6.0 6.4 P1B 13.3 13.7 P2B 14.1 14.5}
# caps' lower-left x (y = 23.5): Cc p side flipped so that both Cc top
# plates face the cmc riser between them; Cmcd's top plate is VDD
set ::ota2_xccp 36.0
set ::ota2_xccn 46.1
set ::ota2_xcmcd 58.0
set ::ota2_cmcx [list 45.015 46.015]   ;# cmc riser (metal4), 0.48 um from both top plates

proc ota2_cmfb {} {
    set yn 7.5
    set yp 11.42
    set k 0
    array set gl {}
    foreach {n y1 y2} $::ota2_glines { set gl($n) [list $y1 $y2] }
    foreach {name a b en enb} $::ota2_tg {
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
    foreach {n y1 y2} $::ota2_glines { draw_rect metal2 8.5 $y1 34.0 $y2 }
    # strip jogs (y 9.4..9.8) to the via stacks in the spaces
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
    draw_rect metal1 8.5 4.0 96.0 4.6
    draw_rect nwell 7.8 10.9 34.2 16.3
    draw_rect nsubdiff 8.5 15.2 33.5 15.8
    draw_rect nsubdiffcont 8.8 15.415 33.2 15.585
    draw_v0 8.8 15.415 33.2 15.585
    draw_rect locali 8.7 15.415 33.3 15.585
    draw_rect metal1 8.5 15.2 104.0 15.8
    # capacitors: Cr over the tgates, Cc and Cmcd east of them
    draw_cap xcrp 7.07 9.5 23.5 1
    draw_cap xcrn 7.07 22.9 23.5 0
    draw_cap xccp 7.07 $::ota2_xccp 23.5 1
    draw_cap xccn 7.07 $::ota2_xccn 23.5 0
    draw_cap xcmcd 7.07 $::ota2_xcmcd 23.5 0
}

# ---- wiring between the blocks ----------------------------------------------
proc ota2_route {} {
    set xP $::ota2_xP
    # -- fold nets: metal3 risers mirrored about the pair's axis, each from the
    #    pair's south track to row B's foldp track, via2 onto its own tracks
    set fp [list [expr {$xP-3.0}] [expr {$xP-1.5}]]
    set fn [list [expr {$xP+1.5}] [expr {$xP+3.0}]]
    set ytop [lindex $::ota2_trB(foldp) 1]
    foreach r [list $fp $fn] { draw_rect metal3 [lindex $r 0] 65.3 [lindex $r 1] $ytop }
    set trs [list foldn 65.3 71.5 foldp 72.1 78.3 \
        foldp {*}$::ota2_trC(foldp) foldn {*}$::ota2_trC(foldn) \
        foldp {*}$::ota2_trA(foldp) foldn {*}$::ota2_trA(foldn) \
        foldp {*}$::ota2_trB(foldp) foldn {*}$::ota2_trB(foldn)]
    foreach {n y1 y2} $trs {
        set r [expr {$n eq "foldp" ? $fp : $fn}]
        set d [expr {($y2 - $y1) > 2 ? 0.5 : 0.12}]
        draw_v2 [expr {[lindex $r 0]+0.1}] [expr {$y1+$d}] [expr {[lindex $r 1]-0.1}] [expr {$y2-$d}]
    }
    # -- mid nets: risers joining the rows' mid tracks
    foreach {n xm} {midp 30.0 midn 40.0} {
        draw_rect metal3 [expr {$xm-0.75}] [lindex $::ota2_trA($n) 0] [expr {$xm+0.75}] [lindex $::ota2_trB($n) 1]
        foreach t [list $::ota2_trA($n) $::ota2_trB($n)] {
            draw_v2 [expr {$xm-0.65}] [expr {[lindex $t 0]+0.5}] [expr {$xm+0.65}] [expr {[lindex $t 1]-0.5}]
        }
    }
    # -- tail: tail device's track to the pair's over the wells' gap; xtailc's
    #    tail track up to the tail device's
    lassign $::ota2_tail xt0 xte
    draw_rect metal2 [expr {$xte - 0.5}] 78.9 [expr {[lindex $::ota2_pring 0] + 0.6}] 82.2
    lassign $::ota2_tailc xtc - ytc
    set xk [expr {$xtc + 1.0}]
    draw_rect metal3 [expr {$xk-0.35}] [expr {$ytc+0.35}] [expr {$xk+0.35}] 82.05
    draw_v2 [expr {$xk-0.3}] [expr {$ytc+0.45}] [expr {$xk+0.3}] [expr {$ytc+1.55}]
    draw_v2 [expr {$xk-0.3}] 60.5 [expr {$xk+0.3}] 81.9
    # -- drv: casp tracks -> metal3 risers -> casn tracks (extended west);
    #    probe resistors beside the risers
    lassign $::ota2_casp xc0 xc1
    set xdn [expr {$xc0 + 1.3}]
    set xdp [expr {$xc1 - 1.6}]
    set tdp $::ota2_trC(drvp); set tdn $::ota2_trC(drvn)
    draw_rect metal3 [expr {$xdn-0.6}] 70.2 [expr {$xdn+0.6}] [lindex $tdn 1]
    draw_rect metal3 [expr {$xdp-0.6}] 73.4 [expr {$xdp+0.6}] [lindex $tdp 1]
    draw_v2 [expr {$xdn-0.5}] 70.5 [expr {$xdn+0.5}] 72.5
    draw_v2 [expr {$xdp-0.5}] 73.7 [expr {$xdp+0.5}] 75.7
    set cx0 [lindex $::ota2_casn_x 0]
    draw_rect metal2 [expr {$xdn-0.7}] [lindex $tdn 0] [expr {$cx0 + 0.5}] [lindex $tdn 1]
    draw_rect metal2 [expr {$xdp-0.7}] [lindex $tdp 0] [expr {$cx0 + 0.5}] [lindex $tdp 1]
    draw_v2 [expr {$xdn-0.5}] [expr {[lindex $tdn 0]+0.12}] [expr {$xdn+0.5}] [expr {[lindex $tdn 1]-0.12}]
    draw_v2 [expr {$xdp-0.5}] [expr {[lindex $tdp 0]+0.12}] [expr {$xdp+0.5}] [expr {[lindex $tdp 1]-0.12}]
    # probe resistors: 2 x 4 um metal1, drv at the south end, OUT at the north
    set yr 92.5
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
    draw_rect metal4 [expr {$xrn-0.3}] 97.2 [expr {$xrn+0.3}] 100.5
    draw_rect metal4 0.3 98.5 [expr {$xrn+0.3}] 100.5
    draw_rect metal4 [expr {$xrp-0.3}] 97.2 [expr {$xrp+0.3}] 106.5
    draw_rect metal4 0.3 104.5 [expr {$xrp+0.3}] 106.5
    draw_v3 0.4 98.9 1.6 100.1
    draw_v3 0.4 104.9 1.6 106.1
    draw_rect metal3 2.0 98.5 3.5 100.5
    draw_rect metal3 2.5 20.0 3.5 100.5
    draw_rect metal3 2.0 104.5 5.5 106.5
    draw_rect metal3 4.5 21.2 5.5 106.5
    draw_v2 2.6 20.1 3.4 20.5
    draw_v2 4.6 21.3 5.4 21.7
    set xccn_e [expr {$::ota2_xccn + 8.93}]
    draw_rect metal2 2.5 20.0 [expr {$xccn_e + 1.0}] 20.6
    draw_rect metal2 4.5 21.2 $::ota2_xccp 21.8
    # OUT to the tgates, and to the Cc bottom plates (metal3 tabs outside the plates)
    foreach {x y1 y2} {14.8 9.6 21.7 26.55 9.6 20.5} {
        draw_rect metal3 [expr {$x-0.2}] $y1 [expr {$x+0.2}] $y2
        draw_v2 [expr {$x-0.2}] [expr {$y2-0.4}] [expr {$x+0.2}] $y2
    }
    set xa [expr {$::ota2_xccp - 1.0}]
    draw_rect metal2 $xa 21.2 [expr {$xa+0.9}] 25.0
    draw_v2 [expr {$xa+0.1}] 24.2 [expr {$xa+0.8}] 24.9
    draw_rect metal3 [expr {$xa-0.2}] 24.0 [expr {$xa+1.1}] 25.1
    set xa [expr {$xccn_e + 0.14}]
    draw_rect metal2 $xa 20.0 [expr {$xa+0.9}] 25.0
    draw_v2 [expr {$xa+0.1}] 24.2 [expr {$xa+0.8}] 24.9
    draw_rect metal3 [expr {$xa-0.2}] 24.0 [expr {$xa+1.1}] 25.1
    # -- inputs: metal2 lines from the pair's straps to the west pins
    set pt $::ota2_pt
    draw_rect metal2 0.3 [expr {$pt+0.54}] [expr {$xP+0.2}] [expr {$pt+1.14}]
    draw_rect metal2 0.3 [expr {$pt+1.49}] $::ota2_pa2 [expr {$pt+2.09}]
    draw_rect metal3 0.0 82.0 2.0 [expr {$pt+1.08}]
    draw_v2 0.5 [expr {$pt+0.70}] 1.5 [expr {$pt+0.98}]
    draw_rect metal3 0.0 [expr {$pt+1.55}] 2.0 92.0
    draw_v2 0.5 [expr {$pt+1.65}] 1.5 [expr {$pt+1.93}]
    # -- CMFB nets
    # Cr: top plates over metal4 from via3 beside the tgate stacks; bottom
    # plates by metal3 risers (via3 held 1.4 um below the plates: capm.11)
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
        foreach {n y1 y2} $::ota2_glines { if {$n eq $pin} break }
        draw_rect metal2 8.5 $y1 $x2 $y2
        draw_rect metal3 $x1 0.0 $x2 $y2
        draw_v2 [expr {$x1+0.2}] [expr {($y1+$y2)/2.0-0.14}] [expr {$x2-0.2}] [expr {($y1+$y2)/2.0+0.14}]
    }
    # cmc: tgate stacks -> metal4 line (south) -> riser between the Cc top
    # plates (bridged) -> xtailc's gate strap; the line goes on to Cmcd's
    # bottom-plate contact
    foreach x {8.2 33.13} {
        draw_rect metal3 [expr {$x-0.2}] 2.8 [expr {$x+0.2}] 9.6
        draw_v3 [expr {$x-0.16}] 2.84 [expr {$x+0.16}] 3.16
    }
    set xme [expr {$::ota2_xcmcd + 8.93 - 0.02}]
    draw_rect metal4 7.9 2.6 $xme 3.4
    draw_rect metal4 [expr {$xme - 0.48}] 2.6 $xme 23.7
    lassign $::ota2_cmcx cx1 cx2
    # riser between the plates (met4.5b), bridged over their height
    draw_rect metal4 $cx1 2.6 $cx2 [expr {$ytc-0.34}]
    draw_rect metal4 [expr {$cx1-0.55}] 23.9 [expr {$cx2+0.55}] 30.5
    set xs [expr {[draw_gx1 $xtc 0.5 2] + 0.23}]
    draw_v1 [expr {$xs-0.13}] [expr {$ytc-0.68}] [expr {$xs+0.13}] [expr {$ytc-0.42}]
    draw_v2 [expr {$xs-0.14}] [expr {$ytc-0.69}] [expr {$xs+0.14}] [expr {$ytc-0.41}]
    draw_v3 [expr {$xs-0.16}] [expr {$ytc-0.71}] [expr {$xs+0.16}] [expr {$ytc-0.39}]
    draw_rect metal3 [expr {$xs-0.3}] [expr {$ytc-0.85}] [expr {$xs+0.3}] [expr {$ytc-0.25}]
    draw_rect metal4 [expr {min($cx1,$xs-0.21)}] [expr {$ytc-1.0}] [expr {max($cx2,$xs+0.21)}] [expr {$ytc-0.34}]
    # Cmcd's top plate to VDD: metal4 stub south to the n-tap line
    set xv [expr {$::ota2_xcmcd + 2.5}]
    draw_rect metal4 [expr {$xv-0.5}] 16.6 [expr {$xv+0.5}] 24.2
    draw_v3 [expr {$xv-0.16}] 16.84 [expr {$xv+0.16}] 17.16
    draw_rect metal3 [expr {$xv-0.3}] 15.2 [expr {$xv+0.3}] 17.3
    draw_v2 [expr {$xv-0.14}] 15.36 [expr {$xv+0.14}] 15.64
    draw_v1 [expr {$xv-0.13}] 15.37 [expr {$xv+0.13}] 15.63
    # -- biases
    # VBP: bus (metal2) from its pin; risers to the tops' and the tail's straps
    draw_rect metal3 86.5 0.0 88.5 42.0
    draw_rect metal2 19.5 41.0 88.5 42.0
    draw_v2 86.7 41.1 88.3 41.9
    lassign $::ota2_tops - - ty0
    lassign $::ota2_tail - - tly0 lg1
    foreach {x yt} [list 20.0 [expr {$ty0-0.55}] [expr {$lg1+1.7}] [expr {$tly0-0.55}]] {
        draw_rect metal3 [expr {$x-0.2}] 41.0 [expr {$x+0.2}] $yt
        draw_v2 [expr {$x-0.2}] 41.2 [expr {$x+0.2}] 41.8
        draw_v12 $x $yt
        draw_rect metal1 [expr {$x-0.16}] $yt [expr {$x+0.16}] [expr {$yt+0.39}]
    }
    # VCASP
    draw_rect metal3 83.0 0.0 85.0 40.5
    lassign $::ota2_casp - - yc cg1 cg2
    set xv [expr {($cg1 + $cg2) / 2.0}]
    draw_rect metal2 [expr {$xv-0.3}] 39.5 85.0 40.5
    draw_v2 83.2 39.6 84.8 40.4
    draw_rect metal3 [expr {$xv-0.2}] 39.5 [expr {$xv+0.2}] [expr {$yc-0.55}]
    draw_v2 [expr {$xv-0.2}] 39.7 [expr {$xv+0.2}] 40.3
    draw_v12 $xv [expr {$yc-0.55}]
    draw_rect metal1 [expr {$xv-0.3}] [expr {$yc-0.75}] [expr {$xv+0.3}] [expr {$yc-0.16}]
    # VCASN: pin riser, metal2 east of the cascode row, riser on the strap's end
    set yc0 [expr {$::ota2_yC + 4.6}]
    set yv [expr {$yc0 + 1.2}]
    draw_rect metal3 79.5 0.0 81.5 [expr {$yv+0.4}]
    draw_rect metal2 [expr {$::ota2_vcasn_x-0.35}] [expr {$yv-0.4}] 81.5 [expr {$yv+0.4}]
    draw_v2 79.7 [expr {$yv-0.3}] 81.3 [expr {$yv+0.3}]
    draw_rect metal1 [expr {$::ota2_vcasn_x-0.32}] [expr {$yc0+0.16}] $::ota2_vcasn_x [expr {$yv+0.5}]
    draw_v1 [expr {$::ota2_vcasn_x-0.29}] [expr {$yv-0.13}] [expr {$::ota2_vcasn_x-0.03}] [expr {$yv+0.13}]
    # VBN: pin riser to the strap between the sink rows
    draw_rect metal3 76.0 0.0 78.0 [expr {$::ota2_vbn_y + 0.3}]
    draw_v1 76.3 [expr {$::ota2_vbn_y-0.3}] 77.7 [expr {$::ota2_vbn_y+0.3}]
    draw_v2 76.3 [expr {$::ota2_vbn_y-0.3}] 77.7 [expr {$::ota2_vbn_y+0.3}]
    # -- VSS strap: CMFB tap line, NMOS ring, sink VSS tracks
    lassign $::ota2_nring nx1 ny1 nx2 ny2
    draw_rect metal3 90.0 0.0 96.0 $ny2
    draw_v1 91.0 4.17 95.0 4.43
    draw_v2 91.0 4.16 95.0 4.44
    draw_v1 91.0 [expr {$ny1+0.17}] [expr {$nx2-0.8}] [expr {$ny1+0.43}]
    draw_v2 91.0 [expr {$ny1+0.16}] [expr {$nx2-0.8}] [expr {$ny1+0.44}]
    draw_v1 [expr {$nx2-0.43}] [expr {$ny1+0.8}] [expr {$nx2-0.17}] [expr {$ny2-0.8}]
    draw_v2 [expr {$nx2-0.44}] [expr {$ny1+0.8}] [expr {$nx2-0.16}] [expr {$ny2-0.8}]
    foreach t [list $::ota2_trA(VSS) $::ota2_trB(VSS)] {
        draw_v2 91.0 [expr {[lindex $t 0]+0.5}] 93.5 [expr {[lindex $t 1]-0.5}]
        draw_rect metal2 $nx1 [lindex $t 0] $nx2 [lindex $t 1]
        draw_sv1 [expr {$nx1+0.3}] [expr {[lindex $t 0]+0.2}] [expr {[lindex $t 1]-0.2}]
    }
    # -- VDD strap: CMFB n-tap line, metal4 over the PMOS onto the VDD track
    draw_rect metal3 98.0 0.0 104.0 85.6
    draw_v1 99.0 15.37 103.0 15.63
    draw_v2 99.0 15.36 103.0 15.64
    draw_rect metal4 7.5 83.0 104.0 85.6
    draw_v3 99.0 83.5 103.0 85.1
    foreach x {15.0 30.0 52.0} {
        draw_v2 [expr {$x-1.0}] 83.5 [expr {$x+1.0}] 85.1
        draw_v3 [expr {$x-1.0}] 83.5 [expr {$x+1.0}] 85.1
    }
}

# internal net names, for reading the extraction
proc ota2_labels {} {
    set xP $::ota2_xP
    draw_label foldp metal3 [expr {$xP-2.25}] 95.0
    draw_label foldn metal3 [expr {$xP+2.25}] 95.0
    draw_label tail metal2 [expr {$xP}] 82.0
    draw_label cmc metal4 [expr {([lindex $::ota2_cmcx 0] + [lindex $::ota2_cmcx 1]) / 2.0}] 15.0
    draw_label crtp metal3 10.265 15.0
    draw_label crbp metal3 17.465 15.0
    draw_label crtn metal3 30.265 15.0
    draw_label crbn metal3 23.865 15.0
    lassign $::ota2_casp xc0 xc1
    draw_label drvn metal3 [expr {$xc0 + 1.3}] 95.0
    draw_label drvp metal3 [expr {$xc1 - 1.6}] 95.0
    draw_label srcp metal2 20.0 81.0
    draw_label srcn metal2 20.0 78.0
    draw_label midp metal3 30.0 170.0
    draw_label midn metal3 40.0 170.0
}

proc draw_ota2 {} {
    load ota2
    box values 0 0 0 0
    ota2_nmos
    ota2_casn
    ota2_nring
    ota2_pmos
    ota2_pair
    ota2_cmfb
    ota2_route
    ota2_labels
    foreach {name idx x1 y1 x2 y2 use} $::ota2_pins {
        draw_pin $name metal3 $idx $x1 $y1 $x2 $y2 $use
    }
    draw_outline $::ota2_W $::ota2_H
    select clear
}

# ============================================================================
# int2
# ============================================================================

# ---- ports, in the schematic's order ------------------------------------------
set int2_ports {VDD VSS INP INN REFP REFN VCM VTP OUTP OUTN P1 P1B P1D P1DB P2 P2B
    P2D P2DB RP RPB RN RNB VBCM VBN VBP VCASN VCASP}

# ---- ota2 (drawn into its own cell) ------------------------------------------------
# ota2's pin plan (draw_ota2 above): lower-left at 0,0; name x1 y1 x2 y2, met3.
set int2_ota_W $::ota2_W
set int2_ota_H $::ota2_H
set int2_ota_pins {
    VDD   98 0 104 2
    VSS   90 0 96 2
    INP   0 90 2 92
    INN   0 82 2 84
    OUTP  0 104.5 2 106.5
    OUTN  0 98.5 2 100.5
    VCM   60 0 62 2
    VBCM  66 0 68 2
    VBN   76 0 78 2
    VBP   86.5 0 88.5 2
    VCASN 79.5 0 81.5 2
    VCASP 83 0 85 2
    P1    34 0 36 2
    P1B   40 0 42 2
    P2    46 0 48 2
    P2B   52 0 54 2
}
# draw_ota2 runs at Magic's default snap; int2 works in internal units
draw_ota2
snap internal

load int2
box values 0 0 0 0

# ---- geometry ---------------------------------------------------------------------
# Capacitor unit (generator, w = l = 15.66): boundary +-8.76 x +-8.03; top
# plate met4 x -8.365..6.905, y +-7.635; bottom-plate contact met4 x
# 8.26..8.74, y +-7.97; bottom plate met3 +-8.76 x +-8.03.
set PX 19.0                 ;# unit pitch, x
set PY 22.2                 ;# unit pitch, y (6.14 um channel between rows)
set AX 46.76                ;# array centre (its west edge at x = 0)
set AY 122.0                ;# ota2 (its pins) then sits at y = 35, over the switches
set UHW 8.76
set UHH 8.03
proc ucx {i} { return [expr {$::AX + $i * $::PX}] }
proc ucy {j} { return [expr {$::AY + $j * $::PY}] }

# group of each core unit, by row (top to bottom) and column (-1, 0, 1)
set int2_pattern {
     1 {Cip Csp Cip}
    -1 {Cin Csn Cin}
}
# top-plate net and bottom-plate net of each group
array set int2_plates {
    Csp {topp botp}  Cip {sump OUTP}
    Csn {topn botn}  Cin {sumn OUTN}
}
# Channels. The channel south of row j (between rows j and j-1) is named j.
# Each holds five met3 tracks on one grid centred in the channel, slot 0
# nearest row j: 2 x 1.27 + 5 x 0.4 + 4 x 0.4 = 6.14 um. A slot holds a net,
# a VSS shield or nothing ({}). Row 1's top plates (met4, the quiet nets
# sump topp) leave north into channel 2, its bottom plates (met3, the
# moving nets OUTP botp) south into channel 1, so no channel holds a quiet
# and a moving track; channel 2's VSS shield faces row 1's bottom plates.
# The south half is the mirror image with p and n swapped: channel 1-j is
# channel j reversed.
array set int2_chan {
     2 {{}   sump {}   topp VSS}
     1 {OUTP {}   botp {}   {}}
}
array set int2_pn {sump sumn sumn sump topp topn topn topp botp botn botn botp OUTP OUTN OUTN OUTP}
foreach j {2 1} {
    set m {}
    foreach n [lreverse $int2_chan($j)] {
        lappend m [expr {[info exists int2_pn($n)] ? $int2_pn($n) : $n}]
    }
    set int2_chan([expr {1 - $j}]) $m
}
# direction (n or s) of the top-plate stubs and of the bottom-plate stubs of
# each core row; the south rows are the mirror image
array set int2_dir {1 {n s} -1 {s n}}

# vertical met4 trunks east of the array, mirrored about AXIS. The axis and
# ota2's place are those of the former eight-trunk row (pitch 1.6, width 1.0),
# and so are OUTP and OUTN, whose ports sit on their trunks.
set XT0 [expr {$AX + 2*$PX + $UHW + 1.5}]
set TW 1.0
set TP 1.6
set AXIS [expr {$XT0 + 3*$TP + $TW + ($TP - $TW)/2.0}]
# west of the axis, from the axis out: net and width; VSS is a shield, so
# the quiet pair (sump topp) is fenced off from OUTP and botp
set int2_tlist {OUTP 1.0 VSS 0.35 sump 0.6 topp 0.6 VSS 0.35 botp 0.6}
set TG 0.45                 ;# gap between trunks
array set int2_tx {}
set int2_shields {}
set x [expr {$AXIS - ($TP - $TW)/2.0}]
foreach {net w} $int2_tlist {
    set x1 [expr {$x - $w}]
    set m1 [expr {2*$AXIS - $x}]; set m2 [expr {2*$AXIS - $x1}]
    if {$net eq "VSS"} {
        lappend int2_shields [list $x1 $x] [list $m1 $m2]
    } else {
        set int2_tx($net) [list $x1 $x]
        set int2_tx($int2_pn($net)) [list $m1 $m2]
    }
    set x [expr {$x1 - $TG}]
}
proc trunk_c {net} { return [expr {([lindex $::int2_tx($net) 0] + [lindex $::int2_tx($net) 1]) / 2.0}] }
proc trunk_w {net} { return [expr {[lindex $::int2_tx($net) 1] - [lindex $::int2_tx($net) 0]}] }
# tracks go down to met2 at XDROP, west of every trunk, and pass under the
# other trunks on met2 (a quarter of met3's overlap capacitance to met4)
set XDROP [expr {$x + $TG - 0.77}]

# ota2's lower-left: its input pins centred on the array's centre row
array set int2_op {}
foreach {n x1 y1 x2 y2} $int2_ota_pins { set int2_op($n) [list $x1 $y1 $x2 $y2] }
set OX [expr {$XT0 + 8*$TP - ($TP - $TW) + 2.0}]
set OY [expr {$AY - ([lindex $int2_op(INP) 1] + [lindex $int2_op(INN) 3]) / 2.0}]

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
for {set j -2} {$j <= 2} {incr j} {
    for {set i -2} {$i <= 2} {incr i} {
        set x [ucx $i]; set y [ucy $j]
        set core [expr {abs($i) <= 1 && abs($j) <= 1 && $j != 0}]
        if {$core} {
            set g [lindex [dict get $int2_pattern $j] [expr {$i + 1}]]
            incr gidx($g)
            set nm x[format $gname($g) $gidx($g)]
        } else {
            set nm xdum_[expr {$i + 2}]_[expr {$j + 2}]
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
        foreach net $int2_plates($g) dir $int2_dir($j) sx1 [list $TSX1 $BSX1] sx2 [list $TSX2 $BSX2] from {7.5 7.8} {
            set s [expr {$dir eq "n" ? 1 : -1}]
            set c [expr {$s > 0 ? $j + 1 : $j}]
            set k [lsearch -exact $int2_chan($c) $net]
            if {$k < 0} { error "int2: $net of row $j has no track in channel $c" }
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
# rows -2, 0, 2; met4 up the outer columns across the row gaps
foreach j {-2 0 2} {
    for {set i -2} {$i < 2} {incr i} {
        draw_irect metal3 [expr {[ucx $i] + $UHW - 0.1}] [expr {[ucy $j] - 2.0}] \
            [expr {[ucx [expr {$i + 1}]] - $UHW + 0.1}] [expr {[ucy $j] + 2.0}]
    }
}
foreach i {-2 2} {
    draw_irect metal4 [expr {[ucx $i] + $TSX1}] [expr {[ucy -2]}] [expr {[ucx $i] + $TSX2}] [expr {[ucy 2]}]
}
# met4 VSS shields in the column gaps: each unit's bottom-plate contact strip
# (east edge) would otherwise face its east neighbour's top plate 1.9 um
# away, about 0.6 fF a pair. Tied by via3 to the dummy rows' met3 ties.
set CSX1 [expr {$UHW + 0.48}]
set CSX2 [expr {$CSX1 + 0.3}]
for {set i -2} {$i < 2} {incr i} {
    set x1 [expr {[ucx $i] + $CSX1}]; set x2 [expr {[ucx $i] + $CSX2}]
    draw_irect metal4 $x1 [ucy -2] $x2 [ucy 2]
    foreach j {-2 0 2} { draw_ivia via3 [expr {($x1 + $x2)/2.0}] [ucy $j] $VIA3W $VIA3W }
}

# tracks: met3 from west of their first stub to XDROP, met2 on to the net's
# trunk (via2 + via3 up into it). The VSS shields run from the west dummy
# column's met4 strap (via3 there and on the east one) and go on in met2
# under the trunks as far as their neighbours.
array set tr_top {}
array set tr_bot {}
foreach c {2 1 0 -1} {
    set xend 0
    foreach net $int2_chan($c) {
        if {$net ni {{} VSS}} { set xend [expr {max($xend, [trunk_c $net] + 0.3)}] }
    }
    set k 0
    foreach net $int2_chan($c) {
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
set int2_sw {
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
    foreach {nm gen par slot nets gate body} $int2_sw {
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
    lassign $int2_tx($net) xt xt2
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
    draw_iport $::int2_ports $name metal3 [expr {$x - $w/2.0}] 0 [expr {$x + $w/2.0}] 1.0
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
# ports that int2 passes on unused
draw_iport $::int2_ports P2D  metal3 [expr {$AXIS - 21.82}] 0 [expr {$AXIS - 21.22}] 1.0
draw_iport $::int2_ports P2DB metal3 [expr {$AXIS + 21.22}] 0 [expr {$AXIS + 21.82}] 1.0

# ota2's south pins straight down; P1 P2 VDD VSS also onto their rails
foreach n {VDD VSS VCM VBCM VBN VBP VCASN VCASP P1 P1B P2 P2B} {
    lassign $int2_op($n) x1 y1 x2 y2
    set x1 [expr {$OX + $x1}]; set x2 [expr {$OX + $x2}]
    draw_irect metal3 $x1 0 $x2 [expr {$OY + $y2}]
    draw_iport $::int2_ports $n metal3 $x1 0 $x2 1.0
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
draw_irect metal3 [expr {$xd - 1.0}] [lindex $Y_VSS 0] [expr {$xd + 1.0}] [expr {[ucy -2] - 6.0}]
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

# ---- trunks, ota2 connections, OUTP/OUTN ports ----------------------------------
foreach net {OUTP OUTN} {
    lassign $int2_tx($net) xt xt2
    set ytop [expr {[ucy 2] + $UHH}]
    draw_irect metal4 $xt $tr_bot($net) $xt2 $ytop
    draw_iport $::int2_ports $net metal4 $xt [expr {$ytop - 2.0}] $xt2 $ytop
}
# array nets to ota2's west pins: met2 at the pin's height under the trunks
# east of the net's own, met3 into the pin. In int2.spice ota2's INP is sumn
# and its INN is sump.
foreach {net pin} {sump INN sumn INP OUTP OUTP OUTN OUTN} {
    lassign $int2_op($pin) x1 y1 x2 y2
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
foreach sh $int2_shields {
    lassign $sh x1 x2
    draw_irect metal4 $x1 $ysh1 $x2 $ysh2
    draw_ivia via3 [expr {($x1 + $x2)/2.0}] $AY $VIA3W $VIA3W
    set xs2 [expr {max($xs2, $x2)}]
}
draw_irect metal3 [expr {[ucx 2] + $UHW - 0.1}] [expr {$AY - 0.5}] [expr {$xs2 + 0.2}] [expr {$AY + 0.5}]

# ---- net labels ----------------------------------------------------------------
# the array nets keep their names in the flat extraction (benches probe sump
# and sumn)
foreach net {sump sumn topp topn botp botn} {
    draw_ibox [trunk_c $net] [expr {$tr_top($net) - 1.0}] [trunk_c $net] [expr {$tr_top($net) - 1.0}]
    label $net c metal4
}

# ---- ota2 ---------------------------------------------------------------------
select clear
draw_ibox $OX $OY $OX $OY
getcell ota2
identify xota
select clear

# ---- write ------------------------------------------------------------------------
# abutment box (prBoundary): lower-left 0,0, to ota2's upper-right corner
property FIXED_BBOX [list 0 0 [draw_i [expr {$OX + $int2_ota_W}]] [draw_i [expr {$OY + $int2_ota_H}]]]
file mkdir [file dirname $int2_out]
gds write $int2_out
puts "int2: wrote $int2_out"
quit -noprompt
