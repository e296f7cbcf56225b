set unit_side 4.2   ;# Cu, square MIM side in um

source layout/bank.tcl
file mkdir build/layout
cd build/layout

# Quadrant map, columns from the centre outward, rows from the centre outward
bank::build bank_c2 $unit_side {
    {B0 B0 B1 B1 B2 B2}
    {D  D  B1 B1 B2 B2}
    {B2 B2 B3 B3 B3 B3}
    {B2 B2 B3 B3 B3 B3}
    {B3 B3 B3 B3 F  F}
    {B3 B3 B3 B3 F  F}
    {F  F  F  F  F  F}
    {F  F  F  F  F  F}
    {F  F  F  F  F  F}
    {F  F  F  F  F  F}
} 0 {von vop} {vxp vxn} c2 {2 4 8 16}

catch {cellname delete (UNNAMED)}
writeall force
quit -noprompt
