# ----------------------------------------------------------------------------
# comp.tcl  layout of comp, the StrongARM comparator (ip/comp.spice)
# ----------------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/comp.tcl
# writes build/layout/comp.gds. Only the kit's device generators, painted
# wires, vias and labels, placed by coordinates (um, lower-left at 0,0),
# with the primitives of layout/draw.tcl.
#
# The block is mirror-symmetric about the vertical axis x = XC: side 1
# (INP, n1, o1, s1, D) west, side 2 east. Floorplan, south to north:
#   y  0..16.2  core NMOS in a substrate ring: the tail xm0 on the axis,
#               the VSS/INP/STROBE/INN/VSS lines, the input pair, a VSS
#               line, the latch pair
#   y 16.9..23  core PMOS in an n-well ring: xm5/xm6, xm7..xm10
#   y 22.5..27  buffer and SR-latch PMOS in an n-well ring
#   y 28.1..33  buffer and SR-latch NMOS in a substrate ring
# The ring sides that face the other device type carry li only, so the gate
# lines cross them in metal1.
#
# Input pair xm1/xm2: four two-finger groups ABBA (A = xm1), 3.5 um fingers,
# drains inside each group and tails shared, an l=1 dummy (all VSS) at each
# end: common centroid on the axis. n1 and n2 each get a drain band over the
# pair of the full pair width, and the tail band lies between them.
# Latch pairs xm3/xm4 and xm5/xm6: one finger each, drain (o1, o2) on the
# inner strip, mirror images with a dummy outside each. o1 and o2 cross to
# the other side's gates on metal3 with equal lengths, 1.7 um apart, and a
# VSS (metal2) and a VDD (metal3) shield run between their lines on the
# axis: the coupling between o1 and o2 slows the decision most.

source [file join [file dirname [info script]] draw.tcl]

set comp_out build/layout/comp.gds
set XC 9.5
set comp_W 19.0
set comp_H 33.1

drc off
load comp

# ---- mirrored drawing --------------------------------------------------------
# u is the distance west of the axis; the east copy sits at the same distance
# east of it
proc xw {u} { return [expr {$::XC - $u}] }
proc xe {u} { return [expr {$::XC + $u}] }

proc mrect {layer u1 y1 u2 y2} {
    draw_rect $layer [xw $u1] $y1 [xw $u2] $y2
    draw_rect $layer [xe $u1] $y1 [xe $u2] $y2
}

# via1, via2 and the two stacked, centred at u (both sides) and y
proc v1at {x y} { draw_v1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}] }
proc v2at {x y} { draw_v2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}] }
proc mv1 {u y} { v1at [xw $u] $y; v1at [xe $u] $y }
proc mv2 {u y} { v2at [xw $u] $y; v2at [xe $u] $y }
proc mv12 {u y} { draw_v12 [xw $u] $y; draw_v12 [xe $u] $y }

# a device and its mirror image: NAMES {west east}, diffusion from u_out
# (outer edge) inwards; width nf*(l+0.29)+0.29
proc mmos {names dev w l nf uo y0 {extra {}}} {
    set wd [expr {$nf * ($l + 0.29) + 0.29}]
    draw_mos [lindex $names 0] $dev $w $l $nf [xw $uo] $y0 $extra
    draw_mos [lindex $names 1] $dev $w $l $nf [xe [expr {$uo - $wd}]] $y0 $extra
}

