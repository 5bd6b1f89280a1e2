# ----------------------------------------------------------------------------
# draw.tcl  drawing primitives shared by sdm2's block layouts
# ----------------------------------------------------------------------------
# Sourced by each block's script (layout/int1.tcl and the blocks drawn after
# it). Two families, because Magic reads and writes box values in units that
# depend on the snap setting. The first works at Magic's default snap and
# paints by um strings; the second works after `snap internal` in internal
# units (200 to the um). Coordinates are um with the cell's lower-left at 0,0.
#
# Finger geometry of the kit's MOS generator (guard 0, topc/botc 1):
# diffusion strips are 0.29 wide at pitch l + 0.29; each strip carries a
# 0.23 um metal1 stripe over the diffusion height; gate pads (metal1) sit
# 0.16..0.39 um beyond the diffusion, inset 0.02 um from the gate edges.

# ============================================================================
# default snap: um strings
# ============================================================================
proc draw_um {v} { return [format %.3fum $v] }

# paint LAYER on the rectangle x1 y1 x2 y2 (um)
proc draw_rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box values [draw_um $x1] [draw_um $y1] [draw_um $x2] [draw_um $y2]
    paint $layer
}

# a port: metal rectangle, label, port index
proc draw_pin {name layer idx x1 y1 x2 y2 use} {
    draw_rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $idx
    port use $use
    port class inout
}

# a net label (not a port) at a point, on LAYER
proc draw_label {name layer x y} {
    box values [draw_um $x] [draw_um $y] [draw_um $x] [draw_um $y]
    label $name c $layer
}

# via stacks on a rectangle (um); each paints the cut area and both metals
proc draw_v1 {x1 y1 x2 y2} {
    draw_rect metal1 [expr {$x1-0.03}] [expr {$y1-0.06}] [expr {$x2+0.03}] [expr {$y2+0.06}]
    draw_rect via1 $x1 $y1 $x2 $y2
    draw_rect metal2 $x1 [expr {$y1-0.03}] $x2 [expr {$y2+0.03}]
}

proc draw_v2 {x1 y1 x2 y2} {
    draw_rect metal2 [expr {$x1-0.05}] [expr {$y1-0.05}] [expr {$x2+0.05}] [expr {$y2+0.05}]
    draw_rect via2 $x1 $y1 $x2 $y2
    draw_rect metal3 [expr {$x1-0.05}] [expr {$y1-0.05}] [expr {$x2+0.05}] [expr {$y2+0.05}]
}

proc draw_v3 {x1 y1 x2 y2} {
    draw_rect metal3 [expr {$x1-0.05}] [expr {$y1-0.05}] [expr {$x2+0.05}] [expr {$y2+0.05}]
    draw_rect via3 $x1 $y1 $x2 $y2
    draw_rect metal4 [expr {$x1-0.05}] [expr {$y1-0.05}] [expr {$x2+0.05}] [expr {$y2+0.05}]
}

# li to metal1 (mcon) on a rectangle
proc draw_v0 {x1 y1 x2 y2} {
    draw_rect locali $x1 $y1 $x2 $y2
    draw_rect viali $x1 $y1 $x2 $y2
    draw_rect metal1 [expr {$x1-0.03}] [expr {$y1-0.06}] [expr {$x2+0.03}] [expr {$y2+0.06}]
}

# a via1 column on a diffusion strip centred at xc, from y1 to y2
proc draw_sv1 {xc y1 y2} {
    draw_v1 [expr {$xc-0.13}] $y1 [expr {$xc+0.13}] $y2
}

# stack from metal1 up to metal3 on a square around (xc, yc)
proc draw_v12 {xc yc} {
    draw_v1 [expr {$xc-0.13}] [expr {$yc-0.13}] [expr {$xc+0.13}] [expr {$yc+0.13}]
    draw_v2 [expr {$xc-0.14}] [expr {$yc-0.14}] [expr {$xc+0.14}] [expr {$yc+0.14}]
}

