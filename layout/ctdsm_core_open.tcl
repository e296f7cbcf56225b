source layout/bank_array.tcl

# PLACEMENT (um, x = 0 on the mirror axis, cell origins)
# bank_c3 is turned upside down so that its array lies on bank_c2's rows and its buses face lf_res.
set c2_plan [shared::plan 1.6]
set c3_plan [shared::plan 1.8]
set bank_edge 134.91          ;# |x| of both banks' outline
set bank_c3_y [expr {[dict get $c2_plan mid] + [dict get $c3_plan mid]}]
set lf_res_y [expr {$bank_c3_y + 8.0}]
set opamp_y [expr {$lf_res_y + 126.5 + 14.0}]
set cmamp_x 46.0
set top_y [expr {$opamp_y + 110.0}]

# Heights in the core of rows that leave the banks at their ends
proc c2y {key} { return [dict get $::c2_plan $key] }
proc c3y {key} { return [expr {$::bank_c3_y - [dict get $::c3_plan $key]}] }
proc code_y {index} { return [expr {5.6 + 0.8 * $index}] }

# SIDE LANES (|x|)
set vo_lane 136.1
set vcm_lane 137.5
set vss_trunk {138.5 142.5}
set vdd_trunk {143.5 147.5}
set band2_lane 146.9
set edge 148.0
set gap_y [expr {$bank_c3_y + 3.3}]   ;# vo from the banks to lf_res

cd build/layout
foreach stale [glob -nocomplain ctdsm_core_open.mag] { file delete $stale }
magic::load ctdsm_core_open