# a tap ring (as draw_ring) whose sides listed in BARE (s, n) carry li only,
# for gate lines to cross in metal1
proc comp_ring {kind x1 y1 x2 y2 wd bare} {
    if {$kind eq "p"} { set d psubdiff; set c psubdiffcont } else { set d nsubdiff; set c nsubdiffcont }
    set i1 [expr {$x1+$wd}]; set i2 [expr {$x2-$wd}]; set j1 [expr {$y1+$wd}]; set j2 [expr {$y2-$wd}]
    set h [expr {$wd/2.0}]
    foreach side {s n w e} r [list [list $x1 $y1 $x2 $j1] [list $x1 $j2 $x2 $y2] [list $x1 $y1 $i1 $y2] [list $i2 $y1 $x2 $y2]] {
        draw_rect $d {*}$r
        draw_rect locali {*}$r
        if {$side ni $bare} { draw_rect metal1 {*}$r }
    }
    foreach side {s n} cy [list [expr {$y1+$h}] [expr {$y2-$h}]] {
        set r [list [expr {$x1+0.4}] [expr {$cy-0.085}] [expr {$x2-0.4}] [expr {$cy+0.085}]]
        draw_rect $c {*}$r
        if {$side ni $bare} { draw_rect viali {*}$r }
    }
    foreach cx [list [expr {$x1+$h}] [expr {$x2-$h}]] {
        set r [list [expr {$cx-0.085}] [expr {$y1+0.6}] [expr {$cx+0.085}] [expr {$y2-0.6}]]
        draw_rect $c {*}$r
        draw_rect viali {*}$r
    }
}

# ============================================================================
# core NMOS: tail, input pair, latch pair (substrate ring y 0..14.3)
# ============================================================================
set NR_U 8.3                  ;# ring's outer half width
comp_ring p [xw $NR_U] 0.0 [xe $NR_U] 16.2 0.6 {n}

# ---- tail xm0: two single fingers of 2 um either side of the axis ------------
# (the kit staggers the gate contacts of several 0.15 um fingers), outer
# strips VSS, inner strips tail
set Y0 1.2
mmos {xm0_0 xm0_1} sky130_fd_pr__nfet_01v8 2 0.15 1 0.93 $Y0 {botc 0}
# VSS strips down to the ring
mrect metal1 0.67 0.3 0.9 [expr {$Y0 + 0.5}]
# tail strips joined on metal2, up to metal3 on the axis
mv1 0.345 [expr {$Y0 + 1.0}]
draw_rect metal2 [xw 0.475] [expr {$Y0+0.81}] [xe 0.475] [expr {$Y0+1.19}]
v2at $XC [expr {$Y0 + 1.0}]
# gate pads strapped, one riser to the STROBE line
draw_rect metal1 [xw 0.71] [expr {$Y0+2.16}] [xe 0.71] [expr {$Y0+2.39}]
draw_rect metal1 [xw 0.16] [expr {$Y0+2.16}] [xe 0.16] 5.69
v1at $XC 5.5

# ---- lines under the pair (metal2): VSS INP STROBE INN VSS -------------------
# INP and INN each between STROBE and a VSS line, so both inputs see the same
set YINP 4.8
set YINN 6.2
set SX 8.8                    ;# STROBE risers (metal3), both sides
draw_rect metal2 [xw [expr {$SX+0.2}]] 5.3 [xe [expr {$SX+0.2}]] 5.7
mv2 $SX 5.5
mrect metal3 [expr {$SX-0.2}] 0.0 [expr {$SX+0.2}] 18.18
# VSS lines, also one above the pair at the same distance from the n1 band
# as the lower one from the n2 band; each onto the ring's sides
foreach y {4.1 6.9 12.0} {
    draw_rect metal2 [xw 8.13] [expr {$y-0.2}] [xe 8.13] [expr {$y+0.2}]
    mv1 8.0 $y
}