# place a kit MOS with its diffusion's lower-left corner at (x0, y0).
# p devices carry n-well outside the diffusion (0.18 um in x; 0.5 um in y
# beside a gate contact, 0.31 um without); n devices have 0.44 um of poly
# beyond a gate contact, 0.13 um without.  Returns the diffusion height as
# drawn (the generator snaps w to its grid).
proc draw_mos {name dev w l nf x0 y0 {extra {}}} {
    set pars [list w $w l $l nf $nf guard 0]
    set topc 1; set botc 1
    foreach {k v} $extra { lappend pars $k $v; if {$k eq "topc"} { set topc $v }; if {$k eq "botc"} { set botc $v } }
    if {[string match *pfet* $dev]} {
        set ox 0.18
        set ob [expr {$botc ? 0.5 : 0.31}]; set ot [expr {$topc ? 0.5 : 0.31}]
    } else {
        set ox 0.0
        set ob [expr {$botc ? 0.44 : 0.13}]; set ot [expr {$topc ? 0.44 : 0.13}]
    }
    set llx [expr {$x0-$ox}]; set lly [expr {$y0-$ob}]
    box values [draw_um $llx] [draw_um $lly] [draw_um $llx] [draw_um $lly]
    eval magic::gencell sky130::$dev $name $pars
    select cell $name
    set bb [box values]
    select clear
    set wx [expr {([lindex $bb 2] - [lindex $bb 0]) / 200.0}]
    set hy [expr {([lindex $bb 3] - [lindex $bb 1]) / 200.0}]
    set exw [expr {$nf * $l + ($nf + 1) * 0.29 + 2 * $ox}]
    if {abs($wx - $exw) > 0.006} { error "draw_mos $name: width $wx, expected $exw" }
    if {abs([lindex $bb 0] / 200.0 - $llx) > 0.006 || abs([lindex $bb 1] / 200.0 - $lly) > 0.006} {
        error "draw_mos $name: placed at $bb, wanted $llx $lly"
    }
    set wa [expr {$hy - $ob - $ot}]
    if {abs($wa - $w) > 0.02} { error "draw_mos $name: height $hy gives w $wa" }
    return [expr {round($wa * 200.0) / 200.0}]
}

# strip centre of strip j of a device whose diffusion starts at x0
proc draw_sx {x0 l j} { return [expr {$x0 + 0.145 + $j * ($l + 0.29)}] }

# gate-pad x range of finger k
proc draw_gx1 {x0 l k} { return [expr {$x0 + 0.29 + $k * ($l + 0.29) + 0.02}] }

proc draw_gx2 {x0 l k} { return [expr {$x0 + 0.29 + $k * ($l + 0.29) + $l - 0.02}] }

# tie a dummy finger k (gate) to strip js of the same device, through the
# pad on side (top|bot); the strip's metal1 is carried out to the pad level
proc draw_tie {x0 y0 w l k js side} {
    set g1 [draw_gx1 $x0 $l $k]; set g2 [draw_gx2 $x0 $l $k]
    set sx [draw_sx $x0 $l $js]
    if {$side eq "top"} { set p1 [expr {$y0+$w+0.16}]; set p2 [expr {$y0+$w+0.39}]; set e1 [expr {$y0+$w-0.2}] } \
    else { set p1 [expr {$y0-0.39}]; set p2 [expr {$y0-0.16}]; set e1 [expr {$y0+0.2}] }
    draw_rect metal1 [expr {$sx-0.115}] $p1 [expr {$sx+0.115}] $e1
    draw_rect metal1 [expr {min($sx-0.115,$g1)}] $p1 [expr {max($sx+0.115,$g2)}] $p2
}

# a tap ring: outer rectangle x1 y1 x2 y2, width wd; kind p (psd, substrate)
# or n (nsd, in n-well); li and metal1 on the whole ring; contacts along the
# sides, held 0.4 um off the corners
proc draw_ring {kind x1 y1 x2 y2 wd} {
    if {$kind eq "p"} { set d psubdiff; set c psubdiffcont } else { set d nsubdiff; set c nsubdiffcont }
    set i1 [expr {$x1+$wd}]; set i2 [expr {$x2-$wd}]; set j1 [expr {$y1+$wd}]; set j2 [expr {$y2-$wd}]
    foreach r [list [list $x1 $y1 $x2 $j1] [list $x1 $j2 $x2 $y2] [list $x1 $y1 $i1 $y2] [list $i2 $y1 $x2 $y2]] {
        draw_rect $d {*}$r
        draw_rect locali {*}$r
        draw_rect metal1 {*}$r
    }
    set h [expr {$wd/2.0}]
    set cx1 [expr {$x1+$h}]; set cx2 [expr {$x2-$h}]; set cy1 [expr {$y1+$h}]; set cy2 [expr {$y2-$h}]
    # horizontal sides
    foreach cy [list $cy1 $cy2] {
        draw_rect $c [expr {$x1+0.4}] [expr {$cy-0.085}] [expr {$x2-0.4}] [expr {$cy+0.085}]
        draw_rect viali [expr {$x1+0.4}] [expr {$cy-0.085}] [expr {$x2-0.4}] [expr {$cy+0.085}]
    }
    foreach cx [list $cx1 $cx2] {
        draw_rect $c [expr {$cx-0.085}] [expr {$y1+0.6}] [expr {$cx+0.085}] [expr {$y2-0.6}]
        draw_rect viali [expr {$cx-0.085}] [expr {$y1+0.6}] [expr {$cx+0.085}] [expr {$y2-0.6}]
    }
}

