# SEGMENT LENGTHS (um)
set r3_length 22.875          ;# R3, 2 segments, set on the extracted core (up to 34 um fits)
set rin_length 24.44         ;# Rin and Rdac, 8 segments each
set r1_length 27.03          ;# R1, 5 segments
set r2_length 26.33          ;# R2, 28 segments of 0p35

# FLOORPLAN (um, x = 0 on the mirror axis)
set half_width 37.5
set height 126.5
set ring_x 36.0

set row_a_bottom 87.0
set row_b_bottom 43.8
set row_c_bottom 7.6

array set track {
    t1 118.2 t2 119.2 t3 120.2 t4 121.2 t5 122.2 t6 123.2
    a1 85.9 a2 84.9 a3 83.9 a4 82.9 a5 81.9 a6 80.9 a7 79.9 a8 78.9
    c1 40.7 c2 41.7 c3 42.7
    b1 6.5 b2 5.5 b3 4.5 b4 3.5
}
set vg_jog_y 77.8
set vg_x 6.0
set vx_x 5.0
set vo_x 34.2
set mim_x 9.4

# START CLEAN
cd build/layout
foreach stale [glob -nocomplain lf_res*.mag] { file delete $stale }
magic::load lf_res

# DRAWING HELPERS
proc grid {value} { return [format %.3f [expr {round($value * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# Both halves at once: the box and its mirror image.
proc pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# Vias, collected and painted after all metal
set vias {}
proc via_pair {kind x y} {
    lappend ::vias [list $kind $x $y]
    lappend ::vias [list $kind [expr {-$x}] $y]
}
proc paint_vias {} {
    array set spec {
        via1 {0.26 0.5 metal1 metal2}
        via2 {0.30 0.6 metal2 metal3}
        via3 {0.34 0.6 metal3 metal4}
    }
    foreach v $::vias {
        lassign $v kind x y
        lassign $spec($kind) cut pad lower upper
        set p [expr {$pad / 2.0}]
        rect $lower [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
        rect $upper [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    }
    foreach v $::vias {
        lassign $v kind x y
        set c [expr {[lindex $spec($kind) 0] / 2.0}]
        rect $kind [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
    }
}

proc port_box {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name center $layer
    port make
}

# DEVICE CELLS
# The generator adds a random suffix to its cell name. Each cell is renamed to lf_res_*
# so that it never collides with cells of other blocks in build/layout.
proc generate {device cell params} {
    set before [cellname list children lf_res]
    box values 0 0 0 0
    set p [sky130::${device}_defaults]
    foreach {key value} $params { dict set p $key $value }
    magic::gencell sky130::$device generated {*}$p
    foreach child [cellname list children lf_res] {
        if {[lsearch $before $child] < 0} { cellname rename $child $cell }
    }
    select clear
    select cell generated
    delete
}

generate sky130_fd_pr__res_high_po_1p41 lf_res_rin [list l $rin_length guard 0]
generate sky130_fd_pr__res_high_po_1p41 lf_res_r1 [list l $r1_length guard 0]
generate sky130_fd_pr__res_high_po_1p41 lf_res_r3 [list l $r3_length guard 0]
generate sky130_fd_pr__res_high_po_0p35 lf_res_r2 [list l $r2_length guard 0]
generate sky130_fd_pr__cap_mim_m3_1 lf_res_c1 {w 3.7 l 3.7}

# Head metal of a generated segment, from its drawn length: the poly body is l - 0.16 long
# and each contact head adds 2.16 um.
array set segment_length [list lf_res_rin $rin_length lf_res_r1 $r1_length \
    lf_res_r3 $r3_length lf_res_r2 $r2_length]
array set head_half_width {lf_res_rin 0.655 lf_res_r1 0.655 lf_res_r3 0.655 lf_res_r2 0.125}

proc cell_height {cell} { return [expr {$::segment_length($cell) - 0.16 + 4.32}] }

# ROWS
# Row a: Rin and Rdac of both halves, row b: R1 and R3, row c: R2.
proc slot_x {row slot} {
    switch $row {
        a { return [expr {($slot - 16.5) * 2.0}] }
        b { return [expr {($slot - 7.5) * 2.0}] }
        c { return [expr {($slot - 28.5) * 1.0}] }
    }
}
proc slot_cell {row slot} {
    switch $row {
        a { return lf_res_rin }
        b { if {$slot >= 6 && $slot <= 9} { return lf_res_r3 } else { return lf_res_r1 } }
        c { return lf_res_r2 }
    }
}
proc row_bottom {row} { return [set ::row_${row}_bottom] }
proc slot_count {row} { return [dict get {a 34 b 16 c 58} $row] }
proc mirror {row slot} { return [expr {[slot_count $row] - 1 - $slot}] }

# Met1 of the top or bottom head of one segment: {x1 y1 x2 y2}
proc head {row slot side} {
    set cell [slot_cell $row $slot]
    set x [slot_x $row $slot]
    set w $::head_half_width($cell)
    set y0 [row_bottom $row]
    if {$side eq "top"} {
        set top [expr {$y0 + [cell_height $cell]}]
        return [list [expr {$x - $w}] [expr {$top - 2.135}] [expr {$x + $w}] [expr {$top - 0.03}]]
    }
    return [list [expr {$x - $w}] [expr {$y0 + 0.03}] [expr {$x + $w}] [expr {$y0 + 2.135}]]
}

foreach row {a b c} {
    for {set slot 0} {$slot < [slot_count $row]} {incr slot} {
        set cell [slot_cell $row $slot]
        set y [expr {[row_bottom $row] + [cell_height $cell] / 2.0}]
        set x [slot_x $row $slot]
        box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
        getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    }
}

# CONNECTION HELPERS
# Met1 strap joining two neighbouring heads.
proc strap {row a b side} {
    lassign [head $row $a $side] ax1 ay1 ax2 ay2
    lassign [head $row $b $side] bx1 by1 bx2 by2
    rect metal1 [expr {min($ax1, $bx1)}] [expr {max($ay1, $by1)}] \
        [expr {max($ax2, $bx2)}] [expr {min($ay2, $by2)}]
}

# Met1 stub from a head out to a channel height, ending in a via1.
proc stub {row slot side y} {
    lassign [head $row $slot $side] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    if {$side eq "top"} {
        rect metal1 [expr {$x - 0.2}] [expr {$y2 - 0.5}] [expr {$x + 0.2}] $y
    } else {
        rect metal1 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$y1 + 0.5}]
    }
    lappend ::vias [list via1 $x $y]
    return $x
}

proc track_wire {x1 x2 y} {
    rect metal2 [expr {min($x1, $x2) - 0.25}] [expr {$y - 0.25}] \
        [expr {max($x1, $x2) + 0.25}] [expr {$y + 0.25}]
}

# Link of two segments through a met2 track in the channel.
proc link {row a b side name} {
    set y $::track($name)
    track_wire [stub $row $a $side $y] [stub $row $b $side $y] $y
}

# A link of the p half and its mirror on the n half, each on its own track.
proc link_pair {row a b side p_track n_track} {
    link $row $a $b $side $p_track
    link $row [mirror $row $a] [mirror $row $b] $side $n_track
}
proc strap_pair {row a b side} {
    strap $row $a $b $side
    strap $row [mirror $row $a] [mirror $row $b] $side
}

# Dummy ends tie to the guard ring.
proc dummy_to_ring {row slot} {
    foreach side {top bottom} {
        lassign [head $row $slot $side] x1 y1 x2 y2
        pair metal1 [expr {-$::ring_x - 0.5}] $y1 $x2 $y2
    }
}

# ROW A: RIN AND RDAC
# Groups of four (Rin p, Rdac p, Rdac n, Rin n) and their reverse, ordered as a palindrome,
# put all four resistors on the array centre. Chains start at vg on slots 13 and 14.
foreach {a b} {17 24 28 29 8 12} { link_pair a $a $b top t1 t3 }
foreach {a b} {18 23 27 30 7 11} { link_pair a $a $b top t2 t4 }
foreach {a b} {13 17 24 28 1 8} { link_pair a $a $b bottom a1 a3 }
foreach {a b} {14 18 23 27 2 7} { link_pair a $a $b bottom a2 a4 }
link_pair a 12 29 bottom a5 a6
link_pair a 11 30 bottom a7 a8
dummy_to_ring a 0

# ap and dacp out to the side edge
foreach {slot name} {1 t5 2 t6} {
    set y $track($name)
    set x [stub a $slot top $y]
    stub a [mirror a $slot] top $y
    pair metal2 [expr {-$half_width}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# ROW B: R1 AND R3
# R1 runs from vg at the top of slot 1 to vx at the bottom of slot 5, R3 from vx (slot 6)
# to vcm (slot 7); vcm of both halves meets on the axis.
foreach {a b} {1 2 3 4 5 6} { strap_pair b $a $b bottom }
foreach {a b} {2 3 4 5 6 7} { strap_pair b $a $b top }
strap b 7 8 bottom
dummy_to_ring b 0

# ROW C: R2
# Pairs (p n) and (n p) in a palindrome interleave both halves. The p chain starts at vx
# on slot 28, runs right over slots 30 to 55 and comes back through slots 25 to 1 (vo).
link_pair c 28 30 bottom b1 b2
for {set j 0} {$j < 6} {incr j} {
    link_pair c [expr {31 + 4 * $j}] [expr {34 + 4 * $j}] bottom b1 b2
    link_pair c [expr {4 * $j + 4}] [expr {4 * $j + 1}] bottom b1 b2
    strap_pair c [expr {4 * $j + 5}] [expr {4 * $j + 4}] top
}
for {set j 0} {$j < 7} {incr j} {
    strap_pair c [expr {30 + 4 * $j}] [expr {31 + 4 * $j}] top
}
link_pair c 55 25 bottom b3 b4
dummy_to_ring c 0

# VG
# Strap over the Rin and Rdac heads, met3 up to the port and down over row a to R1.
set x [expr {-$vg_x}]
strap a 13 14 top
strap a 20 19 top
set y [expr {[lindex [head a 13 top] 1] + 1.05}]
via_pair via1 $x $y
via_pair via2 $x $y
pair metal3 [expr {$x - 0.2}] [expr {$vg_jog_y - 0.2}] [expr {$x + 0.2}] $height
set r1_x [slot_x b 1]
pair metal3 [expr {$r1_x - 0.2}] [expr {$vg_jog_y - 0.2}] [expr {$x + 0.2}] [expr {$vg_jog_y + 0.2}]
via_pair via2 $r1_x $vg_jog_y
via_pair via1 $r1_x $vg_jog_y
set head_top [lindex [head b 1 top] 3]
pair metal1 [expr {$r1_x - 0.2}] [expr {$head_top - 0.5}] [expr {$r1_x + 0.2}] $vg_jog_y

# VX
# R1 and R3 (row b), R2 (slot 28 of row c) and C1 meet on track c2; met3 takes vx down
# to the bottom edge.
set y $track(c2)
set b_x [stub b 5 bottom $y]
stub b 10 bottom $y
set c_x [stub c 28 top $y]
stub c 29 top $y
pair metal2 [expr {-$vx_x - 0.3}] [expr {$y - 0.25}] [expr {$c_x + 0.25}] [expr {$y + 0.25}]
via_pair via2 [expr {-$vx_x}] $y
pair metal3 [expr {-$vx_x - 0.2}] 0 [expr {-$vx_x + 0.2}] [expr {$y + 0.3}]
pair metal3 [expr {-$vx_x - 0.3}] [expr {$y - 1.1}] [expr {-$vx_x + 0.3}] [expr {$y + 0.3}]

# C1
# p half flipped, so that both top plates face the axis and vx.
set y $track(c2)
box values 0 0 0 0
getcell lf_res_c1 h child 0 0 parent [grid [expr {-$mim_x}]]um [grid $y]um
getcell lf_res_c1 child 0 0 parent [grid $mim_x]um [grid $y]um
set plate_edge [expr {-$mim_x + 2.385}]
set via_y [expr {$y - 0.8}]
pair metal4 [expr {$plate_edge - 0.3}] [expr {$via_y - 0.3}] [expr {-$vx_x + 0.3}] [expr {$via_y + 0.3}]
via_pair via3 [expr {-$vx_x}] $via_y
via_pair via2 [expr {-$mim_x - 2.0}] $track(c3)

# VCM
# One track across the cell joins R3 of both halves and the C1 bottom plates.
set y $track(c3)
set x [expr {[lindex [head b 7 bottom] 2] + 0.345}]
rect metal1 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {[lindex [head b 7 bottom] 1] + 0.5}]
lappend vias [list via1 $x $y]
rect metal2 [expr {-$half_width}] [expr {$y - 0.25}] $half_width [expr {$y + 0.25}]

# VO
# R2 ends at the top of slot 1 of row c; met3 along the side joins the top and bottom edges.
set y $track(c1)
set x [stub c 1 top $y]
stub c [mirror c 1] top $y
pair metal2 [expr {-$vo_x - 0.3}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
via_pair via2 [expr {-$vo_x}] $y
pair metal3 [expr {-$vo_x - 0.2}] 0 [expr {-$vo_x + 0.2}] $height

# GUARD RING AND VSS RAILS
# p-tap ring on vss around the arrays, under the rails at the top and bottom edges.
proc ring_side {x1 y1 x2 y2 horizontal} {
    rect psd $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    if {$horizontal} {
        rect psc [expr {$x1 + 0.4}] [expr {$cy - 0.085}] [expr {$x2 - 0.4}] [expr {$cy + 0.085}]
        rect mcon [expr {$x1 + 0.4}] [expr {$cy - 0.085}] [expr {$x2 - 0.4}] [expr {$cy + 0.085}]
    } else {
        rect psc [expr {$cx - 0.085}] [expr {$y1 + 0.6}] [expr {$cx + 0.085}] [expr {$y2 - 0.6}]
        rect mcon [expr {$cx - 0.085}] [expr {$y1 + 0.6}] [expr {$cx + 0.085}] [expr {$y2 - 0.6}]
    }
}
set r $ring_x
rect metal1 [expr {-$half_width}] 0 $half_width 2.0
rect metal1 [expr {-$half_width}] [expr {$height - 2.0}] $half_width $height
pair metal1 [expr {-$r - 0.5}] 1.0 [expr {-$r + 0.5}] [expr {$height - 1.0}]
ring_side [expr {-$r - 0.3}] 0.7 [expr {$r + 0.3}] 1.3 1
ring_side [expr {-$r - 0.3}] [expr {$height - 1.3}] [expr {$r + 0.3}] [expr {$height - 0.7}] 1
ring_side [expr {-$r - 0.3}] 0.7 [expr {-$r + 0.3}] [expr {$height - 0.7}] 0
ring_side [expr {$r - 0.3}] 0.7 [expr {$r + 0.3}] [expr {$height - 0.7}] 0

paint_vias

# PORTS
set w $half_width
set h $height
port_box vss metal1 [expr {-$w}] [expr {$h - 2.0}] $w $h
port_box vss metal1 [expr {-$w}] 0 $w 2.0
foreach {name x} [list vgp [expr {-$vg_x}] vgn $vg_x vop [expr {-$vo_x}] von $vo_x] {
    port_box $name metal3 [expr {$x - 0.2}] [expr {$h - 1.0}] [expr {$x + 0.2}] $h
}
foreach {name x} [list vxp [expr {-$vx_x}] vxn $vx_x vop [expr {-$vo_x}] von $vo_x] {
    port_box $name metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1.0
}
foreach {p n y} [list ap an $track(t5) dacp dacn $track(t6) vcm vcm $track(c3)] {
    port_box $p metal2 [expr {-$w}] [expr {$y - 0.25}] [expr {-$w + 1.0}] [expr {$y + 0.25}]
    port_box $n metal2 [expr {$w - 1.0}] [expr {$y - 0.25}] $w [expr {$y + 0.25}]
}

# SAVE
select top cell
writeall force
quit -noprompt