# ---- input pair: groups A B B A, fingers 3.5 x 1 -----------------------------
set YP 7.7
set PW 3.5
set PX0 [xw 5.305]
foreach g {0 1 2 3} name {xm1_0 xm2_0 xm2_1 xm1_1} {
    draw_mos $name sky130_fd_pr__nfet_01v8_lvt $PW 1 2 [expr {$PX0 + 2.58*$g}] $YP
}
# dummies on their own diffusion, every terminal on the ring (VSS)
draw_mos xdp_w sky130_fd_pr__nfet_01v8_lvt $PW 1 1 [xw 7.285] $YP
draw_mos xdp_e sky130_fd_pr__nfet_01v8_lvt $PW 1 1 [xe 5.705] $YP
mrect metal1 [expr {$NR_U-0.55}] [expr {$YP-0.39}] 5.735 [expr {$YP+$PW}]
# strips: tail on the even ones, n1 on 1 and 7, n2 on 3 and 5
set pstrips {}
foreach j {0 1 2 3 4 5 6 7 8} n {tail n1 tail n2 tail n2 tail n1 tail} {
    lappend pstrips [list [expr {$PX0 + 0.145 + 1.29*$j}] $n]
}
# bands: n2 (south), tail, n1 (north), each over the whole pair
draw_track $pstrips n2   [expr {$YP+0.15}] [expr {$YP+0.95}] [xw 5.4] [xe 5.4]
draw_track $pstrips tail [expr {$YP+1.35}] [expr {$YP+2.15}] [xw 5.4] [xe 5.4]
draw_track $pstrips n1   [expr {$YP+2.55}] [expr {$YP+3.35}] [xw 5.4] [xe 5.4]
# tail: metal3 on the axis from xm0 to the tail band, on over the n1 band as
# it passes over the n2 band
draw_rect metal3 [expr {$XC-0.2}] [expr {$Y0+0.8}] [expr {$XC+0.2}] [expr {$YP+3.35}]
v2at $XC [expr {$YP+1.75}]
# gates: pads at both ends of each group strapped, so the n1 band (north)
# sees the gate straps as the n2 band (south) does; a riser from the group's
# middle to INP (groups 0, 3) or INN (groups 1, 2), every riser down to the
# INP line so that each input crosses the other's line alike
foreach g {0 1 2 3} line [list $YINP $YINN $YINN $YINP] {
    set xg [expr {$PX0 + 2.58*$g}]
    draw_rect metal1 [expr {$xg+0.31}] [expr {$YP-0.39}] [expr {$xg+2.56}] [expr {$YP-0.16}]
    draw_rect metal1 [expr {$xg+0.31}] [expr {$YP+$PW+0.16}] [expr {$xg+2.56}] [expr {$YP+$PW+0.39}]
    set xr [expr {$xg + 1.435}]
    draw_rect metal1 [expr {$xr-0.16}] [expr {$YINP-0.19}] [expr {$xr+0.16}] [expr {$YP-0.16}]
    v1at $xr $line
}
# INP from the west edge to group 3, INN from group 0 to the east edge
draw_rect metal2 0.0 [expr {$YINP-0.2}] [xe 4.07] [expr {$YINP+0.2}]
draw_rect metal2 [xw 4.07] [expr {$YINN-0.2}] $comp_W [expr {$YINN+0.2}]

# ---- latch NMOS xm3 (west) / xm4 (east): one finger, 2 x 0.3 ------------------
# inner strip drain (o1 / o2) at u 0.6, outer strip source (n1 / n2) at 1.19,
# gate pad north at u 0.75..1.04
set YL 12.7
mmos {xm3 xm4} sky130_fd_pr__nfet_01v8 2 0.3 1 1.335 $YL {botc 0}
mmos {xdl_w xdl_e} sky130_fd_pr__nfet_01v8 2 0.3 1 2.615 $YL {topc 0}
# dummies tied through their south pads to the ring's sides
mrect metal1 1.765 [expr {$YL-0.39}] 2.585 [expr {$YL+0.2}]
mrect metal1 [expr {$NR_U-0.55}] [expr {$YL-0.39}] 1.765 [expr {$YL-0.16}]
# n1 / n2: metal3 from the pair's bands up to the outer strips; both span
# from the n2 band up, so each crosses the other's band alike
set YLM [expr {$YL + 1.0}]
mrect metal3 0.99 [expr {$YP+0.35}] 1.39 [expr {$YLM+0.2}]
v2at [xw 1.19] [expr {$YP+2.95}]
v2at [xe 1.19] [expr {$YP+0.55}]
mv12 1.19 $YLM
# o1 / o2: via1 on the inner strips
mv1 0.6 $YLM

