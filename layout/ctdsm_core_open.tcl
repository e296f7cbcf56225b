# BANK OUTLINES AND SIGNAL PORTS FOR A 4.2 UM UNIT (height, |x| of port centres)
set bank_c3_height 94.19
set bank_c2_height 129.29
set vg3_x 54.79
set vo3_x 63.65
set vx2_x 118.19
set vo2_x 127.05

# PLACEMENT (um, x = 0 on the mirror axis, cell origins)
set bank_c2_y 0.0
set bank_c3_y [expr {253.08 - $bank_c3_height}]
set lf_res_y 277.08
set opamp_y 417.58
set cmamp_x 46.0

# SUPPLY AND REFERENCE TRUNKS (inner and outer |x|)
set vcm_trunk {140.0 141.0}
set vdd_trunk {146.0 150.0}
set vss_trunk {152.0 156.0}
set top_y [expr {$opamp_y + 110.0}]
set bottom_y -3.0

# TRACKS BETWEEN BANK_C2 AND BANK_C3
set code_tracks {136.6 135.8 135.0 134.2 133.4}
set vo_cross_low 138.0
set vo_right_low 142.0
set vo_cross_high 146.0
set vo_left_high 150.0
set vx_track 153.0

# TRACKS BETWEEN BANK_C3 AND LF_RES, AND BELOW THE OPAMP
set vo_g2 270.0
set vx_g2 264.0
set vg_g3 406.0
set vo_g3 412.0
set vo_column 88.0
set vx_column 80.0
set vg_column $vg3_x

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

# a wire of width w along x or y between two points
proc hwire {layer x1 x2 y {w 0.4}} { rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}] }
proc vwire {layer x y1 y2 {w 0.4}} { rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2 }

proc via {kind x y} {
    array set spec {
        via1 {0.26 0.5 metal1 metal2}
        via2 {0.30 0.6 metal2 metal3}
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

proc port_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name center $layer
    port make
}

# CELLS
proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}
place bank_c2 xc2 0 $bank_c2_y
place bank_c3 xc3 0 $bank_c3_y
place lf_res xres 0 $lf_res_y
place opamp xamp 0 $opamp_y
place cmamp xcm $cmamp_x $opamp_y

# VG: LF_RES TOP TO THE OPAMP JOINT, AND DOWN BESIDE LF_RES TO BANK_C3
mirror {
    vwire metal3 [expr {$s * 6.0}] [expr {$lf_res_y + 126.0}] 409.5
    via via2 [expr {$s * 6.0}] $vg_g3
    hwire metal2 [expr {$s * 6.0}] [expr {$s * $vg_column}] $vg_g3
    via via2 [expr {$s * $vg_column}] $vg_g3
    vwire metal3 [expr {$s * $vg_column}] [expr {$bank_c3_y + $bank_c3_height - 0.54}] [expr {$vg_g3 + 0.3}] 0.5
    vwire metal3 [expr {$s * 8.85}] 410.5 [expr {$opamp_y + 0.6}] 0.5
}
port_label vgp metal3 -6.2 408.5 -5.8 409.5
port_label vgn metal3 5.8 408.5 6.2 409.5
port_label vgpa metal3 -9.1 410.5 -8.6 411.5
port_label vgna metal3 8.6 410.5 9.1 411.5

# VO: OPAMP TO LF_RES TOP, LF_RES BOTTOM TO BANK_C3 AND DOWN BESIDE IT
mirror {
    vwire metal3 [expr {$s * 23.5}] [expr {$vo_g3 - 0.2}] [expr {$opamp_y + 0.6}]
    hwire metal3 [expr {$s * 23.3}] [expr {$s * 34.4}] $vo_g3
    vwire metal3 [expr {$s * 34.2}] [expr {$lf_res_y + 126.5 - 1.0}] [expr {$vo_g3 + 0.2}]

    vwire metal3 [expr {$s * 34.2}] $vo_g2 [expr {$lf_res_y + 1.0}]
    via via2 [expr {$s * 34.2}] $vo_g2
    hwire metal2 [expr {$s * 34.2}] [expr {$s * $vo_column}] $vo_g2
    via via2 [expr {$s * $vo3_x}] $vo_g2
    vwire metal3 [expr {$s * $vo3_x}] [expr {$bank_c3_y + $bank_c3_height - 0.6}] $vo_g2
    via via2 [expr {$s * $vo_column}] $vo_g2
}
port_label vop metal3 -23.75 414.0 -23.25 415.0
port_label von metal3 23.25 414.0 23.75 415.0

# VO TO BANK_C2, CROSSED ONCE ON THE AXIS
# vop comes down on the left and ends at bank_c2's right port, von the reverse.
vwire metal3 -$vo_column $vo_left_high $vo_g2
via via2 -$vo_column $vo_left_high
hwire metal2 -$vo_column 1.0 $vo_left_high
via via2 1.0 $vo_left_high
vwire metal3 1.0 $vo_right_low $vo_left_high
via via2 1.0 $vo_right_low
hwire metal2 1.0 $vo2_x $vo_right_low
via via2 $vo2_x $vo_right_low
vwire metal3 $vo2_x [expr {$bank_c2_y + $bank_c2_height - 0.6}] $vo_right_low

vwire metal3 $vo_column $vo_cross_high $vo_g2
via via2 $vo_column $vo_cross_high
hwire metal2 $vo_column -1.0 $vo_cross_high
via via2 -1.0 $vo_cross_high
vwire metal3 -1.0 $vo_cross_low $vo_cross_high
via via2 -1.0 $vo_cross_low
hwire metal2 -1.0 -$vo2_x $vo_cross_low
via via2 -$vo2_x $vo_cross_low
vwire metal3 -$vo2_x [expr {$bank_c2_y + $bank_c2_height - 0.6}] $vo_cross_low

