cd build/layout
foreach stale [glob -nocomplain ctdsm_core.mag] { file delete $stale }
magic::load ctdsm_core

proc grid {value} { return [format %.3f [expr {round($value * 200.0) / 200.0}]] }
proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

box values 0 0 0 0
getcell ctdsm_core_open child 0 0 parent 0um 0um
identify xopen

# Port boxes as ctdsm_core_open drew them
set f [open ctdsm_core_open.ports]
set ports [read $f]
close $f
foreach port $ports {
    lassign $port name layer x1 y1 x2 y2
    set box($name) [list $layer $x1 $y1 $x2 $y2]
}

# JOINTS
# Each strap joins the resonator's or cmamp's side of a joint to the opamp's.
set opamp_y [expr {[lindex $box(vgpa) 2] + 7.08}]
foreach s {-1 1} {
    rect metal3 [expr {$s * 9.1}] [expr {$opamp_y - 8.58}] [expr {$s * 8.6}] [expr {$opamp_y - 6.68}]
    rect metal3 [expr {$s * 9.1}] [expr {$opamp_y - 8.58}] [expr {$s * 5.8}] [expr {$opamp_y - 8.08}]
}
rect metal2 27.5 [expr {$opamp_y + 13.8}] 30.0 [expr {$opamp_y + 14.4}]

# PORTS
foreach name {ap an dacp dacn vop von vcm ibias c2[3] c2[2] c2[1] c2[0] c3[3] c3[2] c3[1] c3[0] band2 vdd vss} {
    lassign $box($name) layer x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name center $layer
    port make
}

select top cell
writeall force ctdsm_core
quit -noprompt
