source layout/bank_draw.tcl
file mkdir build/layout
cd build/layout

# One finger of each switch per unit, as drawn in the schematic
bank::draw bank_c3 {Tp vgp Tn vgn Bp vop Bn von} {nfet_01v8_lvt 1.8 0.15} {pfet_01v8_lvt 0.8 0.35} \
    {nfet_01v8_lvt 1.0 0.15}

catch {cellname delete (UNNAMED)}
writeall force
quit -noprompt