# VX: LF_RES BOTTOM DOWN BESIDE BANK_C3 TO BANK_C2
mirror {
    vwire metal3 [expr {$s * 5.0}] $vx_g2 [expr {$lf_res_y + 1.0}]
    via via2 [expr {$s * 5.0}] $vx_g2
    hwire metal2 [expr {$s * 5.0}] [expr {$s * $vx_column}] $vx_g2
    via via2 [expr {$s * $vx_column}] $vx_g2
    vwire metal3 [expr {$s * $vx_column}] $vx_track $vx_g2
    via via2 [expr {$s * $vx_column}] $vx_track
    hwire metal2 [expr {$s * $vx_column}] [expr {$s * $vx2_x}] $vx_track
    via via2 [expr {$s * $vx2_x}] $vx_track
    vwire metal3 [expr {$s * $vx2_x}] [expr {$bank_c2_y + $bank_c2_height - 0.6}] $vx_track
}

# BANK_C3 CODES AND VCM, OUT TO THE LEFT UNDER THE VO AND VX TRACKS
set c3_ports {{c3[3] -5.125} {c3[2] -3.995} {c3[1] -2.865} {c3[0] -1.735} {vcm -0.77}}
foreach port $c3_ports track $code_tracks {
    lassign $port name x
    vwire metal3 $x 155.0 [expr {$bank_c3_y + 0.6}]
    via via2 $x 155.3
    vwire metal2 $x 154.0 155.3
    via via1 $x 154.0
    vwire metal1 $x $track 154.0
    if {$name eq "vcm"} {
        hwire metal1 $x -140.5 $track
        via via1 -140.5 $track
    } else {
        hwire metal1 $x -137.0 $track
        port_label $name metal1 -137.0 [expr {$track - 0.2}] -136.0 [expr {$track + 0.2}]
    }
}

# BANK_C2 CODES AND VCM AT THE BOTTOM EDGE
foreach {name x} {c2[3] -5.125 c2[2] -3.995 c2[1] -2.865 c2[0] -1.735} {
    vwire metal3 $x -1.5 0.6 0.5
    port_label $name metal3 [expr {$x - 0.25}] -1.5 [expr {$x + 0.25}] -0.5
}
vwire metal3 -0.77 -2.5 0.6 0.5
via via2 -0.77 -2.75
hwire metal2 -0.77 -140.5 -2.75 0.5

# VCM TRUNKS
lassign $vcm_trunk inner outer
rect metal2 -$outer $bottom_y -$inner [expr {$lf_res_y + 43.0}]
rect metal2 $inner [expr {$lf_res_y + 42.45}] $outer [expr {$opamp_y + 16.0}]
rect metal2 -$outer [expr {$lf_res_y + 42.45}] -37.5 [expr {$lf_res_y + 42.95}]
rect metal2 37.5 [expr {$lf_res_y + 42.45}] $outer [expr {$lf_res_y + 42.95}]
rect metal2 [expr {$cmamp_x + 12.4}] [expr {$opamp_y + 15.6}] $outer [expr {$opamp_y + 16.0}]
port_label vcm metal2 -$outer 100.0 -$inner 101.0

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
lassign $vdd_trunk vdd_in vdd_out
lassign $vss_trunk vss_in vss_out
mirror {
    rect metal2 [expr {$s * $vdd_in}] $bottom_y [expr {$s * $vdd_out}] $top_y
    rect metal1 [expr {$s * $vss_in}] $bottom_y [expr {$s * $vss_out}] $top_y
}

proc vss_rail {y1 y2} { rect metal1 -$::vss_out $y1 $::vss_out $y2 }
proc vdd_rail {x1 x2 y1 y2} {
    rect metal1 $x1 $y1 $x2 $y2
    foreach x [list [expr {$x1 + 1.0}] [expr {$x1 + 2.5}] [expr {$x2 - 1.0}] [expr {$x2 - 2.5}]] {
        if {abs($x) > $::vdd_in} { via via1 $x [expr {($y1 + $y2) / 2}] }
    }
}

vss_rail [expr {$bank_c2_y + 0.0}] [expr {$bank_c2_y + 2.0}]
vdd_rail -$vdd_out $vdd_out [expr {$bank_c2_y + 2.6}] [expr {$bank_c2_y + 4.6}]
vss_rail [expr {$bank_c3_y + 0.0}] [expr {$bank_c3_y + 2.0}]
vdd_rail -$vdd_out $vdd_out [expr {$bank_c3_y + 2.6}] [expr {$bank_c3_y + 4.6}]
vss_rail [expr {$lf_res_y + 0.0}] [expr {$lf_res_y + 2.0}]
vss_rail [expr {$lf_res_y + 124.5}] [expr {$lf_res_y + 126.5}]
vss_rail [expr {$opamp_y + 0.0}] [expr {$opamp_y + 2.0}]
vdd_rail -$vdd_out $vdd_out [expr {$opamp_y + 108.0}] [expr {$opamp_y + 110.0}]
vdd_rail [expr {$cmamp_x + 13.0}] $vdd_out [expr {$opamp_y + 60.0}] [expr {$opamp_y + 62.0}]
rect metal1 [expr {$cmamp_x - 13.0}] [expr {$opamp_y + 60.0}] [expr {$cmamp_x + 13.0}] [expr {$opamp_y + 62.0}]

port_label vdd metal2 -$vdd_out 60.0 -$vdd_in 62.0
port_label vss metal1 -$vss_out 60.0 -$vss_in 62.0

# SAVE
select top cell
writeall force ctdsm_core_open
quit -noprompt
