source layout/bank_draw.tcl
file mkdir build/layout
cd build/layout

# One finger of each switch per four units, so the switch row matches bank_c3's
bank::draw bank_c2 {Tp von Tn vop Bp vxp Bn vxn} {nfet_01v8_lvt 1.6 0.15} {pfet_01v8_lvt 1.0 0.35} \
    {nfet_01v8_lvt 1.0 0.15}

catch {cellname delete (UNNAMED)}
writeall force
quit -noprompt
