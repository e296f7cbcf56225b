namespace eval bank {
    variable vias {}
    variable unit
    variable mos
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
    variable vias
    lappend vias [list $layer $x1 $y1 $x2 $y2]
}

proc bank::flush_cuts {} {
    variable vias
    foreach v $vias { bank::rect {*}$v }
    set vias {}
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

proc bank::mcon {x y} {
    bank::rect locali [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    bank::rect metal1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    bank::cut mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
}

# Tap ring of width 0.17 with the inner box given; kind is p or n.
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
    bank::cut $c $X1 [expr {$y1+0.1}] $x1 [expr {$y2-0.1}]
    bank::cut $c $x2 [expr {$y1+0.1}] $X2 [expr {$y2-0.1}]
}

# Rectangles of one layer in a saved .mag, in um
proc bank::rects {file layer} {
    set f [open $file]; set text [read $f]; close $f
    set scale 0.01
    if {[regexp {magscale (\d+) (\d+)} $text -> num den]} { set scale [expr {0.01*$num/$den}] }
    set out {}; set current ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> current]} continue
        if {[lsearch -exact $layer $current] >= 0 &&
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

# GENERATED CELLS

proc bank::make_unit {cell side} {
    variable unit
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $side
    dict set p l $side
    set generated [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 {*}$p]
    cellname rename $generated $cell
    load $cell
    save $cell
    set file $cell.mag
    set unit(m3) [bank::bbox [bank::rects $file metal3]]
    set unit(cap) [bank::bbox [bank::rects $file {mimcap mimcapcontact}]]
    set unit(contact) [bank::bbox [bank::rects $file mimcapcontact]]
    set unit(strip) [bank::bbox [bank::rects $file via3]]
    return $cell
}

# nf=1 device; gate contact at the bottom (bot) or top (top).
# At L = 0.15 the generator alternates gate contacts on multi-finger devices, so a wide
# switch is drawn as nf=1 devices in parallel, contacted below to leave the drains free upward.
proc bank::make_mos {cell type w gate} {
    variable mos
    set p [sky130::sky130_fd_pr__${type}fet_01v8_defaults]
    dict set p w $w
    dict set p l 0.15
    dict set p nf 1
    dict set p guard 0
    dict set p topc [expr {$gate eq "top"}]
    dict set p botc [expr {$gate eq "bot"}]
    set generated [magic::gencell_makecell sky130::sky130_fd_pr__${type}fet_01v8 {*}$p]
    cellname rename $generated $cell
    load $cell
    save $cell
    set file $cell.mag
    set diff [bank::bbox [bank::rects $file [list ${type}diff ${type}diffc ${type}mos]]]
    set contacts [lsort -real -index 0 [bank::rects $file ${type}diffc]]
    set gatecut [bank::bbox [bank::rects $file polycont]]
    set mos($cell,diff) $diff
    set mos($cell,sd) [list [expr {([lindex $contacts 0 0]+[lindex $contacts 0 2])/2}] \
                           [expr {([lindex $contacts 1 0]+[lindex $contacts 1 2])/2}]]
    set mos($cell,gate) $gatecut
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

proc bank::width_name {w} { return [string map {. p} [format %.2f $w]] }

# Plate nets of a group in one half (p or n)
proc bank::group_nets {group half tfix bfix} {
    set i [expr {$half eq "p" ? 0 : 1}]
    if {$group eq "F"} { return [list [lindex $tfix $i] [lindex $bfix $i]] }
    regexp {B(\d)} $group -> k
    return [list t$half$k b$half$k]
}

# BUILD ONE BANK
#   qmap   groups of one quadrant, by column from the centre outward, each listed by row from the centre
#          (F fixed, B0..B3 bits, B0h a single unit per half, D dummy)
#   flip0  1 turns the outer unit columns so that their bottom plates face the cell edge; inner
#          columns alternate from there
#   wn     NMOS width of the top and bottom switch of each bit, PMOS twice that
proc bank::build {name side qmap flip0 tfix bfix code wn} {
    variable unit
    variable mos
    set ::bank::vias {}
    foreach f [glob -nocomplain ${name}.mag ${name}_*.mag] { file delete $f }

    # GENERATED CELLS
    set cu [bank::make_unit ${name}_cu $side]
    set wmax 4.0
    set insts {}
    foreach w $wn { lappend insts [list n $w] [list p [expr {2*$w}]] }
    lappend insts [list n 0.42]
    foreach item $insts {
        lassign $item type w
        set count [expr {int(ceil($w/$wmax - 1e-9))}]
        set wi [expr {$w/$count}]
        set cellname ${name}_${type}[bank::width_name $wi]b
        if {![info exists mos($cellname,diff)]} { bank::make_mos $cellname $type $wi bot }
    }
    set invn [bank::make_mos ${name}_n0p50t n 0.5 top]
    set invp [bank::make_mos ${name}_p1p00t p 1.0 top]

    load $name
    snap internal

    lassign $unit(m3) mx1 my1 mx2 my2
    lassign $unit(cap) cx1 cy1 cx2 cy2
    lassign $unit(contact) kx1 ky1 kx2 ky2
    lassign $unit(strip) sx1 sy1 sx2 sy2
    if {abs($mx1 + $mx2) > 0.01} { error "unit plate is not centred" }
    set hw $mx2
    set hh $my2
    set insT [expr {$cx1 - $mx1}]
    set insB [expr {$mx2 - $cx2}]
    set insY [expr {$my2 - $cy2}]
    set cinT [expr {$kx1 - $mx1}]
    set pitchY [expr {ceil((2*$hh - $insY + 1.4)/0.05)*0.05}]

    # ARRAY MAP
    set Q [llength $qmap]
    set QR [llength [lindex $qmap 0]]
    set NC [expr {2*$Q}]
    set NR [expr {2*$QR}]
    for {set qx 0} {$qx < $Q} {incr qx} {
        for {set qy 0} {$qy < $QR} {incr qy} {
            set g [lindex $qmap $qx $qy]
            set cl [expr {$Q-1-$qx}]; set cr [expr {$Q+$qx}]
            set rt [expr {$QR+$qy}]; set rb [expr {$QR-1-$qy}]
            set spots [list $cl $rt p $cr $rb p $cr $rt n $cl $rb n]
            # A single unit per half: the two halves sit on one diagonal through the centre
            if {$g eq "B0h"} { set spots [list $cl $rt p $cr $rb n $cr $rt - $cl $rb -] }
            foreach {c r h} $spots {
                if {$g eq "D" || $h eq "-"} {
                    set dummy($c,$r) 1
                    set net($c,$r) {vss vss}
                } else {
                    set net($c,$r) [bank::group_nets [string map {B0h B0} $g] $h $tfix $bfix]
                }
            }
        }
    }

    # Tracks of one column, nearest first; a net whose units lie lower sits nearer the units
    for {set c 0} {$c < $NC} {incr c} {
        foreach plate {T B} { array unset top$plate; array set top$plate {} }
        for {set r 0} {$r < $NR} {incr r} {
            lassign $net($c,$r) tnet bnet
            if {![info exists dummy($c,$r)]} { set topT($tnet) $r }
            set topB($bnet) $r
        }
        foreach plate {T B} {
            set pairs {}
            foreach {n r} [array get top$plate] { lappend pairs [list $n $r] }
            set list($c,$plate) [lmap p [lsort -integer -index 1 $pairs] {lindex $p 0}]
            foreach p $pairs { set maxrow($c,$plate,[lindex $p 0]) [lindex $p 1] }
        }
        for {set r 0} {$r < $NR} {incr r} {
            foreach plate {T B} index {0 1} {
                if {$plate eq "T" && [info exists dummy($c,$r)]} continue
                set n [lindex $net($c,$r) $index]
                foreach other [lrange $list($c,$plate) 0 [expr {[lsearch -exact $list($c,$plate) $n]-1}]] {
                    if {$maxrow($c,$plate,$other) >= $r} { error "column $c: $n at row $r crosses $other" }
                }
            }
        }
    }

    # Column turn
    # Columns alternate, so every channel carries the tracks of one plate only. A flipped column
    # has its bottom plate contacts on the left.
    for {set c 0} {$c < $Q} {incr c} {
        set flip($c) [expr {($c + $flip0) % 2}]
        set flip([expr {$NC-1-$c}]) [expr {!$flip($c)}]
    }

    # CHANNEL WIDTHS
    # Metal3 keeps 1.34 um from every MIM that it does not belong to (capm.11); that sets the
    # row pitch and the gap between bottom-plate tracks and a neighbouring top-plate edge.
    set padT [expr {max(0.05, 0.45 - $cinT)}]
    set padB 0.45
    for {set ch 0} {$ch <= $NC} {incr ch} {
        if {$ch == 0} {
            set chan($ch,L) {}; set ctype($ch,L) none; set ins($ch,L) $insB; set pad($ch,L) $padB
        } else {
            set c [expr {$ch-1}]
            if {!$flip($c)} {
                set chan($ch,L) $list($c,B); set ctype($ch,L) B; set ins($ch,L) $insB; set pad($ch,L) $padB
            } else {
                set chan($ch,L) $list($c,T); set ctype($ch,L) T; set ins($ch,L) $insT; set pad($ch,L) $padT
            }
        }
        if {$ch == $NC} {
            set chan($ch,R) {}; set ctype($ch,R) none; set ins($ch,R) $insB; set pad($ch,R) $padB
        } else {
            if {!$flip($ch)} {
                set chan($ch,R) $list($ch,T); set ctype($ch,R) T; set ins($ch,R) $insT; set pad($ch,R) $padT
            } else {
                set chan($ch,R) $list($ch,B); set ctype($ch,R) B; set ins($ch,R) $insB; set pad($ch,R) $padB
            }
        }
        set nL [llength $chan($ch,L)]; set nR [llength $chan($ch,R)]
        set w [expr {$pad($ch,L) + $pad($ch,R) + 0.9*($nL + $nR)}]
        if {$ctype($ch,L) eq "B" && $nL > 0} { set w [expr {max($w, $pad($ch,L) + 0.9*$nL - 0.4 + 1.4 - $ins($ch,R))}] }
        if {$ctype($ch,R) eq "B" && $nR > 0} { set w [expr {max($w, $pad($ch,R) + 0.9*$nR - 0.4 + 1.4 - $ins($ch,L))}] }
        set w [expr {max($w, 1.4 - $ins($ch,L), 1.4 - $ins($ch,R), 1.0)}]
        set W($ch) [expr {ceil($w/0.05 - 1e-6)*0.05}]
    }
    set X(-1) 0.0
    for {set ch 0} {$ch <= $NC} {incr ch} {
        set X($ch) [expr {$X([expr {$ch-1}]) + 2*$hw + $W($ch)}]
    }
    set shift [expr {($X(-1) + $X($NC))/2}]
    for {set c -1} {$c <= $NC} {incr c} { set X($c) [expr {$X($c) - $shift}] }
    set flip(-1) 0
    set flip($NC) 1

    # Track boxes: channel ch, side L or R
    foreach key [array names chan] {
        lassign [split $key ,] ch s
        set i 0
        foreach n $chan($key) {
            if {$s eq "L"} {
                set x1 [expr {$X([expr {$ch-1}]) + $hw + $pad($ch,L) + 0.9*$i}]
            } else {
                set x1 [expr {$X($ch) - $hw - $pad($ch,R) - 0.9*$i - 0.5}]
            }
            set track($ch,$s,$n) [list $x1 [expr {$x1 + 0.5}]]
            incr i
        }
    }

    # VERTICAL PLAN
    set yCode0 5.9
    set codeNets {}
    foreach k {3 2 1 0} { lappend codeNets ${code}\[$k\] }
    foreach k {3 2 1 0} { lappend codeNets ${code}b$k }
    set i 0
    foreach n $codeNets { set yCode($n) [expr {$yCode0 + 0.8*$i}]; incr i }
    set yd [expr {$yCode0 + 0.8*7 + 2.5}]
    set nInner1 [expr {$yd - 0.75}]
    set nInner2 [expr {$yd + $wmax + 0.6}]
    set pInner1 [expr {$nInner1 - 0.17 - 0.2 - 0.45}]
    set pInner2 [expr {$nInner2 + 0.17 + 0.2 + 0.45}]
    # Bus stack
    # Top-plate buses on metal3 lie nearer the switches and bottom-plate buses on metal2 lie above
    # them, with a vss line between. No top-plate stripe then crosses a bottom-plate bus, and no
    # bottom-plate track from the array crosses a top-plate bus. The stack keeps 25 slots because
    # the array and the cell outline are placed from its top.
    set topNets {}
    set bottomNets {}
    foreach k {0 1 2 3} {
        lappend topNets tp$k tn$k
        lappend bottomNets bp$k bn$k
    }
    lappend topNets {*}$tfix
    lappend bottomNets {*}$bfix
    set yVcm [expr {$pInner2 + 0.17 + 0.9}]
    set yBus(vcm) $yVcm
    set i 2
    foreach n $topNets { set yBus($n) [expr {$yVcm + $i}]; set busLayer($n) metal3; incr i }
    set yShield [expr {$yVcm + $i + 1}]
    set i [expr {$i + 3}]
    foreach n $bottomNets { set yBus($n) [expr {$yVcm + $i}]; set busLayer($n) metal2; incr i }
    set busLayer(vcm) metal2
    set yBusTop [expr {$yVcm + 24}]
    if {$i != 25} { error "bus stack does not fill its 25 slots" }
    set Y(-1) [expr {$yBusTop + 0.3 + 1.45 + $hh - $insY}]
    for {set r 0} {$r <= $NR} {incr r} { set Y($r) [expr {$Y(-1) + ($r+1)*$pitchY}] }
    set yTop [expr {$Y($NR) + $hh + 0.6 + 2.0}]
    set xLeft [expr {$X(-1) - $hw - 0.5}]
    set xRight [expr {$X($NC) + $hw + 0.5}]

    # UNITS
    set units 0
    set dummies 0
    for {set c -1} {$c <= $NC} {incr c} {
        for {set r -1} {$r <= $NR} {incr r} {
            bank::place $cu $X($c) $Y($r) $flip($c)
            set ring [expr {$c < 0 || $c >= $NC || $r < 0 || $r >= $NR}]
            if {$ring || [info exists dummy($c,$r)]} {
                incr dummies
                set s [expr {$flip($c) ? -1 : 1}]
                # Dummy plates shorted on metal4
                bank::rect metal4 [expr {$X($c) + $s*($kx2 - 0.3)}] [expr {$Y($r) - 0.6}] \
                    [expr {$X($c) + $s*($sx2 + 0.05)}] [expr {$Y($r) + 0.6}]
                if {$ring} { bank::via2 [expr {$X($c) + $s*($cx2 + 0.44)}] $Y($r) }
            } else {
                incr units
            }
        }
    }

    # STUBS AND TRACKS
    set busConn [dict create]
    set portCandidates {}
    for {set c 0} {$c < $NC} {incr c} {
        if {!$flip($c)} {
            set chB [expr {$c+1}]; set sB L; set chT $c; set sT R
        } else {
            set chB $c; set sB R; set chT [expr {$c+1}]; set sT L
        }
        for {set r 0} {$r < $NR} {incr r} {
            lassign $net($c,$r) tnet bnet
            lassign $track($chB,$sB,$bnet) x1 x2
            if {!$flip($c)} {
                bank::rect metal3 [expr {$X($c) + $hw - 0.1}] [expr {$Y($r) - 0.4}] $x2 [expr {$Y($r) + 0.4}]
            } else {
                bank::rect metal3 $x1 [expr {$Y($r) - 0.4}] [expr {$X($c) - $hw + 0.1}] [expr {$Y($r) + 0.4}]
            }
            if {[info exists dummy($c,$r)]} continue
            lassign $track($chT,$sT,$tnet) x1 x2
            if {!$flip($c)} {
                bank::rect metal4 $x1 [expr {$Y($r) - 0.4}] [expr {$X($c) - $hw + $cinT + 0.2}] [expr {$Y($r) + 0.4}]
            } else {
                bank::rect metal4 [expr {$X($c) + $hw - $cinT - 0.2}] [expr {$Y($r) - 0.4}] $x2 [expr {$Y($r) + 0.4}]
            }
        }
        foreach plate {T B} ch [list $chT $chB] s [list $sT $sB] layer {metal4 metal3} {
            foreach n $list($c,$plate) {
                lassign $track($ch,$s,$n) x1 x2
                set xc [expr {($x1 + $x2)/2}]
                set ytrack [expr {$Y($maxrow($c,$plate,$n)) + 0.4}]
                set last [expr {$n eq [lindex $list($c,$plate) end]}]
                if {$last} { lappend portCandidates [list $n $xc $layer $ch $s $x1 $x2] }
                if {$n eq "vss"} {
                    bank::rect $layer $x1 [expr {$Y(-1) - 0.3}] $x2 $ytrack
                    bank::via2 $xc $Y(-1)
                    continue
                }
                set trackTop($ch,$s,$n) $ytrack
                bank::rect $layer $x1 [expr {$yBus($n) - 0.3}] $x2 $ytrack
                if {$layer eq "metal4"} { bank::via3 $xc $yBus($n) } else { bank::via2 $xc $yBus($n) }
                dict lappend busConn $n $xc
            }
        }
    }

    # Ring wiring on metal2 under the dummies, tied to both vss rails
    set xsL [expr {$X(-1) + $cx2 + 0.44}]
    set xsR [expr {$X($NC) - $cx2 - 0.44}]
    bank::rect metal2 [expr {$xsL - 0.25}] [expr {$Y(-1) - 0.3}] [expr {$xsR + 0.25}] [expr {$Y(-1) + 0.3}]
    bank::rect metal2 [expr {$xsL - 0.25}] [expr {$Y($NR) - 0.3}] [expr {$xsR + 0.25}] [expr {$Y($NR) + 0.3}]
    foreach xs [list $xsL $xsR] {
        bank::rect metal2 [expr {$xs - 0.25}] [expr {$Y(-1) - 0.3}] [expr {$xs + 0.25}] [expr {$yTop - 0.84}]
        bank::via1 $xs [expr {$yTop - 1.0}]
        bank::via1 $xs $Y(-1)
        bank::rect metal1 [expr {$xs - 0.2}] 4.87 [expr {$xs + 0.2}] $Y(-1)
        bank::via1 $xs 5.03
        bank::rect metal2 [expr {$xs - 0.2}] 0.84 [expr {$xs + 0.2}] 5.19
        bank::via1 $xs 1.0
        bank::via1 $xs $yShield
    }
    bank::rect metal2 [expr {$xsL - 0.16}] [expr {$yShield - 0.3}] [expr {$xsR + 0.16}] [expr {$yShield + 0.3}]

    # Port tracks up to the top edge, outermost candidate of each half
    set topPorts {}
    foreach n [list [lindex $tfix 0] [lindex $bfix 0] [lindex $tfix 1] [lindex $bfix 1]] half {L L R R} {
        set best {}
        foreach cand $portCandidates {
            if {[lindex $cand 0] ne $n} continue
            set x [lindex $cand 1]
            if {($half eq "L") != ($x < 0)} continue
            if {$best eq "" || ($half eq "L" ? $x < [lindex $best 1] : $x > [lindex $best 1])} { set best $cand }
        }
        if {$best eq ""} { error "no free track for port $n" }
        lassign $best n xc layer ch s x1 x2
        bank::rect $layer $x1 $trackTop($ch,$s,$n) $x2 $yTop
        if {$layer eq "metal4"} {
            bank::rect metal3 $x1 [expr {$yTop - 0.8}] $x2 $yTop
            bank::cut via3 [expr {$xc - 0.16}] [expr {$yTop - 0.56}] [expr {$xc + 0.16}] [expr {$yTop - 0.24}]
        }
        dict set topPorts $n [list $x1 [expr {$yTop - 0.6}] $x2 $yTop]
    }

    # SWITCH ROW
    # Left half from the cell edge inward. The top-plate switches and their vcm ties come first and
    # the bottom-plate ones last, with a vss stripe between, to keep the stripes of the two plates
    # from running side by side. Each entry holds the cell, stripe nets (outer, inner) and gate net.
    foreach plate {t b} fixed [list [lindex $tfix 0] [lindex $bfix 0]] {
        foreach group {p n ties} { set switches($group,$plate) {} }
        for {set k 3} {$k >= 0} {incr k -1} {
            foreach type {p n} {
                set w [expr {$type eq "p" ? 2*[lindex $wn $k] : [lindex $wn $k]}]
                set gate [expr {$type eq "p" ? "${code}b$k" : "${code}\[$k\]"}]
                set count [expr {int(ceil($w/$wmax - 1e-9))}]
                set cellname ${name}_${type}[bank::width_name [expr {$w/$count}]]b
                for {set i 0} {$i < $count} {incr i} {
                    lappend switches($type,$plate) [list $cellname $fixed ${plate}p$k $gate]
                }
            }
            lappend switches(ties,$plate) [list ${name}_n0p42b vcm ${plate}p$k ${code}b$k]
        }
    }
    set row [list island {*}$switches(p,t) end {*}$switches(n,t) {*}$switches(ties,t) shield \
                 {*}[lreverse $switches(ties,b)] {*}[lreverse $switches(n,b)] \
                 island {*}[lreverse $switches(p,b)] end]

    # x of each device's diffusion, left half in local coordinates
    set cursor 0.0
    set placed {}
    set islands {}
    foreach item $row {
        if {$item eq "island"} {
            set islandStart $cursor
            set cursor [expr {$cursor + 0.2 + 0.17 + 0.4}]
            continue
        }
        if {$item eq "end"} {
            set cursor [expr {$cursor + 0.17 + 0.2}]
            lappend islands [list $islandStart $cursor]
            set cursor [expr {$cursor + 0.45}]
            continue
        }
        if {$item eq "shield"} {
            set shieldX [expr {$cursor + 0.4}]
            set cursor [expr {$cursor + 1.2}]
            continue
        }
        set cellname [lindex $item 0]
        lassign $mos($cellname,diff) dx1 dy1 dx2 dy2
        lappend placed [list $cursor {*}$item]
        set cursor [expr {$cursor + $dx2 - $dx1 + 0.4}]
    }
    set leftWidth [expr {$cursor - 0.4}]

    # Centre block: code inverters, NMOS then an n-well island of PMOS
    set centre {}
    set cursor 0.0
    foreach k {3 2 1 0} {
        lassign $mos($invn,diff) dx1 dy1 dx2 dy2
        lappend centre [list $cursor $invn ${code}b$k vss ${code}\[$k\]]
        set cursor [expr {$cursor + $dx2 - $dx1 + 0.4}]
    }
    set vcmGap [expr {$cursor - 0.4}]
    set cursor [expr {$cursor - 0.4 + 1.2}]
    set islandStart $cursor
    set cursor [expr {$cursor + 0.77}]
    foreach k {0 1 2 3} {
        lassign $mos($invp,diff) dx1 dy1 dx2 dy2
        lappend centre [list $cursor $invp ${code}b$k vdd ${code}\[$k\]]
        set cursor [expr {$cursor + $dx2 - $dx1 + 0.4}]
    }
    set cursor [expr {$cursor - 0.4 + 0.77}]
    set centreWidth $cursor
    set xc0 [expr {-$centreWidth/2}]
    set vcmX [expr {$xc0 + $vcmGap + 0.6}]
    lappend islands [list [expr {$islandStart + $xc0}] [expr {$cursor + $xc0}] centre]
    # The row ends in an n-well island, which must keep 1.27 um from the well of the centre block
    set offsetLeft [expr {$xc0 - 1.3 - $leftWidth}]

    # Device list in cell coordinates: x of diffusion left edge, cell, left stripe net, right stripe net, gate net, gate side
    set devices {}
    foreach p $placed {
        lassign $p x cellname outer inner gnet
        lassign $mos($cellname,diff) dx1 dy1 dx2 dy2
        set xl [expr {$x + $offsetLeft}]
        lappend devices [list $xl $cellname $outer $inner $gnet bot]
        set mirrored [string map {tp tn bp bn} $inner]
        set outerN [expr {$outer eq [lindex $tfix 0] ? [lindex $tfix 1] : ($outer eq [lindex $bfix 0] ? [lindex $bfix 1] : $outer)}]
        lappend devices [list [expr {-$xl - ($dx2 - $dx1)}] $cellname $mirrored $outerN $gnet bot]
    }
    foreach p $centre {
        lassign $p x cellname out supply gnet
        lappend devices [list [expr {$x + $xc0}] $cellname $out $supply $gnet top]
    }
    set rowIslands {}
    foreach isl $islands {
        if {[llength $isl] == 3} { lappend rowIslands [lrange $isl 0 1]; continue }
        lassign $isl a b
        lappend rowIslands [list [expr {$a + $offsetLeft}] [expr {$b + $offsetLeft}]]
        lappend rowIslands [list [expr {-$b - $offsetLeft}] [expr {-$a - $offsetLeft}]]
    }

    set bottomStripes {}
    set codeConn [dict create]
    set xMin 1e9; set xMax -1e9
    foreach d $devices {
        lassign $d xl cellname netL netR gnet gside
        lassign $mos($cellname,diff) dx1 dy1 dx2 dy2
        set ox [expr {$xl - $dx1}]
        set oy [expr {$yd - $dy1}]
        set xMin [expr {min($xMin, $xl)}]
        set xMax [expr {max($xMax, $xl + $dx2 - $dx1)}]
        bank::place $cellname $ox $oy
        lassign $mos($cellname,gate) gx1 gy1 gx2 gy2
        set gx [expr {$ox + ($gx1 + $gx2)/2}]
        set gy [expr {$oy + ($gy1 + $gy2)/2}]
        set stripes [list [expr {$ox + [lindex $mos($cellname,sd) 0]}] $netL [expr {$ox + [lindex $mos($cellname,sd) 1]}] $netR]
        if {$gside eq "bot"} {
            foreach {sx snet} $stripes {
                bank::rect metal1 [expr {$sx - 0.13}] [expr {$oy + $dy2 - 0.3}] [expr {$sx + 0.13}] [expr {$yBus($snet) + 0.16}]
                bank::via1 $sx $yBus($snet)
                if {$busLayer($snet) eq "metal3"} { bank::via2 $sx $yBus($snet) }
                if {$busLayer($snet) eq "metal2" && $snet ne "vcm"} { lappend bottomStripes $sx }
                dict lappend busConn $snet $sx
            }
            bank::rect metal1 [expr {$gx - 0.13}] [expr {$yCode($gnet) - 0.16}] [expr {$gx + 0.13}] $gy
            bank::via1 $gx $yCode($gnet)
            dict lappend codeConn $gnet $gx
        } else {
            # Inverter: drain down to its code line, source to the tap ring, gate up and over on metal3
            foreach {sx snet} $stripes {
                if {$snet eq "vss" || $snet eq "vdd"} {
                    set yr [expr {$snet eq "vss" ? $pInner1 - 0.085 : $nInner1 - 0.085}]
                    bank::rect metal1 [expr {$sx - 0.13}] $yr [expr {$sx + 0.13}] [expr {$oy + $dy1 + 0.3}]
                    bank::mcon $sx $yr
                } else {
                    bank::rect metal1 [expr {$sx - 0.13}] [expr {$yCode($snet) - 0.16}] [expr {$sx + 0.13}] [expr {$oy + $dy1 + 0.3}]
                    bank::via1 $sx $yCode($snet)
                    dict lappend codeConn $snet $sx
                }
            }
            bank::rect metal1 [expr {$gx - 0.13}] $gy [expr {$gx + 0.13}] [expr {$gy + 0.61}]
            bank::via1 $gx [expr {$gy + 0.45}]
            bank::rect metal2 [expr {$gx - 0.2}] [expr {$gy + 0.29}] [expr {$gx + 0.2}] [expr {$gy + 1.1}]
            bank::via2 $gx [expr {$gy + 0.9}]
            set ybot [expr {$cellname eq $invn ? 0.0 : $yCode($gnet) - 0.25}]
            bank::rect metal3 [expr {$gx - 0.25}] $ybot [expr {$gx + 0.25}] [expr {$gy + 0.9}]
            bank::via2 $gx $yCode($gnet)
            dict lappend codeConn $gnet $gx
            if {$cellname eq $invn} { set codePort($gnet) $gx }
        }
    }

    # Tap rings: n-well islands with n-tap rings on vdd, one p-tap ring on vss around the row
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
    set yj [expr {$yd + 2.0}]
    bank::mcon [expr {$pa - 0.085}] $yj
    bank::mcon [expr {$pb + 0.085}] $yj
    bank::rect metal1 [expr {$xsL - 0.2}] [expr {$yj - 0.2}] [expr {$pa - 0.085}] [expr {$yj + 0.2}]
    bank::rect metal1 [expr {$pb + 0.085}] [expr {$yj - 0.2}] [expr {$xsR + 0.2}] [expr {$yj + 0.2}]

    # vcm down to the bottom edge
    bank::via2 $vcmX $yBus(vcm)
    bank::rect metal3 [expr {$vcmX - 0.25}] 0.0 [expr {$vcmX + 0.25}] $yBus(vcm)
    dict lappend busConn vcm $vcmX

    # SHIELDS
    # A vss sheet on metal2 covers the bottom-plate stripes where they pass under the top-plate
    # buses. It joins the vss line between the bus groups and the vss stripe between the switch groups.
    set xs [expr {$shieldX + $offsetLeft}]
    set inner [tcl::mathfunc::max {*}[lmap x $bottomStripes {expr {$x < 0 ? $x : -1e9}}]]
    foreach s {-1 1} {
        bank::rect metal2 [expr {$s*($xs - 0.2)}] [expr {$yVcm + 1.4}] [expr {$s*($inner + 0.5)}] [expr {$yShield + 0.3}]
        bank::rect metal1 [expr {$s*$xs - 0.15}] [expr {$pInner2 + 0.085}] [expr {$s*$xs + 0.15}] [expr {$yVcm + 1.9}]
        bank::mcon [expr {$s*$xs}] [expr {$pInner2 + 0.085}]
        bank::via1 [expr {$s*$xs}] [expr {$yVcm + 1.7}]
    }

    # Top-plate tracks cross the bottom-plate buses over a vss strip on metal3
    for {set ch 0} {$ch <= $NC} {incr ch} {
        set xs {}
        foreach s {L R} {
            if {$ctype($ch,$s) ne "T"} continue
            foreach n $chan($ch,$s) { lappend xs {*}$track($ch,$s,$n) }
        }
        if {$xs eq ""} continue
        set a [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set b [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        bank::rect metal3 $a [expr {$yShield - 0.3}] $b [expr {$yBusTop + 0.3}]
        bank::via2 [expr {($a + $b)/2}] $yShield
    }

    # BUSES AND CODE LINES
    dict for {n xs} $busConn {
        set xs [lsort -real $xs]
        bank::rect $busLayer($n) [expr {[lindex $xs 0] - 0.35}] [expr {$yBus($n) - 0.3}] \
            [expr {[lindex $xs end] + 0.35}] [expr {$yBus($n) + 0.3}]
    }
    dict for {n xs} $codeConn {
        set xs [lsort -real $xs]
        bank::rect metal2 [expr {[lindex $xs 0] - 0.35}] [expr {$yCode($n) - 0.2}] \
            [expr {[lindex $xs end] + 0.35}] [expr {$yCode($n) + 0.2}]
    }

    # RAILS
    bank::rect metal1 $xLeft 0.0 $xRight 2.0
    bank::rect metal1 $xLeft 2.6 $xRight 4.6
    bank::rect metal1 $xLeft [expr {$yTop - 2.0}] $xRight $yTop

    bank::flush_cuts

    # PORTS
    foreach n [list [lindex $tfix 0] [lindex $tfix 1] [lindex $bfix 0] [lindex $bfix 1]] {
        set ports($n) [list metal3 {*}[dict get $topPorts $n]]
    }
    foreach k {3 2 1 0} {
        set x $codePort(${code}\[$k\])
        set ports(${code}\[$k\]) [list metal3 [expr {$x - 0.25}] 0.0 [expr {$x + 0.25}] 0.6]
    }
    set ports(vcm) [list metal3 [expr {$vcmX - 0.25}] 0.0 [expr {$vcmX + 0.25}] 0.6]
    set ports(vdd) [list metal1 $xLeft 2.6 $xRight 4.6]
    set ports(vss) [list metal1 $xLeft 0.0 $xRight 2.0]
    set order [list [lindex $tfix 0] [lindex $tfix 1] [lindex $bfix 0] [lindex $bfix 1]]
    if {$code eq "c2"} { set order [list [lindex $bfix 0] [lindex $bfix 1] [lindex $tfix 1] [lindex $tfix 0]] }
    foreach k {3 2 1 0} { lappend order ${code}\[$k\] }
    lappend order vcm vdd vss
    foreach n $order { bank::pin $n {*}$ports($n) }


    # Centroid of every group and half, from the array centre
    set yMid [expr {($Y(0) + $Y([expr {$NR-1}]))/2}]
    array set sum {}
    for {set c 0} {$c < $NC} {incr c} {
        for {set r 0} {$r < $NR} {incr r} {
            if {[info exists dummy($c,$r)]} continue
            set g [lindex $net($c,$r) 1]
            set bit [string map {bp b bn b} $g]
            if {$g eq [lindex $bfix 0] || $g eq [lindex $bfix 1]} { set bit fixed }
            set half [expr {[string match bp* $g] || $g eq [lindex $bfix 0] ? "half_p" : "half_n"}]
            foreach key [list $g $bit $half] {
                lappend sum($key) [list $X($c) [expr {$Y($r) - $yMid}]]
            }
        }
    }
    foreach key [lsort [array names sum]] {
        set n [llength $sum($key)]
        set sx 0.0; set sy 0.0
        foreach p $sum($key) { set sx [expr {$sx + [lindex $p 0]}]; set sy [expr {$sy + [lindex $p 1]}] }
        puts [format "CENTROID %-6s units %3d  dx %6.2f  dy %6.2f um" $key $n [expr {$sx/$n}] [expr {$sy/$n}]]
    }

    puts "BANK $name units $units dummies $dummies array ${NC}x${NR} ring [expr {($NC+2)*($NR+2) - $NC*$NR}]"
    puts "BANK $name size [format %.2f [expr {$xRight - $xLeft}]] x [format %.2f $yTop] um"
    foreach n $order { puts "PORT $n $ports($n)" }
    return [list $units $dummies]
}
