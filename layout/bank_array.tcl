# GRID (um)
set unit_side 4.6
set row_pitch 6.2
set track_width 0.4
set track_pitch 0.8
set rows 13                ;# rows -6..6, the ring adds -7 and 7

# COLUMN MAPS
# bank_c2 and bank_c3 share one array: C3 holds the four columns at the centre of C2's sixteen,
# so both banks share one centroid. Both cells are drawn with the array on top and their buses
# below it, and ctdsm_core_open turns bank_c3 upside down.
# Left half from the ring inward, flip 1 puts the top-plate side on the right. Each map lists
# rows -6..6 as group and half (F fixed, A band part, B0..B3 bits). Tracks leave downward,
# so a column's tracks sit in the order of its bands from the bottom, nearest first.
# The right half is the mirror image with p and n swapped.
set columns {
    {D  ring 1 {}}
    {C7 c2 0 {B0n B0n B1n B1n B1n B1n B2p B1p B1p B1p B1p B0p B0p}}
    {C6 c2 1 {B3n B3n Fn  Fn  Fn  Fn  B2n Fp  Fp  Fp  Fp  B3p B3p}}
    {C5 c2 0 {B2n B2n B2n B2n B2n B2n B2n B2p B2p B2p B2p B2p B2p}}
    {C4 c2 1 {Fn  Fn  Fn  Fn  Fn  Fn  B2p Fp  Fp  Fp  Fp  Fp  Fp}}
    {C3 c2 0 {An  An  An  An  An  An  B3p Ap  Ap  Ap  Ap  Ap  Ap}}
    {C2 c2 1 {An  An  An  An  An  An  B3n Ap  Ap  Ap  Ap  Ap  Ap}}
    {C1 c2 0 {B3n B3n B3n B3n B3n B3n B3n B3p B3p B3p B3p B3p B3p}}
    {C0 c2 1 {B3n B3n B3n B3n B3n B3n B3p B3p B3p B3p B3p B3p B3p}}
    {L1 c3 0 {B2n B2n B3n B3n B3n B3n Fn  B3p B3p B3p B3p B2p B2p}}
    {L0 c3 1 {B1n Fn  Fn  An  An  An  B0p Ap  Ap  Ap  Fp  Fp  B1p}}
}
set centre_gap 2.8         ;# free middle of the centre channel, for the bus crossings

# Where a C2 column meets a C3 column, C2's top-plate tracks (vo) and C3's (vg) share one
# channel. At the minimum spacing they coupled 7.4 fF from vg to the other half's vo once
# bits 3 and 2 were both in, which over-cancelled the resonator from code 12 up. The
# extra width comes out of the centre channel, so the array keeps its outline.
set bank_gap 1.2

# The opamp's finite bandwidth adds a fixed part to C3 that does not scale with the code
# (about Gg/wu), so C2 carries one unit more than four times C3's fixed part. The unit is
# a ring unit of row -7 in these columns, joined to the nearest track of its channel (F).
set extra_fixed {C4}

# UNIT GEOMETRY (from the kit's generator, cell centred)
set unit_half_x 3.23       ;# metal3 plate
set unit_half_y 2.5
set mim_right 1.57         ;# MIM edge on the top-plate side is at -3.03
set contact_left -2.83     ;# top-plate contact, metal4
set contact_right 1.37

namespace eval shared {}

proc shared::swap {token} { return [string map {p n n p} $token] }

# Track order of a column: its bands from the bottom row up
proc shared::tracks {map} {
    set order {}
    foreach token $map {
        if {[lindex $order end] ne $token} {
            if {$token in $order} { error "band $token is split in $map" }
            lappend order $token
        }
    }
    return $order
}