# ============================================================================
# crossing between the core NMOS and PMOS rows (y 15.1..18.1)
# ============================================================================
# metal2 verticals: o1/o2 (u 0.6) to xm5/xm6's drains; n1/n2 (u 1.19) to
# y 17.7, then out to xm9/xm10's drains (u 4.73)
set YPP 18.3                  ;# core PMOS diffusions
mrect metal2 0.47 $YLM 0.73 [expr {$YPP+1.5}]
mv1 0.6 [expr {$YPP+0.6}]
mrect metal2 1.06 $YLM 1.32 17.9
mrect metal2 1.06 17.5 4.86 17.9
mrect metal2 4.6 17.5 4.86 [expr {$YPP+0.9}]
mv1 4.73 [expr {$YPP+0.6}]
# gate path (metal1) from xm3's pad to xm5's pad (gate o2 west, o1 east):
# out at the pad levels to u 1.91 and up there, 1.2 um from the drain line,
# as o1 to o2 costs the most delay (0.3 ns at ss_cold for 2 fF)
mrect metal1 0.75 [expr {$YL+2.16}] 2.07 [expr {$YL+2.39}]
mrect metal1 1.75 [expr {$YL+2.16}] 2.07 [expr {$YPP-0.205}]
mrect metal1 0.75 [expr {$YPP-0.435}] 2.07 [expr {$YPP-0.205}]
# o1 / o2 cross on metal3, 1.7 um apart: o1 at y 15.4 from u 0.6 west to
# the east gate path, o2 at y 17.1 from u 0.6 east to the west one
draw_rect metal3 [xw 0.75] 15.25 [xe 2.06] 15.55
v2at [xw 0.6] 15.4
draw_v12 [xe 1.91] 15.4
draw_rect metal3 [xw 2.06] 16.95 [xe 0.75] 17.25
v2at [xe 0.6] 17.1
draw_v12 [xw 1.91] 17.1
# VSS shield (metal2) on the axis between the drain lines
draw_rect metal2 [expr {$XC-0.1}] 11.8 [expr {$XC+0.1}] [expr {$YPP+1.5}]

# ============================================================================
# core PMOS: xm5/xm6, dummies, xm7..xm10 (n-well ring y 16.9..23.1)
# ============================================================================
set PR_U 7.2
comp_ring n [xw $PR_U] 16.9 [xe $PR_U] 23.1 0.6 {s}
# xm5 (west) / xm6 (east): one finger 3 x 0.3, drain inner, pad south
mmos {xm5 xm6} sky130_fd_pr__pfet_01v8 3 0.3 1 1.335 $YPP {topc 0}
mmos {xdq_w xdq_e} sky130_fd_pr__pfet_01v8 3 0.3 1 2.615 $YPP {botc 0}
# dummies tied through their north pads to the ring's north side
mrect metal1 1.765 [expr {$YPP+2.8}] 2.585 22.9
# xm7 (VDD | o1) and xm9 (n1 | VDD) west, pads south on STROBE; xm8 and
# xm10 mirrored east
mmos {xm7 xm8} sky130_fd_pr__pfet_01v8 1 0.15 1 3.745 $YPP {topc 0}
mmos {xm9 xm10} sky130_fd_pr__pfet_01v8 1 0.15 1 4.875 $YPP {topc 0}
mrect metal1 3.235 [expr {$YPP-0.435}] 5.41 [expr {$YPP-0.205}]
mv12 5.25 17.98
mrect metal3 5.05 17.78 [expr {$SX+0.2}] 18.18
# VDD strips (u 1.19, 3.6 and 4.29) up to the ring
mrect metal1 1.075 [expr {$YPP+2.9}] 1.305 22.9
mrect metal1 3.485 [expr {$YPP+0.9}] 3.715 22.9
mrect metal1 4.175 [expr {$YPP+0.9}] 4.405 22.9
# o1 / o2: xm5's drain to xm7's on metal2 low across the diffusions,
# clear of the VDD strips' ends and the ring (o1 to VDD was the
# largest load on the extracted o1); metal3 up to the buffers from y 19.6
mrect metal2 0.47 [expr {$YPP+0.4}] 3.29 [expr {$YPP+0.8}]
mv1 3.16 [expr {$YPP+0.6}]
mv2 0.65 [expr {$YPP+1.3}]

# ============================================================================
# buffers and SR latch (n-well ring y 22.5..27.2, substrate ring 28.1..32.8)
# ============================================================================
# columns from the axis out: xb1a (u 0.84), xb1b (u 2.3), the NAND (u 3.8);
# PMOS top-aligned at y 25.7 with pads north, NMOS bottom-aligned at y 30.7
# with pads south; drains cross the gap on metal2, gates on metal1
comp_ring n [xw $PR_U] 22.5 [xe $PR_U] 27.2 0.6 {n}
comp_ring p [xw $PR_U] 28.1 [xe $PR_U] 32.8 0.6 {s}
draw_rect nwell [xw [expr {$PR_U+0.18}]] 16.72 [xe [expr {$PR_U+0.18}]] 27.38

