file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain cmamp.mag cmamp_*.mag] { file delete $old }
cellname rename "(UNNAMED)" cmamp

# HELPERS
proc r {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]; set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]; set yb [expr {max($y1, $y2)}]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}
proc v1 {x y} {
    r metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    r metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc v2 {x y} {
    r metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    r metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    r via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc v3 {x y} {
    r metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    r metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    r via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Generate a kit device centred at (x, y)
proc dev {name gen x y args} {
    set p [sky130::${gen}_defaults]
    foreach {key value} $args { dict set p $key $value }
    set before [cellname list allcells]
    box values 0 0 0 0
    magic::gencell sky130::$gen $name {*}$p
    foreach c [cellname list allcells] {
        if {[lsearch $before $c] < 0} { cellname rename $c cmamp_[string tolower $name] }
    }
    select cell $name
    # The generator drops the instance with its abutment box at the origin
    box values 0 0 1um 1um
    set per_um [lindex [box values] 2]
    set ab [instance list abutment $name]
    set dx [expr {$x - ([lindex $ab 0] + [lindex $ab 2]) / 2.0 / $per_um}]
    set dy [expr {$y - ([lindex $ab 1] + [lindex $ab 3]) / 2.0 / $per_um}]
    # A MIM's abutment box is its capacitor, 0.73 um off the cell origin towards the plate contact
    if {$gen eq "sky130_fd_pr__cap_mim_m3_1"} { set dx [expr {$dx - 0.73}] }
    if {$dx >= 0} { move e ${dx}um } else { move w [expr {-$dx}]um }
    if {$dy >= 0} { move n ${dy}um } else { move s [expr {-$dy}]um }
    select clear
}
proc port_label {name layer x1 y1 x2 y2 index} {
    r $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}
# Source column to a rail, on metal2 over the gate contacts
proc to_rail {x y_strip y_rail} {
    v1 $x $y_strip; v1 $x $y_rail
    r metal2 [expr {$x - 0.16}] $y_strip [expr {$x + 0.16}] $y_rail
}

set NFET sky130_fd_pr__nfet_01v8
set NLVT sky130_fd_pr__nfet_01v8_lvt
set PLVT sky130_fd_pr__pfet_01v8_lvt
set RES sky130_fd_pr__res_high_po_0p35
set MIM sky130_fd_pr__cap_mim_m3_1
set ring {guard 1 topc 1 botc 1 viagb 0 viagt 0 viagl 0 viagr 0}

# RAILS
r metal1 -13 0 13 2
r metal1 -13 60 13 62

# TAILS, DEGENERATION AND CMFB DIODE
# One tail device, MT1 on the outer fingers (tailp) and MT2 on the inner two (tailn)
dev MT $NFET -5.0 7.6 {*}$ring w 10 l 1 nf 4 viagb 100
dev RD $RES -0.54 6.575 l 4.06 nx 1 viagb 100
dev M6 $NFET 1.61 7.6 {*}$ring w 10 l 0.25 nf 1 viagb 100

to_rail -6.29 3.3 1.0
to_rail -3.71 3.3 1.0
v1 -7.58 10.3
v1 -2.42 10.3
v1 -0.54 10.3
r metal2 -7.78 10.1 -0.34 10.5
v2 -6.935 10.3
r metal3 -7.135 10.3 -6.735 17.9
v1 -5.0 4.0
v1 -0.54 4.0
r metal2 -5.16 3.8 -0.34 4.2
v2 -4.35 4.0
r metal3 -4.55 4.0 -4.15 18.9

r metal1 -7.415 12.76 -2.585 12.99
r metal1 -7.36 12.76 -7.04 13.08
r via1 -7.33 12.79 -7.07 13.05
r metal2 -13 12.72 -7.04 13.12

# M6 diode, bottom gate contact joined to the drain strip
r metal1 1.6 2.21 1.995 2.7
r metal1 1.465 12.76 1.755 13.06
to_rail 1.34 3.3 1.0
v1 1.88 11.0
r metal2 1.72 11.0 2.04 14.0

# GATE LINES
r metal2 -13 13.8 11.7 14.2
r metal2 -13 14.8 6.6 15.2
r metal2 -2.3 15.6 13 16.0
v2 11.5 14.0

# INPUT PAIR, ABBA
# M1 (A) outside and M2 (B) inside, each unit two fingers around its drain
set units {A -6.45 B -2.15 B 2.15 A 6.45}
foreach {kind x} $units {
    dev U[expr {int(($x + 10) * 100)}] $NLVT $x 19.8 {*}$ring w 5 l 1 nf 2 viagl 100 viagr 100
    r metal1 [expr {$x - 1.125}] 16.91 [expr {$x + 1.125}] 17.14
    if {$kind eq "A"} {
        v1 [expr {$x - 1.29}] 17.9; v1 [expr {$x + 1.29}] 17.9
        v1 $x 20.9
        r metal1 [expr {$x - 0.15}] 15.0 [expr {$x + 0.15}] 17.1
        v1 $x 15.0
    } else {
        v1 [expr {$x - 1.29}] 18.9; v1 [expr {$x + 1.29}] 18.9
        v1 $x 21.9
        r metal1 [expr {$x - 0.15}] 15.8 [expr {$x + 0.15}] 17.1
        v1 $x 15.8
    }
}
r metal2 -7.94 17.7 7.94 18.1
r metal2 -4.55 18.7 3.64 19.1
r metal2 -6.65 20.7 6.65 21.1
r metal2 -2.35 21.7 2.35 22.1
v2 -6.935 17.9
v2 -4.35 18.9

# Unit rings joined, then to the vss rail on both outer sides
foreach x {-4.3 0 4.3} { r metal1 [expr {$x - 0.29}] 22.3 [expr {$x + 0.29}] 22.7 }
r metal1 -8.51 2.0 -8.11 17.5
r metal1 8.11 2.0 8.51 17.5

# Drains up to the loads, under CL on metal2
r metal2 -2.16 21.9 -1.84 55.2
r metal2 3.84 20.9 4.16 55.2

# LAG NETWORK
dev RL $RES -8.6 37.16 l 21.65 nx 8 viagb 100
foreach {i side} {0 bottom 1 top 2 bottom 3 top 4 bottom 5 top 6 bottom} {
    set xa [expr {-8.6 + ($i - 3.5) * 0.83 - 0.125}]
    set xb [expr {-8.6 + ($i - 2.5) * 0.83 + 0.125}]
    if {$side eq "top"} {
        r metal1 $xa 49.535 $xb 50.035
    } else {
        r metal1 $xa 24.285 $xb 24.785
    }
}
r metal1 -8.51 22.5 -8.11 23.8

dev CL $MIM -1.2 37.16 w 20 l 20

# lag joins RL's first segment, the CL bottom plate and the M3 gate
v1 -11.505 49.7
r metal2 -11.665 49.54 -11.345 50.5
v2 -11.505 50.3
r metal3 -11.755 47.2 -11.255 51.5
r metal3 -11.755 51.1 -0.81 51.5
v2 -1.0 51.3
r metal2 -1.19 51.3 -0.81 52.95
r metal1 -1.16 52.79 -0.84 53.11
r via1 -1.13 52.82 -0.87 53.08
r metal2 -1.16 52.79 -0.84 53.11

# CL top plate down to the sense line
r metal4 3.8 46.0 4.2 49.2
v3 4.0 49.0
r metal3 3.75 48.75 4.25 49.85
v2 4.0 49.6

# LOADS AND OUTPUT
dev M4 $PLVT -7.9 56.27 {*}$ring w 6 l 1.5 nf 4 viagt 100
dev M3 $PLVT 1.05 56.27 {*}$ring w 6 l 1.5 nf 4 viagt 100
dev M5 $PLVT 7.13 57.17 {*}$ring w 4.2 l 0.5 nf 2 viagt 100
r nwell -12.5 52.0 9.0 62.0

foreach x {-11.48 -7.9 -4.32 -2.53 1.05 4.63} { to_rail $x 58.8 61.0 }
foreach x {6.34 7.92} { to_rail $x 58.8 61.0 }

# M4 diode, fed from RL's last segment
r metal1 -11.315 52.835 -4.485 53.065
r metal1 -5.82 49.9 -5.57 53.0
r metal1 -5.375 52.79 -5.055 53.11
r via1 -5.345 52.82 -5.085 53.08
r metal2 -5.375 52.79 -5.055 53.11
r metal2 -5.375 52.95 -5.055 55.0
v1 -9.69 55.0
v1 -6.11 55.0
r metal2 -9.89 54.8 -1.84 55.2

# M3 drains to sense, and on to the M5 gate
r metal1 -2.365 52.835 4.465 53.065
v1 -0.74 55.0
v1 2.84 55.0
r metal2 -0.94 54.8 7.29 55.2
r metal1 6.505 54.635 7.755 54.865
r metal1 6.97 54.59 7.29 54.91
r via1 7.0 54.62 7.26 54.88
r metal2 6.97 54.59 7.29 54.91

# M5 drain to cmfb
v1 7.13 57.0
r metal2 7.13 56.8 11.7 57.2
v2 11.5 57.0
r metal3 11.3 14.0 11.7 57.0

# PORTS
port_label cms metal2 -13 14.8 -12.4 15.2 1
port_label vcm metal2 12.4 15.6 13 16.0 2
port_label cmfb metal2 -13 13.8 -12.4 14.2 3
port_label vbn metal2 -13 12.72 -12.4 13.12 4
port_label vdd metal1 -13 60 13 62 5
port_label vss metal1 -13 0 13 2 6

select top cell
writeall force
quit -noprompt
