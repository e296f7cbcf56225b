set opamp_y 417.58

cd build/layout
foreach stale [glob -nocomplain ctdsm_core.mag] { file delete $stale }
magic::load ctdsm_core

proc grid {value} { return [format %.3f [expr {round($value * 200.0) / 200.0}]] }
proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}
proc port_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name center $layer
    port make
}

box values 0 0 0 0
getcell ctdsm_core_open child 0 0 parent 0um 0um
identify xopen

# JOINTS
# Each strap joins the resonator's or cmamp's side of a joint to the opamp's.
rect metal3 -9.1 409.0 -8.6 410.9
rect metal3 -9.1 409.0 -5.8 409.5
rect metal3 8.6 409.0 9.1 410.9
rect metal3 5.8 409.0 9.1 409.5
rect metal2 27.5 [expr {$opamp_y + 13.8}] 30.0 [expr {$opamp_y + 14.4}]

# PORTS
port_label ap metal2 -37.5 399.03 -36.5 399.53
port_label an metal2 36.5 399.03 37.5 399.53
port_label dacp metal2 -37.5 400.03 -36.5 400.53
port_label dacn metal2 36.5 400.03 37.5 400.53
port_label vop metal3 -23.75 414.0 -23.25 415.0
port_label von metal3 23.25 414.0 23.75 415.0
port_label vcm metal2 -141.0 100.0 -140.0 101.0
port_label ibias metal2 5.985 [expr {$opamp_y + 109.4}] 6.305 [expr {$opamp_y + 110.0}]
foreach {name x} {c2[3] -5.125 c2[2] -3.995 c2[1] -2.865 c2[0] -1.735} {
    port_label $name metal3 [expr {$x - 0.25}] -1.5 [expr {$x + 0.25}] -0.5
}
foreach {name y} {c3[3] 136.6 c3[2] 135.8 c3[1] 135.0 c3[0] 134.2} {
    port_label $name metal1 -137.0 [expr {$y - 0.2}] -136.0 [expr {$y + 0.2}]
}
port_label vdd metal2 -150.0 60.0 -146.0 62.0
port_label vss metal1 -156.0 60.0 -152.0 62.0

select top cell
writeall force ctdsm_core
quit -noprompt
