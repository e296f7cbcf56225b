file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain opamp.mag opamp_*.mag] { file delete $old }
cellname rename "(UNNAMED)" opamp

# HELPERS
proc r {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]; set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]; set yb [expr {max($y1, $y2)}]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}
proc mr {layer x1 y1 x2 y2} {
    r $layer $x1 $y1 $x2 $y2
    r $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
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
proc mv1 {x y} { v1 $x $y; v1 [expr {-$x}] $y }
proc mv2 {x y} { v2 $x $y; v2 [expr {-$x}] $y }
proc mv3 {x y} { v3 $x $y; v3 [expr {-$x}] $y }

# Generate a kit device centred at (x, y), optionally flipped left to right
proc dev {name gen x y flip args} {
    set p [sky130::${gen}_defaults]
    foreach {key value} $args { dict set p $key $value }
    set before [cellname list allcells]
    box values 0 0 0 0
    magic::gencell sky130::$gen $name {*}$p
    foreach c [cellname list allcells] {
        if {[lsearch $before $c] < 0} { cellname rename $c opamp_[string tolower $name] }
    }
    select cell $name
    if {$flip} { sideways }
    # The generator drops the instance with its abutment box at the origin
    box values 0 0 1um 1um
    set per_um [lindex [box values] 2]
    set ab [instance list abutment $name]
    set dx [expr {$x - ([lindex $ab 0] + [lindex $ab 2]) / 2.0 / $per_um}]
    set dy [expr {$y - ([lindex $ab 1] + [lindex $ab 3]) / 2.0 / $per_um}]
    # A MIM's abutment box is its capacitor, 0.73 um off the cell origin towards the plate contact
    if {$gen eq "sky130_fd_pr__cap_mim_m3_1"} { set dx [expr {$dx + ($flip ? 0.73 : -0.73)}] }
    if {$dx >= 0} { move e ${dx}um } else { move w [expr {-$dx}]um }
    if {$dy >= 0} { move n ${dy}um } else { move s [expr {-$dy}]um }
    select clear
}
proc port_label {name layer x1 y1 x2 y2 index} {
    r $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

set NFET sky130_fd_pr__nfet_01v8
set NLVT sky130_fd_pr__nfet_01v8_lvt
set PLVT sky130_fd_pr__pfet_01v8_lvt
set RES sky130_fd_pr__res_high_po_0p35
set MIM sky130_fd_pr__cap_mim_m3_1
set ring {guard 1 topc 1 botc 1 viagb 0 viagt 0 viagl 0 viagr 0}

# RAILS
r metal1 -25 0 25 2
r metal1 -25 108 25 110
mr metal1 -25 0 -24 77.1
r metal1 -25 76.3 25 77.1

# TAILS
# MT2 (L 0.25) gets gate contacts on alternate sides, so each half closes its gate in a loop outside the ring
dev MT1 $NFET 0 7.6 0 {*}$ring w 10 l 1 nf 8 viagb 100
dev MT2A $NFET -13.87 7.6 0 {*}$ring w 10 l 0.25 nf 5 viagb 100
dev MT2B $NFET 13.87 7.6 0 {*}$ring w 10 l 0.25 nf 5 viagb 100

for {set k 0} {$k <= 8} {incr k} {
    set x [expr {($k - 4) * 1.29}]
    if {$k % 2 == 0} {
        v1 $x 3.3; v1 $x 1.0
        r metal2 [expr {$x - 0.16}] 1.0 [expr {$x + 0.16}] 3.3
    } else {
        v1 $x 11.5
    }
}
r metal2 -4.07 11.3 4.07 11.7
mv2 2.5 11.5
mv2 2.5 18.6
mr metal3 2.3 11.5 2.7 18.6
r metal1 -4.995 12.76 4.995 12.99
r metal1 4.365 12.76 4.665 15.0
v1 4.515 15.0

for {set k 0} {$k <= 5} {incr k} {
    set x [expr {-13.87 + ($k - 2.5) * 0.54}]
    if {$k % 2 == 0} {
        mv1 $x 3.3; mv1 $x 1.0
        mr metal2 [expr {$x - 0.16}] 1.0 [expr {$x + 0.16}] 3.3
    } else {
        mv1 $x 11.5
    }
}
mr metal2 -14.88 11.3 -12.32 11.7
mv2 -14.14 11.5
mr metal3 -14.34 11.5 -13.94 18.6
r metal2 -14.34 12.0 14.34 12.4
mv2 -14.14 12.2
mr metal1 -16.5 12.76 -13.185 12.99
mr metal1 -16.5 2.21 -12.645 2.44
mr metal1 -16.5 2.21 -16.2 12.99
mr metal1 -14.02 12.76 -13.72 14.2
mv1 -13.87 14.2

# GATE LINES BETWEEN TAIL AND PAIR ROWS
r metal2 -14.07 14.0 25 14.4
r metal2 -24.7 14.8 24.7 15.2
v2 24.5 15.0
r metal2 -10.475 15.6 6.085 16.0
r metal2 -6.085 16.4 10.475 16.8
r metal3 -9.1 0 -8.6 16.8
r metal3 8.6 0 9.1 16.8
v2 -8.85 15.8
v2 8.85 16.6

# INPUT AND CASCODE ARRAY
# A dummy at each end, and between them ABBA groups of M1-M2-M2-M1 sharing diffusion
dev ARR $NLVT 0 21.0 0 {*}$ring w 6 l 0.5 nf 18 viagl 100 viagr 100
set column_nets {t t c1p d1p c1p t c1n d1n c1n t c1n d1n c1n t c1p d1p c1p t t}
set bus_y [dict create t 18.6 c1p 19.6 c1n 20.6 d1p 21.6 d1n 22.6]
for {set k 0} {$k <= 18} {incr k} {
    v1 [expr {($k - 9) * 0.79}] [dict get $bus_y [lindex $column_nets $k]]
}
r metal2 -7.31 18.4 7.31 18.8
r metal2 -5.73 19.4 5.73 19.8
r metal2 -2.57 20.4 2.57 20.8
r metal2 -4.94 21.4 4.94 21.8
r metal2 -4.94 22.4 4.94 22.8

set finger_gates {vss vgp vcas vcas vgp vgn vcas vcas vgn vgn vcas vcas vgn vgp vcas vcas vgp vss}
for {set f 0} {$f < 18} {incr f} {
    set x [expr {($f - 8.5) * 0.79}]
    switch [lindex $finger_gates $f] {
        vgp {
            r metal1 [expr {$x - 0.15}] 15.8 [expr {$x + 0.15}] 17.7
            v1 $x 15.8
        }
        vgn {
            r metal1 [expr {$x - 0.15}] 16.6 [expr {$x + 0.15}] 17.7
            v1 $x 16.6
        }
        vcas {
            r metal1 [expr {$x - 0.23}] 24.16 [expr {$x + 0.23}] 24.45
            r via1 [expr {$x - 0.13}] 24.175 [expr {$x + 0.13}] 24.435
        }
    }
}
r metal2 -5.37 24.105 5.37 24.505
# End dummies have gate, drain and source on tail1, so LVS drops them
mr metal1 -7.225 17.61 -6.6 18.1

# Array and pair rings to the vss rail
mr metal1 -7.9 2.0 -7.5 17.7
mr metal1 -18.6 2.0 -18.2 17.6

# Stage-1 outputs and the cascode bias leave upwards in metal3
v2 -1.1 22.6
v2 1.1 21.6
v2 0 24.305
r metal3 -1.35 22.4 -0.85 57.2
r metal3 0.85 21.4 1.35 57.2
r metal3 -0.25 24.1 0.25 76.3

# FEEDFORWARD PAIR
dev M6P $NLVT -13.87 21.0 0 {*}$ring w 6.4 l 0.5 nf 10 viagl 100 viagr 100
dev M6N $NLVT 13.87 21.0 0 {*}$ring w 6.4 l 0.5 nf 10 viagl 100 viagr 100
for {set k 0} {$k <= 10} {incr k} {
    set x [expr {-13.87 + ($k - 5) * 0.79}]
    if {$k % 2 == 0} { mv1 $x 18.6 } else { mv1 $x 23.4 }
}
mr metal2 -18.02 18.4 -9.72 18.8
mr metal2 -23.75 23.2 -10.51 23.6
mv2 -14.14 18.6
mv2 -23.5 23.4
mr metal1 -17.655 17.41 -10.085 17.64
r metal1 -10.465 15.8 -10.165 17.64
v1 -10.315 15.8
r metal1 10.165 16.6 10.465 17.64
v1 10.315 16.6

# CM-SENSE RESISTORS
# Both series chains end on their top heads, with jumpers alternating bottom and top
proc chain {name x0 n y} {
    set bottom_low [expr {$y - 14.105}]
    set top_high [expr {$y + 14.105}]
    for {set i 0} {$i < $n - 1} {incr i} {
        set xa [expr {$x0 + $i * 0.83 - 0.125}]
        set xb [expr {$x0 + ($i + 1) * 0.83 + 0.125}]
        if {$i % 2 == 0} {
            mr metal1 $xa $bottom_low $xb [expr {$bottom_low + 0.5}]
        } else {
            mr metal1 $xa [expr {$top_high - 0.5}] $xb $top_high
        }
    }
}
dev R1N $RES -7.59 40.8 0 l 24.11 nx 12 viagb 100
dev R1P $RES 7.59 40.8 0 l 24.11 nx 12 viagb 100
dev R2P $RES -18.14 40.8 0 l 24.11 nx 10 viagb 100
dev R2N $RES 18.14 40.8 0 l 24.11 nx 10 viagb 100
chain R1 -12.155 12 40.8
chain R2 -21.875 10 40.8
mr metal1 -7.88 24.3 -7.48 26.15
mr metal1 -18.59 24.3 -18.19 26.15

r metal2 -12.355 52.9 12.355 53.3
mv1 -12.155 53.1
r metal2 -15.6 54.5 25 54.9
mv1 -14.405 54.7
mr metal2 -3.185 53.7 -0.9 54.1
mv1 -3.025 53.9
mv2 -1.1 53.9
mr metal2 -23.75 53.7 -21.715 54.1
mv1 -21.875 53.9
mv2 -23.5 53.9

# CM-SENSE CAPACITORS OVER THEIR RESISTORS
# The bottom-plate strip of every MIM faces away from the metal3 it must clear
dev C1N $MIM -8.6 44.0 1 w 10 l 10
dev C1P $MIM 8.6 44.0 0 w 10 l 10
dev C2P $MIM -18.5 44.0 0 w 5 l 5
dev C2N $MIM 18.5 44.0 1 w 5 l 5
mr metal3 -5.25 48.9 -4.75 53.3
mv2 -5.0 53.1
mr metal4 -3.2 43.6 -0.9 44.4
mv3 -1.1 44.0
mr metal3 -15.57 46.5 -15.07 54.9
mv2 -15.32 54.7
mr metal4 -23.75 43.6 -21.3 44.4
mv3 -23.5 44.0

# OUTPUT VERTICALS
mr metal3 -23.75 0 -23.25 62.2
r metal3 24.3 14.8 24.7 93.0

# PMOS ROW
dev M3N $PLVT -2.5 66.0 0 {*}$ring w 15 l 0.75 nf 2 viagt 100
dev M3P $PLVT 2.5 66.0 0 {*}$ring w 15 l 0.75 nf 2 viagt 100
dev M5P $PLVT -10.65 66.0 0 {*}$ring w 15 l 0.75 nf 10 viagt 100
dev M5N $PLVT 10.65 66.0 0 {*}$ring w 15 l 0.75 nf 10 viagt 100
r nwell -17.5 57.3 17.5 74.7
r metal1 -17.8 74.2 17.8 75.5

foreach x {-3.54 -1.46} {
    mv1 $x 72.8; mv1 $x 75.2
    mr metal2 [expr {$x - 0.16}] 72.8 [expr {$x + 0.16}] 75.2
}
for {set k 0} {$k <= 10} {incr k} {
    set x [expr {-10.65 + ($k - 5) * 1.04}]
    if {$k % 2 == 0} {
        mv1 $x 72.8; mv1 $x 75.2
        mr metal2 [expr {$x - 0.16}] 72.8 [expr {$x + 0.16}] 75.2
    } else {
        mv1 $x 62.0
    }
}
mr metal2 -23.75 61.8 -6.29 62.2
mv2 -23.5 62.0

mr metal1 -15.685 58.065 -5.615 58.295
mr metal1 -6.12 57.0 -5.82 58.2
mv1 -5.97 57.0
mr metal1 -3.375 58.065 -1.625 58.295
mr metal1 -2.13 53.1 -1.83 58.2
mv1 -1.98 53.1
mv1 -2.5 60.0
mr metal2 -2.66 57.0 -2.34 60.0
mr metal2 -6.13 56.8 -0.9 57.2
mv2 -1.1 57.0

# vdd from the PMOS row to the top rail
mv1 -17.5 74.85
mr metal2 -17.7 74.65 -17.3 75.65
mv2 -17.5 75.45
mr metal3 -17.65 75.25 -17.35 108.8
mv2 -17.5 108.6
mr metal2 -17.7 108.4 -17.3 109.5
mv1 -17.5 109.3

# BIAS
dev MB2 $NFET 2.5 82.785 0 {*}$ring w 10 l 1 nf 1 viagb 100
dev MB1 $NFET 5.5 81.785 0 {*}$ring w 8 l 1 nf 1 viagb 100
dev MB5 $NLVT -6.5 80.785 0 {*}$ring w 6 l 0.5 nf 1 viagb 100
dev RB1 $RES 10.5 83.79 0 l 8.29 nx 5 viagb 100
dev RB2 $RES -11.0 84.18 0 l 9.07 nx 6 viagb 100
dev MB34 $PLVT 0 104.27 0 {*}$ring w 6 l 1 nf 2 viagt 100

foreach x {1.855 4.855} {
    v1 $x 78.6; v1 $x 76.7
    r metal2 [expr {$x - 0.16}] 76.7 [expr {$x + 0.16}] 78.6
}

# MB1 diode and ibias
r metal1 5.9 85.7 6.26 86.175
v1 6.145 80.5
r metal2 5.985 78.3 6.305 110
r metal2 5.985 78.3 9.0 78.7
v1 8.84 78.5

# MB2 gate, RB1 far end and CB1 top plate form vbn
r metal1 2.35 88.0 2.65 91.0
r metal1 2.35 90.6 13.2 91.0
r metal1 12.035 89.8 12.285 90.8
v1 12.9 90.8
r metal2 12.7 90.6 24.7 91.0
v2 24.5 90.8

# pbias
v1 3.145 85.5
r metal2 2.985 85.5 3.305 101.15
r metal2 0.485 100.75 3.305 101.15
r metal1 -1.125 100.835 1.125 101.065
r metal1 0.4 100.8 0.9 101.1
r via1 0.515 100.82 0.775 101.08
v1 1.29 103.0
r metal2 1.13 100.75 1.45 103.0

# vcas and vcasr
r metal1 -6.35 83.7 -5.99 84.175
v1 -6.105 82.0
r metal2 -6.265 81.8 -3.34 82.2
v1 -1.29 103.0
r metal2 -3.66 102.8 -1.13 103.2
r metal2 -3.66 75.9 -3.34 103.2
r metal2 -3.66 75.9 0.25 76.3
v2 0 76.1
v1 -6.895 79.0
v1 -8.925 79.0
r metal2 -9.085 78.8 -6.735 79.2

# RB1 from ibias at the bottom of its first segment to vbn at the top of its last
foreach {xa xb side} {8.84 9.67 top 9.67 10.5 bottom 10.5 11.33 top 11.33 12.16 bottom} {
    if {$side eq "top"} {
        r metal1 [expr {$xa - 0.125}] 89.485 [expr {$xb + 0.125}] 89.985
    } else {
        r metal1 [expr {$xa - 0.125}] 77.595 [expr {$xb + 0.125}] 78.095
    }
}
# RB2 from vss at the bottom of its first segment to vcasr at the bottom of its last
foreach {xa xb side} {-13.075 -12.245 top -12.245 -11.415 bottom -11.415 -10.585 top -10.585 -9.755 bottom -9.755 -8.925 top} {
    if {$side eq "top"} {
        r metal1 [expr {$xa - 0.125}] 90.265 [expr {$xb + 0.125}] 90.765
    } else {
        r metal1 [expr {$xa - 0.125}] 77.595 [expr {$xb + 0.125}] 78.095
    }
}
r metal1 -13.2 77.0 -12.95 77.7

# MB34 source to the rail
v1 0 106.8
v1 0 108.8
r metal2 -0.16 106.8 0.16 108.8

# CB1 over the bias, bottom plate to vss
dev CB1 $MIM 0 93.0 1 w 30 l 30
r metal3 -10.25 76.5 -9.75 77.9
v2 -10.0 76.7
r metal2 -10.2 76.5 -9.2 76.9
v1 -9.4 76.7
r metal4 15.4 92.6 24.7 93.4
v3 24.5 93.0

# PORTS
port_label vgp metal3 -9.1 0 -8.6 0.6 1
port_label vgn metal3 8.6 0 9.1 0.6 2
port_label vop metal3 -23.75 0 -23.25 0.6 3
port_label von metal3 23.25 0 23.75 0.6 4
port_label cmfb metal2 24.4 14.0 25 14.4 5
port_label cms metal2 24.4 54.5 25 54.9 6
port_label ibias metal2 5.985 109.4 6.305 110 7
r metal3 24.3 30.0 25 30.5
port_label vbn metal3 24.6 30.0 25 30.5 8
port_label vdd metal1 -25 108 25 110 9
port_label vss metal1 -25 0 25 2 10

select top cell
writeall force
quit -noprompt
