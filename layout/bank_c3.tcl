set unit_side 4.2   ;# Cu, square MIM side in um

source layout/bank.tcl
file mkdir build/layout
cd build/layout

# Quadrant map, columns from the centre outward, rows from the centre outward
bank::build bank_c3 $unit_side {
    {B0h B1 B2}
    {B2  B3 B3}
    {B3  B3 F}
    {F   F  F}
    {F   F  F}
} 1 {vgp vgn} {vop von} c3 {0.5 1 2 4}

catch {cellname delete (UNNAMED)}
writeall force
quit -noprompt
