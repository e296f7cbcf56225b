* core, extracted by Magic (hand-written case for the imbalance tests)
.subckt leaf a b vss
Cw0 a vss 50f
.ends leaf
.subckt core vgp vgn vop von vss
X0 vgp vop sky130_fd_pr__cap_mim_m3_1 l=4.6 w=4.6
X1 vgn von sky130_fd_pr__cap_mim_m3_1 l=4.6 w=4.6
Cw0 vgp vss 1.2e-14
Cw1 vgn vss 1.0e-14
Cw2 vgp vgn 3e-15
Cw3 vgp x_code 5e-16
Cw4 vgn x_code
+ 2.5e-16
Cw5 vop vss 20f
Cw6 von vss 23.5f
Cw7 vop von 0.4f
Cw8 vss vss 9f
Cw9 xopen_vxp vss 7.0e-15
Cw10 xopen_vxn vss 7.0e-15
.ends core