# Columns of both halves with x, flip and map; x from the channel widths
proc shared::layout {} {
    global columns unit_half_x track_pitch centre_gap
    set left {}
    foreach column $columns {
        lassign $column name bank flip map
        lappend left [dict create id $name side left bank $bank flip $flip map $map tracks [shared::tracks $map]]
    }

    # Channel between left[i] and left[i+1] (the last one is the centre channel)
    set count [llength $left]
    set widths {}
    for {set i 0} {$i < $count} {incr i} {
        set a [lindex $left $i]
        if {$i == $count - 1} {
            set b [dict create tracks [dict get $a tracks] flip 0]
        } else {
            set b [lindex $left [expr {$i + 1}]]
        }
        set na [llength [dict get $a tracks]]
        set nb [llength [dict get $b tracks]]
        if {![dict get $a flip]} {
            # bottom-plate channel, metal3
            set width [expr {0.5 + $track_pitch * ($na + $nb)}]
        } else {
            # top-plate channel, metal4; the MIM keeps 1.34 um from the next plate (capm.11)
            set width [expr {max(1.2, $track_pitch * ($na + $nb) - 0.3)}]
        }
        if {$i == $count - 1} { set width [expr {$width + $centre_gap}] }
        if {$i < $count - 1 && [dict get $a bank] ne [dict get $b bank] && [dict get $a bank] ne "ring"} {
            set width [expr {$width + $::bank_gap}]
        }
        lappend widths [expr {ceil($width / 0.05 - 1e-6) * 0.05}]
    }

    # x from the axis outward
    set x [expr {-[lindex $widths end] / 2.0 - $unit_half_x}]
    set placed {}
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        set column [lindex $left $i]
        dict set column x $x
        dict set column right_channel [lindex $widths $i]
        set placed [linsert $placed 0 $column]
        if {$i > 0} { set x [expr {$x - 2 * $unit_half_x - [lindex $widths [expr {$i - 1}]]}] }
    }
    set all $placed
    foreach column [lreverse $placed] {
        set mirror $column
        dict set mirror id [string map {L R C E D Q} [dict get $column id]]
        dict set mirror x [expr {-[dict get $column x]}]
        dict set mirror flip [expr {![dict get $column flip]}]
        dict set mirror map [lmap token [dict get $column map] {shared::swap $token}]
        dict set mirror tracks [lmap token [dict get $column tracks] {shared::swap $token}]
        dict set mirror side right
        lappend all $mirror
    }
    return $all
}

# Track x (left edge) of position index in a column's channel; side T or B
proc shared::track_x {column side index} {
    global unit_half_x track_pitch track_width
    set x [dict get $column x]
    set flip [dict get $column flip]
    set right [expr {($side eq "T") == $flip}]
    if {$side eq "T"} { set pad 0.05 } else { set pad 0.45 }
    if {$right} {
        return [expr {$x + $unit_half_x + $pad + $track_pitch * $index}]
    }
    return [expr {$x - $unit_half_x - $pad - $track_pitch * $index - $track_width}]
}

# VERTICAL PLAN (um, cell frame with the rails at y = 0)
# Rails, ten code lines, the switch row between its tap rings, the vcm line, the top-plate
# rows, a vss line and the bottom-plate rows, then the array. wmax is the tallest switch.
set bus_order {Fb SH Fa B0b B0a B1b B1a B2b B2a B3b B3a Ab Aa}
proc shared::plan {wmax} {
    global bus_order row_pitch unit_half_y
    set plan [dict create code0 5.6 yd [expr {5.6 + 0.8 * 9 + 2.5}]]
    set yd [dict get $plan yd]
    dict set plan nInner1 [expr {$yd - 0.75}]
    dict set plan nInner2 [expr {$yd + $wmax + 0.6}]
    dict set plan pInner1 [expr {$yd - 0.75 - 0.82}]
    dict set plan pInner2 [expr {$yd + $wmax + 0.6 + 0.82}]
    set y [expr {[dict get $plan pInner2] + 0.17 + 0.9}]
    dict set plan vcm $y
    set y [expr {$y + 1.5}]
    foreach row $bus_order { dict set plan T$row $y; set y [expr {$y + 1.0}] }
    set y [expr {$y + 0.5}]
    dict set plan shield $y
    set y [expr {$y + 1.5}]
    foreach row $bus_order { dict set plan B$row $y; set y [expr {$y + 1.0}] }
    set ring [expr {$y - 1.0 + 0.25 + 1.5 + $unit_half_y}]
    dict set plan mid [expr {$ring + 7 * $row_pitch}]
    dict set plan top [expr {$ring + 14 * $row_pitch + $unit_half_y}]
    return $plan
}
