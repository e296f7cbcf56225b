v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=ap}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=an}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vgp}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vgn}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vxp}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vxn}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vop}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=von}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=dacp}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=dacn}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=vcm}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=vss}
T {HALF P} 0 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 0 0 0 {name=Rinp[1:8] L=24.44 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=ap,rinp[1:7]}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=rinp[1:7],vgp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {47.2k as 8 segments of 24.44 um, sets full scale with Rdac} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 0 0 0 {name=Rdacp[1:8] L=24.44 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l4 lab=dacp,rdacp[1:7]}
C {devices/lab_pin.sym} 200 30 0 0 {name=l5 lab=rdacp[1:7],vgp}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=vss}
T {47.2k, same segments as Rin, interleaved with it so they match} 240 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 0 0 0 {name=R1p[1:5] L=27.03 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l7 lab=vgp,r1p[1:4]}
C {devices/lab_pin.sym} 400 30 0 0 {name=l8 lab=r1p[1:4],vxp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 lab=vss}
T {32.4k as 5 segments of 27.03 um, with C3 (0.8p at code 6) sets the resonator} 440 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 0 0 0 {name=R2p[1:28] L=26.33 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l10 lab=vxp,r2p[1:27]}
C {devices/lab_pin.sym} 600 30 0 0 {name=l11 lab=r2p[1:27],vop}
C {devices/lab_pin.sym} 580 0 0 0 {name=l12 lab=vss}
T {760k as 28 segments of 26.33 um, narrow 0p35 to save area, sets w0 Ts 0.057} 640 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 0 0 0 {name=R3p[1:2] L=22.875 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=vxp,r3p[1:1]}
C {devices/lab_pin.sym} 800 30 0 0 {name=l14 lab=r3p[1:1],vcm}
C {devices/lab_pin.sym} 780 0 0 0 {name=l15 lab=vss}
T {11.10k as 2 segments of 22.875 um, C2/C3 = 4 less the opamp share, set on the extracted core} 840 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C1p W=3.7 L=3.7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l16 lab=vxp}
C {devices/lab_pin.sym} 0 330 0 0 {name=l17 lab=vcm}
T {30f MIM, the smallest that matches; bank_c2 plates and wiring add about 0.12p at vx} 40 250 0 0 0.2 0.2 {}
T {HALF N} 1200 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 0 0 0 {name=Rinn[1:8] L=24.44 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l18 lab=an,rinn[1:7]}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l19 lab=rinn[1:7],vgn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l20 lab=vss}
T {47.2k as 8 segments of 24.44 um, sets full scale with Rdac} 1240 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 0 0 0 {name=Rdacn[1:8] L=24.44 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l21 lab=dacn,rdacn[1:7]}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l22 lab=rdacn[1:7],vgn}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l23 lab=vss}
T {47.2k, same segments as Rin, interleaved with it so they match} 1440 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 0 0 0 {name=R1n[1:5] L=27.03 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l24 lab=vgn,r1n[1:4]}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l25 lab=r1n[1:4],vxn}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l26 lab=vss}
T {32.4k as 5 segments of 27.03 um, with C3 (0.8p at code 6) sets the resonator} 1640 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 0 0 0 {name=R2n[1:28] L=26.33 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l27 lab=vxn,r2n[1:27]}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l28 lab=r2n[1:27],von}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l29 lab=vss}
T {760k as 28 segments of 26.33 um, narrow 0p35 to save area, sets w0 Ts 0.057} 1840 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 0 0 0 {name=R3n[1:2] L=22.875 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l30 lab=vxn,r3n[1:1]}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l31 lab=r3n[1:1],vcm}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l32 lab=vss}
T {11.10k as 2 segments of 22.875 um, C2/C3 = 4 less the opamp share, set on the extracted core} 2040 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=C1n W=3.7 L=3.7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l33 lab=vxn}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l34 lab=vcm}
T {30f MIM, the smallest that matches; bank_c2 plates and wiring add about 0.12p at vx} 1240 250 0 0 0.2 0.2 {}