set YT 25.7
set YN 30.7
# inverters: inner strip source, outer strip drain
foreach {pre uo wn wp} {xb1a 1.57 0.42 1 xb1b 3.03 0.84 2} {
    set pre2 [string map {xb1 xb2} $pre]
    mmos [list ${pre}_p ${pre2}_p] sky130_fd_pr__pfet_01v8 $wp 0.15 1 $uo [expr {$YT-$wp}] {botc 0}
    mmos [list ${pre}_n ${pre2}_n] sky130_fd_pr__nfet_01v8 $wn 0.15 1 $uo $YN {topc 0}
    set us [expr {$uo - 0.585}]
    set ud [expr {$uo - 0.145}]
    set ug [expr {$uo - 0.365}]
    # sources to the rings
    mrect metal1 [expr {$us-0.115}] 22.9 [expr {$us+0.115}] [expr {$YT-$wp+0.5}]
    mrect metal1 [expr {$us-0.115}] [expr {$YN+$wn-0.2}] [expr {$us+0.115}] 32.6
    # drain: metal2 from the PMOS to the NMOS, the line 0.375 um out of
    # the strip so that it runs by the next gate's line (its own net), not
    # by its own input's
    set ux [expr {$ud + 0.375}]
    mv1 $ud [expr {$YT-0.35}]
    mv1 $ud [expr {$YN+0.21}]
    mrect metal2 [expr {$ud-0.13}] [expr {$YT-0.51}] [expr {$ux+0.13}] [expr {$YT-0.19}]
    mrect metal2 [expr {$ud-0.13}] [expr {$YN+0.05}] [expr {$ux+0.13}] [expr {$YN+0.37}]
    mrect metal2 [expr {$ux-0.13}] [expr {$YT-0.51}] [expr {$ux+0.13}] [expr {$YN+0.37}]
    # gate line
    mrect metal1 [expr {$ug-0.145}] [expr {$YT+0.205}] [expr {$ug+0.145}] [expr {$YN-0.16}]
}
# NAND: two single fingers on separate diffusions (u 3.8..4.53 gate B,
# 4.93..5.66 gate A, next to the output); NMOS VSS | B | mid - mid | A | Y,
# PMOS VDD | B | Y - Y | A | VDD, the inner strips bridged on metal1
mmos {xsr1_nb xsr2_nb} sky130_fd_pr__nfet_01v8 1 0.15 1 4.53 $YN {topc 0}
mmos {xsr1_na xsr2_na} sky130_fd_pr__nfet_01v8 1 0.15 1 5.66 $YN {topc 0}
mmos {xsr1_pb xsr2_pb} sky130_fd_pr__pfet_01v8 2 0.15 1 4.53 [expr {$YT-2}] {botc 0}
mmos {xsr1_pa xsr2_pa} sky130_fd_pr__pfet_01v8 2 0.15 1 5.66 [expr {$YT-2}] {botc 0}
mrect metal1 4.27 [expr {$YN+0.35}] 5.19 [expr {$YN+0.65}]
mrect metal1 4.27 [expr {$YT-1.65}] 5.19 [expr {$YT-1.35}]
# sources: PMOS strips at u 3.945 and 5.515 down, NMOS strip at u 3.945 up
foreach us {3.945 5.515} { mrect metal1 [expr {$us-0.115}] 22.9 [expr {$us+0.115}] [expr {$YT-1.5}] }
mrect metal1 3.83 [expr {$YN+0.8}] 4.06 32.6
# output Y: PMOS strip u 5.075 to y 26.9, over to u 5.515, up to the NMOS strip
mv1 5.075 [expr {$YT-0.35}]
mrect metal2 4.945 [expr {$YT-0.35}] 5.205 27.1
mrect metal2 4.945 26.7 5.645 27.1
mv1 5.515 [expr {$YN+0.5}]
mrect metal2 5.385 26.7 5.645 [expr {$YN+0.5}]
# gate lines B (u 4.165) and A (u 5.295)
foreach ug {4.165 5.295} { mrect metal1 [expr {$ug-0.145}] [expr {$YT+0.205}] [expr {$ug+0.145}] [expr {$YN-0.16}] }

