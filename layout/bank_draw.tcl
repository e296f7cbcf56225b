source layout/bank_array.tcl

namespace eval bank {
    variable cuts {}
    variable extra {}
    variable mos
    variable unit
}

# GEOMETRY HELPERS

proc bank::grid {x} { return [expr {int(round($x * 200.0))}] }

proc bank::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [bank::grid $x1] [bank::grid $y1] [bank::grid $x2] [bank::grid $y2]
    paint $layer
}

# Cuts are painted last, because a metal painted later over a contact can replace it.
proc bank::cut {layer x1 y1 x2 y2} {
    variable cuts
    lappend cuts [list $layer $x1 $y1 $x2 $y2]
}

proc bank::flush_cuts {} {
    variable cuts
    foreach c $cuts { bank::rect {*}$c }
    set cuts {}
}

proc bank::via1 {x y} {
    bank::rect metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    bank::rect metal2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    bank::cut via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

proc bank::via2 {x y} {
    bank::rect metal2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    bank::rect metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    bank::cut via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

proc bank::via3 {x y} {
    bank::rect metal3 [expr {$x-0.25}] [expr {$y-0.3}] [expr {$x+0.25}] [expr {$y+0.3}]
    bank::rect metal4 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    bank::cut via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

proc bank::via4 {x y} {
    bank::rect metal4 [expr {$x-0.65}] [expr {$y-0.65}] [expr {$x+0.65}] [expr {$y+0.65}]
    bank::rect metal5 [expr {$x-0.8}] [expr {$y-0.8}] [expr {$x+0.8}] [expr {$y+0.8}]
    bank::cut via4 [expr {$x-0.59}] [expr {$y-0.59}] [expr {$x+0.59}] [expr {$y+0.59}]
}

proc bank::mcon {x y} {
    bank::rect locali [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    bank::rect metal1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    bank::cut mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
}

# Via from metal1 up to a bus layer
proc bank::via_up {layer x y} {
    bank::via1 $x $y
    if {$layer eq "metal3"} { bank::via2 $x $y }
}

# Tap ring of width 0.17 around the inner box; kind is p or n
proc bank::tapring {kind x1 y1 x2 y2} {
    set d [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}]
    set c [expr {$kind eq "p" ? "psubdiffcont" : "nsubdiffcont"}]
    set X1 [expr {$x1-0.17}]; set Y1 [expr {$y1-0.17}]
    set X2 [expr {$x2+0.17}]; set Y2 [expr {$y2+0.17}]
    foreach {a b e f} [list $X1 $Y1 $X2 $y1  $X1 $y2 $X2 $Y2  $X1 $Y1 $x1 $Y2  $x2 $Y1 $X2 $Y2] {
        bank::rect $d $a $b $e $f
        bank::rect locali $a $b $e $f
    }
    bank::cut $c [expr {$x1+0.1}] $Y1 [expr {$x2-0.1}] $y1
    bank::cut $c [expr {$x1+0.1}] $y2 [expr {$x2-0.1}] $Y2
    bank::cut $c $X1 [expr {$y1+0.25}] $x1 [expr {$y2-0.25}]
    bank::cut $c $x2 [expr {$y1+0.25}] $X2 [expr {$y2-0.25}]
}

# Rectangles of some layers in a saved .mag, in um
proc bank::rects {file layers} {
    set f [open $file]; set text [read $f]; close $f
    set scale 0.01
    if {[regexp {magscale (\d+) (\d+)} $text -> num den]} { set scale [expr {0.01*$num/$den}] }
    set out {}; set current ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> current]} continue
        if {[lsearch -exact $layers $current] >= 0 &&
            [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            lappend out [list [expr {$a*$scale}] [expr {$b*$scale}] [expr {$c*$scale}] [expr {$d*$scale}]]
        }
    }
    return $out
}

proc bank::bbox {rects} {
    lassign [lindex $rects 0] x1 y1 x2 y2
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# KIT DEVICES

proc bank::make_unit {cell side} {
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $side
    dict set p l $side
    set generated [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 {*}$p]
    cellname rename $generated $cell
    load $cell
    save $cell
    lassign [bank::bbox [bank::rects $cell.mag metal3]] x1 y1 x2 y2
    if {abs($x2 - $::unit_half_x) > 0.01 || abs($y2 - $::unit_half_y) > 0.01} {
        error "unit plate is [expr {$x2 - $x1}] x [expr {$y2 - $y1}] um, the array expects other"
    }
    return $cell
}

# nf=1 device with its gate contact at the bottom (bot) or top (top)
proc bank::make_mos {cell model w l gate} {
    variable mos
    set p [sky130::sky130_fd_pr__${model}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf 1
    dict set p guard 0
    dict set p topc [expr {$gate eq "top"}]
    dict set p botc [expr {$gate eq "bot"}]
    set generated [magic::gencell_makecell sky130::sky130_fd_pr__${model} {*}$p]
    cellname rename $generated $cell
    load $cell
    save $cell
    set type [string index $model 0]
    set layers [list ${type}diff ${type}diffc ${type}mos ${type}moslvt]
    set contacts [lsort -real -index 0 [bank::rects $cell.mag ${type}diffc]]
    set mos($cell,diff) [bank::bbox [bank::rects $cell.mag $layers]]
    set mos($cell,sd) [list [expr {([lindex $contacts 0 0]+[lindex $contacts 0 2])/2}] \
                           [expr {([lindex $contacts 1 0]+[lindex $contacts 1 2])/2}]]
    set mos($cell,gate) [bank::bbox [bank::rects $cell.mag polycont]]
    set mos($cell,type) $type
    return $cell
}

proc bank::place {cell x y {flip 0}} {
    box values [bank::grid $x] [bank::grid $y] [bank::grid $x] [bank::grid $y]
    if {$flip} { getcell $cell child 0 0 h } else { getcell $cell child 0 0 }
}

proc bank::pin {name layer x1 y1 x2 y2} {
    box values [bank::grid $x1] [bank::grid $y1] [bank::grid $x2] [bank::grid $y2]
    label $name c $layer
    port make
}

# NET NAMES

# Plate net of a map token (F, A, B0..B3 with p or n) on the top (T) or bottom (B) plate
proc bank::net {token plate fixed} {
    regexp {^(F|A|B\d)([pn])$} $token -> group half
    if {$group eq "F"} { return [dict get $fixed $plate$half] }
    set prefix [string tolower $plate]
    if {$group eq "A"} { return ${prefix}${half}band }
    return ${prefix}${half}[string index $group 1]
}

# BUS ROW OF A NET
# Each pair of rows a and b carries the p net on the left of a and the right of b, and the
# n net on the other two parts, so both halves meet the same neighbours; they cross on the axis.
proc bank::row_of {net fixed} {
    foreach plate {T B} {
        foreach half {p n} {
            if {[dict get $fixed $plate$half] eq $net} { return [list $plate F $half] }
        }
    }
    if {[regexp {^([tb])([pn])(band|\d)$} $net -> plate half group]} {
        set group [expr {$group eq "band" ? "A" : "B$group"}]
        return [list [string toupper $plate] $group $half]
    }
    error "no bus row for $net"
}

# The n half's net for a p half's net
proc bank::mirror_net {net fixed} {
    foreach plate {T B} {
        if {[dict get $fixed ${plate}p] eq $net} { return [dict get $fixed ${plate}n] }
    }
    if {[regexp {^([tb])p(band|\d)$} $net -> plate group]} { return ${plate}n$group }
    return $net
}

# Row part (plate, row name, side) of a net reached from one side of the axis
proc bank::part {net fixed side} {
    lassign [bank::row_of $net $fixed] plate group half
    set row [expr {($half eq "p") == ($side eq "left") ? "a" : "b"}]
    return [list $plate $group$row $side]
}

# Crossing of one pair on the axis; layer is the rows' layer
proc bank::cross {layer ya yb} {
    set other [expr {$layer eq "metal2" ? "metal3" : "metal2"}]
    foreach y [list $ya $yb] { bank::via2 -0.3 $y }
    bank::rect $other -0.5 $yb -0.1 $ya
    foreach {x y} [list -1.2 $yb 1.2 $ya] {
        bank::via1 $x $y
        if {$layer eq "metal3"} { bank::via2 $x $y }
    }
    bank::rect metal1 -1.35 [expr {$yb - 0.15}] 1.35 [expr {$yb + 0.15}]
    bank::rect metal1 1.05 [expr {$yb - 0.15}] 1.35 [expr {$ya + 0.15}]
}

# Gate net of a switch (n), its PMOS partner and VCM tie (p) in a group
proc bank::gate {group kind code} {
    if {$group eq "A"} { return [expr {$kind eq "n" ? "band2b" : "band2"}] }
    set k [string index $group 1]
    return [expr {$kind eq "n" ? "$code\[$k\]" : "${code}b$k"}]
}

# DRAW ONE BANK
#   name     cell name, also the bank of the columns it owns (c2 or c3)
#   fixed    plate nets of the fixed part: Tp Tn Bp Bn
#   nfinger  model, width and length of one NMOS switch finger, one finger a C3 unit
#   pfinger  the same for the PMOS
#   tie      model, width and length of the VCM tie of a cut group's plate
proc bank::draw {name fixed nfinger pfinger tie} {
    variable mos
    global row_pitch unit_half_x unit_half_y track_width bus_order contact_left mim_right
    set ::bank::cuts {}
    set ::bank::extra {}
    foreach f [glob -nocomplain ${name}.mag ${name}_*.mag] { file delete $f }
    set code $name
    regsub {^bank_} $code {} code

    # KIT CELLS
    set unit [bank::make_unit ${name}_cu $::unit_side]
    lassign $nfinger model w l
    set switchN [bank::make_mos ${name}_sn $model $w $l bot]
    lassign $pfinger model w l
    set switchP [bank::make_mos ${name}_sp $model $w $l bot]
    lassign $tie model w l
    set tie [bank::make_mos ${name}_tie $model $w $l bot]
    set invN [bank::make_mos ${name}_invn nfet_01v8 0.5 0.15 top]
    set invP [bank::make_mos ${name}_invp pfet_01v8 1.0 0.15 top]
    load $name
    snap internal

    set wmax [lindex $nfinger 1]
    set plan [shared::plan $wmax]
    dict with plan {}
    set columns [shared::layout]
    proc ::bank::y {r} [list expr "\$r * $row_pitch + $mid"]

    # ARRAY
    set connections [dict create]
    set units 0
    foreach column $columns {
        dict with column {}
        if {$bank ne $code} continue
        set r -6
        foreach token $map {
            bank::place $unit $x [bank::y $r] $flip
            incr units
            set y [bank::y $r]
            set s [expr {$flip ? -1 : 1}]
            foreach plate {T B} {
                set index [lsearch -exact $tracks $token]
                set x1 [shared::track_x $column $plate $index]
                set x2 [expr {$x1 + $track_width}]
                if {$plate eq "T"} {
                    set inner [expr {$x + $s * ($contact_left + 0.3)}]
                    bank::rect metal4 [expr {$s > 0 ? $x1 : $x2}] [expr {$y - 0.4}] $inner [expr {$y + 0.4}]
                } else {
                    set inner [expr {$x + $s * ($unit_half_x - 0.1)}]
                    bank::rect metal3 $inner [expr {$y - 0.4}] [expr {$s > 0 ? $x2 : $x1}] [expr {$y + 0.4}]
                }
            }
            incr r
        }

        # Tracks down to their rows
        foreach plate {T B} layer {metal4 metal3} {
            set index 0
            foreach token $tracks {
                set topRow -7
                set r -6
                foreach t $map { if {$t eq $token} { set topRow $r }; incr r }
                set net [bank::net $token $plate $fixed]
                lassign [bank::part $net $fixed $side] region row part
                set yrow [dict get $plan $region$row]
                set x1 [shared::track_x $column $plate $index]
                set xc [expr {$x1 + $track_width / 2}]
                bank::rect $layer $x1 [expr {$yrow - 0.25}] [expr {$x1 + $track_width}] [expr {[bank::y $topRow] + 0.4}]
                if {$plate eq "T"} { bank::via3 $xc $yrow } else { bank::via2 $xc $yrow }
                dict lappend connections [list $region $row $part] $xc
                if {$plate eq "T"} { lappend strips($x) $x1 }
                incr index
            }
        }
    }

    # SWITCH ROW
    # Left half from the axis outward; the right half is its mirror with the n nets.
    set groups {A 6 B3 8 B2 4 B1 2 B0 1}
    foreach plate {t b} {
        set fixedNet [dict get $fixed [string toupper $plate]p]
        foreach kind {n p z} { set items($plate,$kind) {} }
        foreach {group count} $groups {
            set net [bank::net ${group}p [string toupper $plate] $fixed]
            for {set i 0} {$i < $count} {incr i} {
                lappend items($plate,n) [list $switchN $net $fixedNet [bank::gate $group n $code]]
                lappend items($plate,p) [list $switchP $net $fixedNet [bank::gate $group p $code]]
            }
            lappend items($plate,z) [list $tie $net vcm [bank::gate $group p $code]]
        }
    }
    set row [list {*}$items(t,n) {*}$items(t,z) island {*}$items(t,p) {*}$items(b,p) end \
                 {*}$items(b,z) {*}$items(b,n)]

    set cursor -2.0
    set devices {}
    set islands {}
    foreach item $row {
        if {$item eq "island"} {
            set islandRight [expr {$cursor + 0.4 - 0.45}]
            set cursor [expr {$islandRight - 0.77}]
            continue
        }
        if {$item eq "end"} {
            set islandLeft [expr {$cursor + 0.4 - 0.77}]
            lappend islands [list $islandLeft $islandRight]
            set cursor [expr {$islandLeft - 0.45}]
            continue
        }
        lassign $item cell netA netB gate
        lassign $mos($cell,diff) dx1 dy1 dx2 dy2
        set xl [expr {$cursor - ($dx2 - $dx1)}]
        lappend devices [list $xl $cell $netA $netB $gate bot left]
        set cursor [expr {$xl - 0.4}]
    }

    # Inverters at the outer left end
    set cursor [expr {$cursor - 0.8}]
    foreach net [list ${code}\[3\] ${code}\[2\] ${code}\[1\] ${code}\[0\] band2] {
        set bar [expr {$net eq "band2" ? "band2b" : "${code}b[string index $net end-1]"}]
        lassign $mos($invN,diff) dx1 dy1 dx2 dy2
        set xl [expr {$cursor - ($dx2 - $dx1)}]
        lappend devices [list $xl $invN $bar vss $net top left]
        set cursor [expr {$xl - 0.4}]
    }
    set islandRight [expr {$cursor + 0.4 - 0.45}]
    set cursor [expr {$islandRight - 0.77}]
    foreach net [list ${code}\[3\] ${code}\[2\] ${code}\[1\] ${code}\[0\] band2] {
        set bar [expr {$net eq "band2" ? "band2b" : "${code}b[string index $net end-1]"}]
        lassign $mos($invP,diff) dx1 dy1 dx2 dy2
        set xl [expr {$cursor - ($dx2 - $dx1)}]
        lappend devices [list $xl $invP $bar vdd $net top left]
        set cursor [expr {$xl - 0.4}]
    }
    set islandLeft [expr {$cursor + 0.4 - 0.77}]
    set inverterIsland [list $islandLeft $islandRight]

    # Mirror the switches into the right half
    set mirrored {}
    foreach d $devices {
        lassign $d xl cell netA netB gate gside side
        if {[string match *inv* $cell]} continue
        lassign $mos($cell,diff) dx1 dy1 dx2 dy2
        set swap [lmap n [list $netA $netB] {bank::mirror_net $n $fixed}]
        lappend mirrored [list [expr {-$xl - ($dx2 - $dx1)}] $cell {*}[lreverse $swap] $gate bot right]
    }
    lappend devices {*}$mirrored
    set rowIslands {}
    foreach isl $islands {
        lassign $isl a b
        lappend rowIslands [list $a $b] [list [expr {-$b}] [expr {-$a}]]
    }
    lappend rowIslands $inverterIsland

    # Devices, stripes and gates
    set codeNets [list ${code}\[3\] ${code}\[2\] ${code}\[1\] ${code}\[0\] band2 ${code}b3 ${code}b2 ${code}b1 ${code}b0 band2b]
    set i 0
    foreach n $codeNets { set yCode($n) [expr {$code0 + 0.8 * $i}]; incr i }
    set codeConn [dict create]
    set xMin 1e9; set xMax -1e9
    foreach d $devices {
        lassign $d xl cell netA netB gate gside side
        lassign $mos($cell,diff) dx1 dy1 dx2 dy2
        set ox [expr {$xl - $dx1}]
        set oy [expr {$yd - $dy1}]
        set xMin [expr {min($xMin, $xl)}]
        set xMax [expr {max($xMax, $xl + $dx2 - $dx1)}]
        bank::place $cell $ox $oy
        lassign $mos($cell,gate) gx1 gy1 gx2 gy2
        set gx [expr {$ox + ($gx1 + $gx2)/2}]
        set gy [expr {$oy + ($gy1 + $gy2)/2}]
        lassign $mos($cell,sd) sa sb
        set stripes [list [expr {$ox + $sa}] $netA [expr {$ox + $sb}] $netB]
        if {$gside eq "bot"} {
            foreach {sx net} $stripes {
                if {$net eq "vcm"} {
                    set yrow $vcm
                    set layer metal2
                    dict lappend connections vcm $sx
                } else {
                    lassign [bank::part $net $fixed $side] region rowName part
                    set yrow [dict get $plan $region$rowName]
                    set layer [expr {$region eq "T" ? "metal3" : "metal2"}]
                    dict lappend connections [list $region $rowName $part] $sx
                }
                bank::rect metal1 [expr {$sx - 0.13}] [expr {$oy + $dy2 - 0.3}] [expr {$sx + 0.13}] [expr {$yrow + 0.16}]
                bank::via_up $layer $sx $yrow
            }
            bank::rect metal1 [expr {$gx - 0.13}] [expr {$yCode($gate) - 0.16}] [expr {$gx + 0.13}] $gy
            bank::via1 $gx $yCode($gate)
            dict lappend codeConn $gate $gx
        } else {
            # Inverter: output down to its line, source to the tap ring, gate over on metal3
            foreach {sx net} $stripes {
                if {$net eq "vss" || $net eq "vdd"} {
                    set yr [expr {$net eq "vss" ? $pInner1 - 0.085 : $nInner1 - 0.085}]
                    bank::rect metal1 [expr {$sx - 0.13}] $yr [expr {$sx + 0.13}] [expr {$oy + $dy1 + 0.3}]
                    bank::mcon $sx $yr
                } else {
                    bank::rect metal1 [expr {$sx - 0.13}] [expr {$yCode($net) - 0.16}] [expr {$sx + 0.13}] [expr {$oy + $dy1 + 0.3}]
                    bank::via1 $sx $yCode($net)
                    dict lappend codeConn $net $sx
                }
            }
            bank::rect metal1 [expr {$gx - 0.13}] $gy [expr {$gx + 0.13}] [expr {$gy + 0.61}]
            bank::via1 $gx [expr {$gy + 0.45}]
            bank::rect metal2 [expr {$gx - 0.2}] [expr {$gy + 0.29}] [expr {$gx + 0.2}] [expr {$gy + 1.1}]
            bank::via2 $gx [expr {$gy + 0.9}]
            bank::rect metal3 [expr {$gx - 0.25}] [expr {$yCode($gate) - 0.25}] [expr {$gx + 0.25}] [expr {$gy + 0.9}]
            bank::via2 $gx $yCode($gate)
            dict lappend codeConn $gate $gx
        }
    }

    # OUTLINE
    set arrayLeft [expr {[dict get [lindex $columns 0] x] - $unit_half_x}]
    set xLeft [expr {min($arrayLeft, $xMin - 1.6) - 1.2}]
    set xRight [expr {-$xLeft}]
    set strapL [expr {$xLeft + 0.4}]
    set strapR [expr {$xRight - 0.4}]

    # Tap rings: n-well islands on vdd, one p-tap ring on vss around the row
    foreach isl $rowIslands {
        lassign $isl a b
        set ia [expr {$a + 0.37}]; set ib [expr {$b - 0.37}]
        bank::rect nwell $a [expr {$nInner1 - 0.37}] $b [expr {$nInner2 + 0.37}]
        bank::tapring n $ia $nInner1 $ib $nInner2
        foreach x [list [expr {$ia - 0.085}] [expr {$ib + 0.085}]] {
            bank::mcon $x [expr {$nInner1 - 0.085}]
            bank::rect metal1 [expr {$x - 0.15}] 4.4 [expr {$x + 0.15}] [expr {$nInner1 - 0.085}]
        }
    }
    set pa [expr {$xMin - 1.2}]
    set pb [expr {$xMax + 1.2}]
    foreach isl $rowIslands {
        set pa [expr {min($pa, [lindex $isl 0] - 0.45)}]
        set pb [expr {max($pb, [lindex $isl 1] + 0.45)}]
    }
    bank::tapring p $pa $pInner1 $pb $pInner2
    foreach x [list [expr {$pa - 0.085}] [expr {$pb + 0.085}]] {
        bank::mcon $x [expr {$pInner1 + 1.0}]
        bank::rect metal1 [expr {$x - 0.15}] 1.0 [expr {$x + 0.15}] [expr {$pInner1 + 1.0}]
    }

    # RAILS AND END STRAPS
    bank::rect metal1 $xLeft 0.0 $xRight 2.0
    bank::rect metal1 [expr {$pa + 0.3}] 2.6 [expr {$pb - 0.3}] 4.6
    set strapTop [expr {$code eq "c2" ? [bank::y 7] : [dict get $plan BSH]}]
    foreach x [list $strapL $strapR] {
        bank::rect metal1 [expr {$x - 0.2}] 0.0 [expr {$x + 0.2}] $strapTop
    }

    # BUS ROWS
    # Crossings on the axis, vss shields between the fixed pair and between the two plates
    foreach plate {T B} layer {metal3 metal2} {
        foreach group {F B0 B1 B2 B3 A} {
            set ya [dict get $plan $plate${group}a]
            set yb [dict get $plan $plate${group}b]
            bank::cross $layer $ya $yb
            dict lappend connections [list $plate ${group}a left] -0.3
            dict lappend connections [list $plate ${group}b right] -0.3
            dict lappend connections [list $plate ${group}b left] -1.2
            dict lappend connections [list $plate ${group}a right] 1.2
        }
        set ysh [dict get $plan ${plate}SH]
        bank::rect $layer $xLeft [expr {$ysh - 0.25}] $xRight [expr {$ysh + 0.25}]
        foreach x [list $strapL $strapR] { bank::via_up $layer $x $ysh }
    }
    bank::rect metal2 $xLeft [expr {$shield - 0.25}] $xRight [expr {$shield + 0.25}]
    foreach x [list $strapL $strapR] { bank::via1 $x $shield }

    # Top-plate tracks cross the bottom-plate rows over vss on metal3
    foreach x [array names strips] {
        set a [expr {[tcl::mathfunc::min {*}$strips($x)] - 0.3}]
        set b [expr {[tcl::mathfunc::max {*}$strips($x)] + $track_width + 0.3}]
        # capm.11 keeps the strip 1.34 um from the MIM of the ring row
        bank::rect metal3 $a [expr {$shield - 0.3}] $b [expr {[bank::y -7] - $unit_half_y + 0.2 - 1.35}]
        bank::via2 [expr {($a + $b) / 2}] $shield
    }

    # Ports that leave at a row end reach the cell edge
    set edgePorts {}
    if {$code eq "c3"} {
        dict lappend connections {B Fa left} [expr {$xLeft + 0.35}]
        dict lappend connections {B Fa right} [expr {$xRight - 0.35}]
        set ya [dict get $plan BFa]
        lappend edgePorts [dict get $fixed Bp] metal2 $xLeft $ya [dict get $fixed Bn] metal2 $xRight $ya
    } else {
        dict lappend connections {T Fb left} [expr {$xLeft + 0.35}]
        dict lappend connections {T Fb right} [expr {$xRight - 0.35}]
        set yb [dict get $plan TFb]
        lappend edgePorts [dict get $fixed Tn] metal3 $xLeft $yb [dict get $fixed Tp] metal3 $xRight $yb
    }
    dict lappend connections vcm [expr {$xLeft + 0.35}] [expr {$xRight - 0.35}]

    dict for {key xs} $connections {
        set xs [lsort -real $xs]
        if {$key eq "vcm"} {
            bank::rect metal2 [expr {[lindex $xs 0] - 0.35}] [expr {$vcm - 0.25}] [expr {[lindex $xs end] + 0.35}] [expr {$vcm + 0.25}]
            continue
        }
        lassign $key plate rowName part
        set y [dict get $plan $plate$rowName]
        set layer [expr {$plate eq "T" ? "metal3" : "metal2"}]
        set x1 [expr {[lindex $xs 0] - 0.25}]
        set x2 [expr {[lindex $xs end] + 0.25}]
        if {$x1 <= [expr {$xLeft + 0.1}]} { set x1 $xLeft }
        if {$x2 >= [expr {$xRight - 0.1}]} { set x2 $xRight }
        bank::rect $layer $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    }
    dict for {n xs} $codeConn {
        set xs [lsort -real $xs]
        bank::rect metal2 $xLeft [expr {$yCode($n) - 0.2}] [expr {[lindex $xs end] + 0.35}] [expr {$yCode($n) + 0.2}]
    }

    # RING OF DUMMIES (bank_c2)
    if {$code eq "c2"} {
        set ringRows [list -7 7]
        foreach column $columns {
            dict with column {}
            set s [expr {$flip ? -1 : 1}]
            set rowsHere $ringRows
            if {$bank eq "ring"} { set rowsHere {}; for {set r -7} {$r <= 7} {incr r} { lappend rowsHere $r } }
            foreach r $rowsHere {
                set y [bank::y $r]
                bank::place $unit $x $y $flip
                if {$r == -7 && [string map {E C} $id] in $::extra_fixed} {
                    # extra fixed unit on the channel's nearest track, the only one free at row -7
                    set token [lindex $tracks 0]
                    if {![string match F? $token]} { error "column $id has $token, not F, nearest its channel" }
                    foreach plate {T B} {
                        set x1 [shared::track_x $column $plate 0]
                        set x2 [expr {$x1 + $track_width}]
                        if {$plate eq "T"} {
                            set inner [expr {$x + $s * ($contact_left + 0.3)}]
                            bank::rect metal4 [expr {$s > 0 ? $x1 : $x2}] [expr {$y - 0.4}] $inner [expr {$y + 0.4}]
                        } else {
                            set inner [expr {$x + $s * ($unit_half_x - 0.1)}]
                            bank::rect metal3 $inner [expr {$y - 0.4}] [expr {$s > 0 ? $x2 : $x1}] [expr {$y + 0.4}]
                        }
                    }
                    lappend ::bank::extra [list $token $x $r]
                    continue
                }
                # plates shorted on metal4, bottom plate down to the vss line
                bank::rect metal4 [expr {$x + $s * ($::contact_right - 0.3)}] [expr {$y - 0.6}] [expr {$x + $s * 3.18}] [expr {$y + 0.6}]
                bank::via2 [expr {$x + $s * ($mim_right + 0.44)}] $y
            }
            if {$bank eq "ring"} {
                set xs [expr {$x + $s * ($mim_right + 0.44)}]
                bank::rect metal2 [expr {$xs - 0.25}] [expr {[bank::y -7] - 0.3}] [expr {$xs + 0.25}] [expr {[bank::y 7] + 0.3}]
                set ringX($side) $xs
            }
        }
        foreach r $ringRows {
            set y [bank::y $r]
            bank::rect metal2 [expr {$ringX(left) - 0.25}] [expr {$y - 0.3}] [expr {$ringX(right) + 0.25}] [expr {$y + 0.3}]
            bank::rect metal2 $strapL [expr {$y - 0.3}] $ringX(left) [expr {$y + 0.3}]
            bank::rect metal2 $ringX(right) [expr {$y - 0.3}] $strapR [expr {$y + 0.3}]
            foreach x [list $strapL $strapR] { bank::via1 $x $y }
        }
    }

    # SHIELDS BETWEEN THE BANKS (bank_c2)
    # C2's top-plate tracks carry the other half's vo and C3's carry vg, so their coupling
    # takes from C3 at the codes that switch both in. A vss track down the middle of each
    # channel where they meet holds it off, tied to the shield row below.
    if {$code eq "c2"} {
        set count [llength $columns]
        for {set i 0} {$i < $count - 1} {incr i} {
            set a [lindex $columns $i]
            set b [lindex $columns [expr {$i + 1}]]
            set banks [list [dict get $a bank] [dict get $b bank]]
            if {[lsort $banks] ne {c2 c3}} continue
            set low [expr {[shared::track_x $a T [expr {[llength [dict get $a tracks]] - 1}]] + $track_width}]
            set high [shared::track_x $b T [expr {[llength [dict get $b tracks]] - 1}]]
            if {$high - $low < 1.0} { error "no room for a shield between [dict get $a id] and [dict get $b id]" }
            set xs [expr {round(($low + $high) * 100.0) / 200.0}]
            set ysh [dict get $plan TSH]
            bank::rect metal4 [expr {$xs - 0.2}] $ysh [expr {$xs + 0.2}] [expr {[bank::y 6] + $unit_half_y}]
            bank::via3 $xs $ysh
        }
    }

    # FIXED NETS OUT
    set ports {}
    set yTop [expr {$code eq "c2" ? $top : [bank::y 6] + $unit_half_y + 1.0}]
    if {$code eq "c3"} {
        # vg down from row a past the switch row's middle; it leaves row a at 1.2 um from the
        # axis, clear of the centre channel's tracks, and steps out below them
        set ya [dict get $plan TFa]
        set yStep [dict get $plan vcm]
        foreach x {-2.0 2.0} net [list [dict get $fixed Tp] [dict get $fixed Tn]] {
            set xa [expr {0.6 * $x}]
            bank::via3 $xa $ya
            bank::rect metal4 [expr {$xa - 0.2}] [expr {$yStep - 0.2}] [expr {$xa + 0.2}] $ya
            bank::rect metal4 $xa [expr {$yStep - 0.2}] $x [expr {$yStep + 0.2}]
            bank::rect metal4 [expr {$x - 0.2}] 0.0 [expr {$x + 0.2}] [expr {$yStep + 0.2}]
            lappend ports $net metal4 [expr {$x - 0.2}] 0.0 [expr {$x + 0.2}] 0.6
        }
    } else {
        # vx up over the array on metal5
        set ya [dict get $plan BFa]
        foreach x {-1.6 1.6} net [list [dict get $fixed Bp] [dict get $fixed Bn]] {
            bank::via2 $x $ya
            bank::via3 $x $ya
            bank::via4 $x $ya
            bank::rect metal5 [expr {$x - 0.8}] $ya [expr {$x + 0.8}] $yTop
            lappend ports $net metal5 [expr {$x - 0.8}] [expr {$yTop - 1.6}] [expr {$x + 0.8}] $yTop
        }
    }
    foreach {net layer x y} $edgePorts {
        set x2 [expr {$x < 0 ? $x + 1.0 : $x - 1.0}]
        lappend ports $net $layer $x [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    }

    bank::flush_cuts

    # PORTS
    foreach {net layer x1 y1 x2 y2} $ports { bank::pin $net $layer $x1 $y1 $x2 $y2 }
    foreach n [list ${code}\[3\] ${code}\[2\] ${code}\[1\] ${code}\[0\] band2] {
        bank::pin $n metal2 $xLeft [expr {$yCode($n) - 0.2}] [expr {$xLeft + 1.0}] [expr {$yCode($n) + 0.2}]
    }
    bank::pin vcm metal2 $xLeft [expr {$vcm - 0.25}] [expr {$xLeft + 1.0}] [expr {$vcm + 0.25}]
    bank::pin vdd metal1 [expr {$pa + 0.3}] 2.6 [expr {$pa + 2.3}] 4.6
    bank::pin vss metal1 $xLeft 0.0 [expr {$xLeft + 2.0}] 2.0

    # CENTROIDS
    # Per group and per half, from the centre of the shared array
    array set sum {}
    foreach column $columns {
        dict with column {}
        if {$bank ne $code} continue
        set r -6
        foreach token $map {
            regexp {^(F|A|B\d)([pn])$} $token -> group half
            foreach key [list $group $token half_$half] { lappend sum($key) [list $x [expr {$r * $row_pitch}]] }
            incr r
        }
    }
    foreach item $::bank::extra {
        lassign $item token x r
        regexp {^(F)([pn])$} $token -> group half
        foreach key [list $group $token half_$half] { lappend sum($key) [list $x [expr {$r * $row_pitch}]] }
    }
    foreach key [lsort [array names sum]] {
        set n [llength $sum($key)]
        set sx 0.0; set sy 0.0
        foreach p $sum($key) { set sx [expr {$sx + [lindex $p 0]}]; set sy [expr {$sy + [lindex $p 1]}] }
        puts [format "CENTROID %-7s units %3d  dx %6.2f  dy %6.2f um" $key $n [expr {$sx / $n}] [expr {$sy / $n}]]
    }
    puts "BANK $name units $units size [format %.2f [expr {$xRight - $xLeft}]] x [format %.2f $yTop] um mid [format %.3f $mid]"
}