# a vertical tap strip, 0.5 um wide from x1, over the diffusion height y0..y0+h
# (kind p: substrate tap; n: n-well tap); contacts, li and metal1 along it
proc draw_tapstrip {kind x1 y0 h} {
    if {$kind eq "p"} { set d psubdiff; set c psubdiffcont } else { set d nsubdiff; set c nsubdiffcont }
    set x2 [expr {$x1 + 0.5}]
    set y1 $y0; set y2 [expr {$y0 + $h}]
    draw_rect $d $x1 $y1 $x2 $y2
    draw_rect $c [expr {$x1+0.165}] [expr {$y1+0.2}] [expr {$x2-0.165}] [expr {$y2-0.2}]
    draw_rect locali [expr {$x1+0.08}] [expr {$y1+0.1}] [expr {$x2-0.08}] [expr {$y2-0.1}]
    draw_rect viali [expr {$x1+0.165}] [expr {$y1+0.2}] [expr {$x2-0.165}] [expr {$y2-0.2}]
    draw_rect metal1 [expr {$x1+0.05}] [expr {$y1+0.1}] [expr {$x2-0.05}] [expr {$y2-0.1}]
}

# via1 columns from every strip of NET in STRIPS onto a metal2 track y1..y2
# spanning xa..xb
proc draw_track {strips net y1 y2 xa xb} {
    draw_rect metal2 $xa $y1 $xb $y2
    foreach s $strips {
        if {[lindex $s 1] eq $net} { draw_sv1 [lindex $s 0] [expr {$y1+0.1}] [expr {$y2-0.1}] }
    }
}

# a dummy device of one finger at x0: both strips and the gate tied together
# through the pad on SIDE, carried in metal1 to y = YT (a ring or a track)
proc draw_dummy {x0 y0 w l side yt} {
    set s0 [expr {$x0 + 0.03}]; set s1 [expr {$x0 + 0.29 + $l + 0.26}]
    if {$side eq "top"} {
        draw_rect metal1 $s0 [expr {$y0 + $w - 0.2}] $s1 [expr {$y0 + $w + 0.39}]
        draw_rect metal1 $s0 [expr {$y0 + $w}] $s1 $yt
    } else {
        draw_rect metal1 $s0 [expr {$y0 + 0.2}] $s1 [expr {$y0 - 0.39}]
        draw_rect metal1 $s0 $y0 $s1 $yt
    }
}

# a MIM at bounding-box lower-left (x, y); flip puts the bottom-plate strip west
proc draw_cap {name s x y flip} {
    box values [draw_um $x] [draw_um $y] [draw_um $x] [draw_um $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $s l $s
    select cell $name
    if {$flip} {
        set bb [box values]
        sideways
        select cell $name
        set b2 [box values]
        move e [expr {[lindex $bb 0] - [lindex $b2 0]}]i
    }
    select clear
}

# the abutment box (prBoundary in GDS), W x H um from 0,0: set last, once
# the grid scale is final
proc draw_outline {w h} {
    box values 0um 0um [draw_um $w] [draw_um $h]
    set bv [box values]
    # FIXED_BBOX is read in lambda (two internal units) when GDS is written
    property FIXED_BBOX [lmap v $bv {expr {$v / 2}}]
}

# ============================================================================
# internal units (after snap internal)
# ============================================================================
proc draw_i {v} { return [expr {int(round($v * 200.0))}] }

proc draw_ibox {x1 y1 x2 y2} {
    box values [draw_i [expr {min($x1,$x2)}]] [draw_i [expr {min($y1,$y2)}]] \
        [draw_i [expr {max($x1,$x2)}]] [draw_i [expr {max($y1,$y2)}]]
}

# paint LAYER on x1 y1 x2 y2 (um)
proc draw_irect {layer x1 y1 x2 y2} {
    draw_ibox $x1 $y1 $x2 $y2
    paint $layer
}

# a via of KIND (via1 via2 via3) centred on x y, w x h um of cut area,
# drawn by the kit's own sky130::KIND_draw with its metal enclosures
proc draw_ivia {kind x y {w 0.4} {h 0.4}} {
    draw_ibox [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}]
    sky130::${kind}_draw
}

# a port: metal rectangle, label and port index in PORTS, the schematic's order
proc draw_iport {ports name layer x1 y1 x2 y2} {
    draw_irect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [expr {[lsearch $ports $name] + 1}]
    port use [expr {$name eq "VDD" ? "power" : ($name eq "VSS" ? "ground" : "signal")}]
    port class inout
}

# place a kit device NAME from generator GEN (PARAMS) with its origin at x y;
# returns the FIXED_BBOX half sizes {gx gy} in um (the guard ring centre line)
proc draw_idev {name gen params x y} {
    select clear
    box values 0 0 0 0
    eval [list magic::gencell sky130::$gen $name] $params
    set fb [cellname property [instance list celldef $name] FIXED_BBOX]
    select clear
    select cell $name
    set dx [expr {[draw_i $x] + [lindex $fb 0]}]
    set dy [expr {[draw_i $y] + [lindex $fb 1]}]
    if {$dx >= 0} { move e $dx } else { move w [expr {-$dx}] }
    if {$dy >= 0} { move n $dy } else { move s [expr {-$dy}] }
    select clear
    return [list [expr {[lindex $fb 2] / 200.0}] [expr {[lindex $fb 3] / 200.0}]]
}
