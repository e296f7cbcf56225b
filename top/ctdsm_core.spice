* dumptail-ctdsm loop-filter core, the cell that is signed off
* Drawn straps join vgp to vgpa, vgn to vgna and cmfb to cmfba, so each joint is one net.
.subckt ctdsm_core ap an dacp dacn vop von vcm ibias c2[3] c2[2] c2[1] c2[0] c3[3] c3[2] c3[1] c3[0] band2 vdd vss
xopen ap an vgp vgn vgp vgn dacp dacn vop von cmfb cmfb vcm ibias
+ c2[3] c2[2] c2[1] c2[0] c3[3] c3[2] c3[1] c3[0] band2 vdd vss ctdsm_core_open
.ends
