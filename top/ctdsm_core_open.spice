* dumptail-ctdsm loop-filter core with its two joints open
* The opamp inputs (vgpa, vgna) and the output-tail gate (cmfba) are ports of
* their own beside the resonator's vgp, vgn and the cmamp's cmfb, so that the
* loop and cmloop benches can break both loops. ctdsm_core closes them.
.subckt ctdsm_core_open ap an vgp vgn vgpa vgna dacp dacn vop von cmfb cmfba vcm ibias
+ c2[3] c2[2] c2[1] c2[0] c3[3] c3[2] c3[1] c3[0] band2 vdd vss
xres ap an vgp vgn vxp vxn vop von dacp dacn vcm vss lf_res
xc2 vxp vxn vop von c2[3] c2[2] c2[1] c2[0] band2 vcm vdd vss bank_c2
xc3 vgp vgn vop von c3[3] c3[2] c3[1] c3[0] band2 vcm vdd vss bank_c3
xamp vgpa vgna vop von cmfba cms ibias vbn vdd vss opamp
xcm cms vcm cmfb vbn vdd vss cmamp
.ends