# DRAWING HELPERS
proc grid {value} { return [format %.3f [expr {round($value * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc hwire {layer x1 x2 y {w 0.4}} { rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}] }
proc vwire {layer x y1 y2 {w 0.4}} { rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2 }

proc via {kind x y} {
    array set spec {
        via1 {0.26 0.5 metal1 metal2}
        via2 {0.30 0.6 metal2 metal3}
        via3 {0.32 0.6 metal3 metal4}
        via4 {1.18 1.6 metal4 metal5}
    }
    lassign $spec($kind) cut pad lower upper
    set p [expr {$pad / 2.0}]
    set c [expr {$cut / 2.0}]
    rect $lower [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    rect $upper [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    rect $kind [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
}

# The p half is drawn at negative x and mirrored; n ports swap for p ports.
proc mirror {body} {
    foreach sign {-1 1} { uplevel 1 [list set s $sign]; uplevel 1 $body }
}

set ports {}
proc port_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name center $layer
    port make
    lappend ::ports [list $name $layer $x1 $y1 $x2 $y2]
}

# CELLS
proc place {cell name x y {orient ""}} {
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell child 0 0 $orient parent ${x}um ${y}um
    }
    identify $name
}
place bank_c2 xc2 0 0
place bank_c3 xc3 0 $bank_c3_y v
place lf_res xres 0 $lf_res_y
place opamp xamp 0 $opamp_y
place cmamp xcm $cmamp_x $opamp_y

# VX: BANK_C2 UP OVER THE ARRAY ON METAL5 TO LF_RES
set vx_y [expr {$lf_res_y - 3.0}]
mirror {
    vwire metal5 [expr {$s * 1.6}] [dict get $c2_plan top] [expr {$vx_y + 0.8}] 1.6
    via via4 [expr {$s * 1.6}] $vx_y
    via via3 [expr {$s * 1.6}] $vx_y
    hwire metal3 [expr {$s * 1.6}] [expr {$s * 5.0}] $vx_y
    vwire metal3 [expr {$s * 5.0}] [expr {$vx_y - 0.2}] [expr {$lf_res_y + 1.0}]
}

# VG: BANK_C3 UP OVER LF_RES ON METAL5 TO THE RESONATOR'S PORT BELOW THE OPAMP
set vg_turn [expr {$bank_c3_y + 1.5}]
set vg_top [expr {$lf_res_y + 126.5 + 2.5}]
mirror {
    vwire metal4 [expr {$s * 2.0}] [expr {$bank_c3_y - 0.6}] [expr {$vg_turn + 0.2}]
    hwire metal4 [expr {$s * 2.0}] [expr {$s * 7.0}] $vg_turn
    via via4 [expr {$s * 7.0}] [expr {$vg_turn + 0.6}]
    vwire metal5 [expr {$s * 7.0}] [expr {$vg_turn + 0.6}] $vg_top 1.6
    via via4 [expr {$s * 7.0}] $vg_top
    via via3 [expr {$s * 7.0}] $vg_top
    hwire metal3 [expr {$s * 6.0}] [expr {$s * 7.0}] $vg_top
    vwire metal3 [expr {$s * 6.0}] [expr {$lf_res_y + 126.0}] [expr {$opamp_y - 8.08}]
    vwire metal3 [expr {$s * 8.85}] [expr {$opamp_y - 7.08}] [expr {$opamp_y + 0.6}] 0.5
}
port_label vgp metal3 -6.2 [expr {$opamp_y - 9.08}] -5.8 [expr {$opamp_y - 8.08}]
port_label vgn metal3 5.8 [expr {$opamp_y - 9.08}] 6.2 [expr {$opamp_y - 8.08}]
port_label vgpa metal3 -9.1 [expr {$opamp_y - 7.08}] -8.6 [expr {$opamp_y - 6.08}]
port_label vgna metal3 8.6 [expr {$opamp_y - 7.08}] 9.1 [expr {$opamp_y - 6.08}]

# VO: OPAMP TO LF_RES TOP, LF_RES BOTTOM DOWN THE SIDES TO BOTH BANKS
# vop keeps to the left and von to the right; each bank has both at both ends of a row.
set vo_g3 [expr {$opamp_y - 5.58}]
mirror {
    vwire metal3 [expr {$s * 23.5}] [expr {$vo_g3 - 0.2}] [expr {$opamp_y + 0.6}]
    hwire metal3 [expr {$s * 23.3}] [expr {$s * 34.4}] $vo_g3
    vwire metal3 [expr {$s * 34.2}] [expr {$lf_res_y + 126.5 - 1.0}] [expr {$vo_g3 + 0.2}]

    vwire metal3 [expr {$s * 34.2}] [expr {$gap_y - 0.2}] [expr {$lf_res_y + 1.0}]
    hwire metal3 [expr {$s * 34.4}] [expr {$s * $vo_lane}] $gap_y
    via via3 [expr {$s * $vo_lane}] $gap_y
    vwire metal4 [expr {$s * $vo_lane}] [expr {[c2y TFb] - 0.3}] [expr {$gap_y + 0.3}] 0.6
    hwire metal3 [expr {$s * ($bank_edge - 0.5)}] [expr {$s * $vo_lane}] [c2y TFb] 0.5
    via via3 [expr {$s * $vo_lane}] [c2y TFb]
    hwire metal2 [expr {$s * ($bank_edge - 0.5)}] [expr {$s * $vo_lane}] [c3y BFa] 0.5
    via via2 [expr {$s * $vo_lane}] [c3y BFa]
    via via3 [expr {$s * $vo_lane}] [c3y BFa]
}
port_label vop metal3 -23.75 [expr {$opamp_y - 1.0}] -23.25 $opamp_y
port_label von metal3 23.25 [expr {$opamp_y - 1.0}] 23.75 $opamp_y

# LOAD BALANCE
# Extracted alone, the opamp loads von with 1.8 fF and vgp with 0.9 fF more than their partners,
# because its bias block is not mirrored. A metal2 stub over bank_c3's vss rail evens each pair.
set balance_y [expr {$bank_c3_y - 1.0}]
set vop_stub 8.2
set vgn_stub 4.9
via via2 -$vo_lane $balance_y
via via3 -$vo_lane $balance_y
hwire metal2 -$vo_lane [expr {$vop_stub - $vo_lane}] $balance_y
via via3 2.0 $balance_y
via via2 2.0 $balance_y
hwire metal2 2.0 [expr {2.0 + $vgn_stub}] $balance_y

# CODES AND BAND2 OUT TO THE LEFT EDGE
foreach index {0 1 2 3} k {3 2 1 0} {
    set y [code_y $index]
    hwire metal2 -$edge -$bank_edge $y
    port_label c2\[$k\] metal2 -$edge [expr {$y - 0.2}] [expr {1.0 - $edge}] [expr {$y + 0.2}]
    set y [expr {$bank_c3_y - [code_y $index]}]
    hwire metal2 -$edge -$bank_edge $y
    port_label c3\[$k\] metal2 -$edge [expr {$y - 0.2}] [expr {1.0 - $edge}] [expr {$y + 0.2}]
}
set band2_low [code_y 4]
set band2_high [expr {$bank_c3_y - [code_y 4]}]
foreach y [list $band2_low $band2_high] {
    hwire metal2 -$band2_lane -$bank_edge $y
    via via2 -$band2_lane $y
}
vwire metal3 -$band2_lane [expr {$band2_low - 0.3}] [expr {$band2_high + 0.3}] 0.6
port_label band2 metal3 [expr {-$band2_lane - 0.3}] 100.0 [expr {-$band2_lane + 0.3}] 101.0

# VCM
# A lane on each side keeps vcm's coupling to the vo lanes equal.
set lf_vcm [expr {$lf_res_y + 42.7}]
mirror {
    foreach y [list [c2y vcm] [c3y vcm]] {
        hwire metal2 [expr {$s * $vcm_lane}] [expr {$s * $bank_edge}] $y 0.5
        via via2 [expr {$s * $vcm_lane}] $y
    }
    hwire metal2 [expr {$s * $vcm_lane}] [expr {$s * 37.5}] $lf_vcm 0.5
    via via2 [expr {$s * $vcm_lane}] $lf_vcm
    vwire metal3 [expr {$s * $vcm_lane}] [expr {[c2y vcm] - 0.3}] [expr {$lf_vcm + 0.3}] 0.6
}
port_label vcm metal3 [expr {-$vcm_lane - 0.3}] 100.0 [expr {-$vcm_lane + 0.3}] 101.0
# lf_res joins its two vcm ports; the right one feeds the cmamp
set cm_lane 62.0
hwire metal2 37.5 $cm_lane $lf_vcm 0.5
via via2 $cm_lane $lf_vcm
vwire metal3 $cm_lane [expr {$lf_vcm - 0.3}] [expr {$opamp_y + 16.1}] 0.6
rect metal2 [expr {$cmamp_x + 12.4}] [expr {$opamp_y + 15.6}] [expr {$cm_lane + 0.3}] [expr {$opamp_y + 16.0}]
via via2 $cm_lane [expr {$opamp_y + 15.8}]

# OPAMP TO CMAMP
# cmfb (the cmamp's output) and cmfba (the output-tail gate) end 1.5 um apart;
# ctdsm_core joins them.
set y $opamp_y
rect metal2 24.4 [expr {$y + 14.0}] 28.0 [expr {$y + 14.4}]
port_label cmfba metal2 25.0 [expr {$y + 14.0}] 28.0 [expr {$y + 14.4}]
rect metal2 29.5 [expr {$y + 13.8}] 33.6 [expr {$y + 14.2}]
port_label cmfb metal2 29.5 [expr {$y + 13.8}] 33.0 [expr {$y + 14.2}]

rect metal2 31.0 [expr {$y + 12.72}] 33.6 [expr {$y + 13.12}]
via via2 31.05 [expr {$y + 12.92}]
vwire metal3 31.05 [expr {$y + 12.92}] [expr {$y + 30.5}] 0.5
hwire metal3 24.6 31.3 [expr {$y + 30.25}] 0.5

rect metal2 24.4 [expr {$y + 54.5}] 32.55 [expr {$y + 54.9}]
via via2 32.25 [expr {$y + 54.7}]
vwire metal3 32.25 [expr {$y + 15.0}] [expr {$y + 54.7}] 0.5
via via2 32.25 [expr {$y + 15.0}]
rect metal2 32.0 [expr {$y + 14.8}] 33.6 [expr {$y + 15.2}]

port_label ibias metal2 5.985 [expr {$y + 109.4}] 6.305 [expr {$y + 110.0}]

# SIDE PORTS OF LF_RES
foreach {name x1 x2 low high} {ap -37.5 -36.5 121.95 122.45 an 36.5 37.5 121.95 122.45
                               dacp -37.5 -36.5 122.95 123.45 dacn 36.5 37.5 122.95 123.45} {
    port_label $name metal2 $x1 [expr {$lf_res_y + $low}] $x2 [expr {$lf_res_y + $high}]
}

# SUPPLY TRUNKS AND RAILS
lassign $vss_trunk vss_in vss_out
lassign $vdd_trunk vdd_in vdd_out
mirror {
    rect metal1 [expr {$s * $vss_in}] 0.0 [expr {$s * $vss_out}] $top_y
    rect metal1 [expr {$s * $vdd_in}] 0.0 [expr {$s * $vdd_out}] $top_y
}

# vss rails run straight out; vdd rails cross the vss trunk on metal2
proc vss_rail {x y1 y2} { mirror { rect metal1 [expr {$s * $x}] $y1 [expr {$s * $::vss_out}] $y2 } }
proc vdd_rail {left right y1 y2} {
    set y [expr {($y1 + $y2) / 2}]
    foreach x [list [expr {-$left}] $right] s {-1 1} {
        via via1 $x $y
        via via1 [expr {$s * ($::vdd_in + 1.0)}] $y
        hwire metal2 $x [expr {$s * ($::vdd_in + 1.0)}] $y 1.0
    }
}

vss_rail $bank_edge 0.0 2.0
vdd_rail 131.0 118.0 2.6 4.6
vss_rail $bank_edge [expr {$bank_c3_y - 2.0}] $bank_c3_y
vdd_rail 131.0 118.0 [expr {$bank_c3_y - 4.6}] [expr {$bank_c3_y - 2.6}]
vss_rail 37.5 $lf_res_y [expr {$lf_res_y + 2.0}]
vss_rail 37.5 [expr {$lf_res_y + 124.5}] [expr {$lf_res_y + 126.5}]
vss_rail 25.0 $opamp_y [expr {$opamp_y + 2.0}]
vdd_rail 24.0 24.0 [expr {$opamp_y + 108.0}] [expr {$opamp_y + 110.0}]
rect metal1 [expr {$cmamp_x - 13.0}] [expr {$opamp_y + 60.0}] 137.0 [expr {$opamp_y + 62.0}]
via via1 136.5 [expr {$opamp_y + 61.0}]
via via1 [expr {$vdd_in + 1.0}] [expr {$opamp_y + 61.0}]
hwire metal2 136.5 [expr {$vdd_in + 1.0}] [expr {$opamp_y + 61.0}] 1.0

port_label vdd metal1 [expr {-$vdd_out}] 60.0 [expr {-$vdd_in}] 62.0
port_label vss metal1 [expr {-$vss_out}] 60.0 [expr {-$vss_in}] 62.0

# SAVE
# Port boxes for ctdsm_core, which labels the same ports in its own cell
set f [open ctdsm_core_open.ports w]
puts $f $ports
close $f
select top cell
writeall force ctdsm_core_open
quit -noprompt