# ---- connections in the gap ---------------------------------------------------
# o1 / o2: metal3 from the core's drain line at u 0.65 up to y 26.65, onto
# the xb1a / xb2a gate line by a metal1 jog
mrect metal3 0.5 [expr {$YPP+1.1}] 0.8 26.85
mv12 0.65 26.65
# VDD shield (metal3) on the axis between them, onto the ring at y 22.8
draw_rect metal3 [expr {$XC-0.15}] [expr {$YPP+1.1}] [expr {$XC+0.15}] 26.85
draw_v12 $XC 22.8
mrect metal1 0.44 26.51 1.35 26.79
# o1b / o2b: xb1a's drain line (u 1.8) to xb1b's gate (u 2.665), landing at 2.115
mrect metal2 1.67 27.3 2.245 27.7
mv1 2.115 27.5
mrect metal1 1.975 27.36 2.81 27.64
# s1 / s2: xb1b's drain line (u 3.26) to the NAND's B (u 4.165), landing at 3.615
mrect metal2 3.13 28.2 3.745 28.6
mv1 3.615 28.4
mrect metal1 3.475 28.26 4.31 28.54
# D (west output) to the east NAND's A; DB (east output) to the west A.
# A lines jog out to u 6.1: west at y 27.5 (DB), east at y 28.4 (D)
v2at [xw 5.515] 28.4
draw_rect metal3 [xw 5.655] 28.2 [xe 6.3] 28.6
draw_v12 [xe 6.1] 28.4
draw_rect metal1 [xe 5.15] 28.26 [xe 6.26] 28.54
v2at [xe 5.515] 27.5
draw_rect metal3 [xw 6.3] 27.3 [xe 5.655] 27.7
draw_v12 [xw 6.1] 27.5
draw_rect metal1 [xw 6.26] 27.36 [xw 5.15] 27.64

# ============================================================================
# supplies, labels, ports
# ============================================================================
# VSS: metal2 straps from the core ring's sides (u 8.0) to the top ring
mrect metal2 7.87 14.7 8.13 30.6
mv1 8.0 14.9
mv1 8.0 30.4
mrect metal1 6.9 30.21 8.16 30.59

# inner nets probed or compared
foreach {name x y} [list o1 [xw 0.6] 14.9 o2 [xe 0.6] 14.9 n1 [xw 1.19] 14.9 n2 [xe 1.19] 14.9 \
        o1b [xw 1.8] 28.4 o2b [xe 1.8] 28.4 s1 [xw 3.26] 29.4 s2 [xe 3.26] 29.4] {
    draw_label $name metal2 $x $y
}
draw_label tail metal3 $XC 3.0

# ports, in the schematic's order
draw_pin VDD metal1 1 [xw $PR_U] 22.5 [xw [expr {$PR_U-0.6}]] 23.1 power
draw_pin VSS metal1 2 [xw $NR_U] 0.0 [xe $NR_U] 0.6 ground
draw_pin INP metal2 3 0.0 [expr {$YINP-0.2}] 0.4 [expr {$YINP+0.2}] signal
draw_pin INN metal2 4 [expr {$comp_W-0.4}] [expr {$YINN-0.2}] $comp_W [expr {$YINN+0.2}] signal
draw_pin STROBE metal3 5 [xw [expr {$SX+0.2}]] 0.0 [xw [expr {$SX-0.2}]] 0.4 signal
draw_pin D metal3 6 [xw 3.4] 28.2 [xw 3.0] 28.6 signal
draw_pin DB metal3 7 [xe 3.0] 27.3 [xe 3.4] 27.7 signal

# ---- write ------------------------------------------------------------------------
draw_outline $comp_W $comp_H
file mkdir [file dirname $comp_out]
gds write $comp_out
puts "comp: wrote $comp_out"
quit -noprompt
