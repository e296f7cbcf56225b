v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vxp}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vxn}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vop}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=von}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=c2[3]}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=c2[2]}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=c2[1]}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=c2[0]}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vcm}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=Minvp0 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l2 lab=c2b0}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l3 lab=c2[0]}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l4 lab=vdd}
T {static code, any size} 40 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -450 0 0 {name=Minvn0 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {code inverter, half the PMOS width, static} 40 -500 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -480 0 0 {name=l5 lab=c2b0}
C {devices/lab_pin.sym} 20 -420 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 -450 0 0 {name=l7 lab=c2[0]}
C {devices/lab_pin.sym} 20 -450 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=Minvp1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -630 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 220 -570 0 0 {name=l10 lab=c2b1}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l11 lab=c2[1]}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l12 lab=vdd}
T {static code, any size} 240 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -450 0 0 {name=Minvn1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {code inverter, half the PMOS width, static} 240 -500 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -480 0 0 {name=l13 lab=c2b1}
C {devices/lab_pin.sym} 220 -420 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 180 -450 0 0 {name=l15 lab=c2[1]}
C {devices/lab_pin.sym} 220 -450 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=Minvp2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -630 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 420 -570 0 0 {name=l18 lab=c2b2}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l19 lab=c2[2]}
C {devices/lab_pin.sym} 420 -600 0 0 {name=l20 lab=vdd}
T {static code, any size} 440 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -450 0 0 {name=Minvn2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {code inverter, half the PMOS width, static} 440 -500 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -480 0 0 {name=l21 lab=c2b2}
C {devices/lab_pin.sym} 420 -420 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 380 -450 0 0 {name=l23 lab=c2[2]}
C {devices/lab_pin.sym} 420 -450 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=Minvp3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -630 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 620 -570 0 0 {name=l26 lab=c2b3}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l27 lab=c2[3]}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l28 lab=vdd}
T {static code, any size} 640 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -450 0 0 {name=Minvn3 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {code inverter, half the PMOS width, static} 640 -500 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -480 0 0 {name=l29 lab=c2b3}
C {devices/lab_pin.sym} 620 -420 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 580 -450 0 0 {name=l31 lab=c2[3]}
C {devices/lab_pin.sym} 620 -450 0 0 {name=l32 lab=vss}
T {HALF P} 0 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cfixp W=4.2 L=4.2 MF=56 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l33 lab=von}
C {devices/lab_pin.sym} 0 30 0 0 {name=l34 lab=vxp}
T {56 units Cu, four for each fixed unit of C3} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=Cbp0 W=4.2 L=4.2 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l35 lab=tp0}
C {devices/lab_pin.sym} 300 30 0 0 {name=l36 lab=bp0}
T {bit 0, four Cu for the one of C3} 340 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 0 0 0 {name=Mtnp0 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 -30 0 0 {name=l37 lab=tp0}
C {devices/lab_pin.sym} 470 30 0 0 {name=l38 lab=von}
C {devices/lab_pin.sym} 430 0 0 0 {name=l39 lab=c2[0]}
C {devices/lab_pin.sym} 470 0 0 0 {name=l40 lab=vss}
T {0.5u per Cu, same Ron*C as bank_c3} 490 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=Mtpp0 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l41 lab=von}
C {devices/lab_pin.sym} 620 30 0 0 {name=l42 lab=tp0}
C {devices/lab_pin.sym} 580 0 0 0 {name=l43 lab=c2b0}
C {devices/lab_pin.sym} 620 0 0 0 {name=l44 lab=vdd}
T {2x NMOS for flat Ron across swing} 640 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 300 0 0 {name=Mbnp0 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bottom-plate switch, 1x unit like the top one} 490 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 470 270 0 0 {name=l45 lab=bp0}
C {devices/lab_pin.sym} 470 330 0 0 {name=l46 lab=vxp}
C {devices/lab_pin.sym} 430 300 0 0 {name=l47 lab=c2[0]}
C {devices/lab_pin.sym} 470 300 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=Mbpp0 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {bottom-plate PMOS, 2x its NMOS, 1x unit} 640 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 270 0 0 {name=l49 lab=vxp}
C {devices/lab_pin.sym} 620 330 0 0 {name=l50 lab=bp0}
C {devices/lab_pin.sym} 580 300 0 0 {name=l51 lab=c2b0}
C {devices/lab_pin.sym} 620 300 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 750 0 0 0 {name=Mtzp0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -30 0 0 {name=l53 lab=tp0}
C {devices/lab_pin.sym} 770 30 0 0 {name=l54 lab=vcm}
C {devices/lab_pin.sym} 730 0 0 0 {name=l55 lab=c2b0}
C {devices/lab_pin.sym} 770 0 0 0 {name=l56 lab=vss}
T {holds a cut plate at VCM, DC only} 790 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 300 0 0 {name=Mbzp0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, ties a cut plate to VCM at DC} 790 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 770 270 0 0 {name=l57 lab=bp0}
C {devices/lab_pin.sym} 770 330 0 0 {name=l58 lab=vcm}
C {devices/lab_pin.sym} 730 300 0 0 {name=l59 lab=c2b0}
C {devices/lab_pin.sym} 770 300 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=Cbp1 W=4.2 L=4.2 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l61 lab=tp1}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l62 lab=bp1}
T {bit 1, 8 Cu} 1040 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1150 0 0 0 {name=Mtnp1 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1170 -30 0 0 {name=l63 lab=tp1}
C {devices/lab_pin.sym} 1170 30 0 0 {name=l64 lab=von}
C {devices/lab_pin.sym} 1130 0 0 0 {name=l65 lab=c2[1]}
C {devices/lab_pin.sym} 1170 0 0 0 {name=l66 lab=vss}
T {2x unit switch} 1190 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=Mtpp1 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2x its NMOS, 2x unit} 1340 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l67 lab=von}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l68 lab=tp1}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l69 lab=c2b1}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l70 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1150 300 0 0 {name=Mbnp1 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bottom-plate switch, 2x unit like the top one} 1190 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1170 270 0 0 {name=l71 lab=bp1}
C {devices/lab_pin.sym} 1170 330 0 0 {name=l72 lab=vxp}
C {devices/lab_pin.sym} 1130 300 0 0 {name=l73 lab=c2[1]}
C {devices/lab_pin.sym} 1170 300 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 300 0 0 {name=Mbpp1 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {bottom-plate PMOS, 2x its NMOS, 2x unit} 1340 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l75 lab=vxp}
C {devices/lab_pin.sym} 1320 330 0 0 {name=l76 lab=bp1}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l77 lab=c2b1}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l78 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1450 0 0 0 {name=Mtzp1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, ties a cut plate to VCM at DC} 1490 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1470 -30 0 0 {name=l79 lab=tp1}
C {devices/lab_pin.sym} 1470 30 0 0 {name=l80 lab=vcm}
C {devices/lab_pin.sym} 1430 0 0 0 {name=l81 lab=c2b1}
C {devices/lab_pin.sym} 1470 0 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1450 300 0 0 {name=Mbzp1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, ties a cut plate to VCM at DC} 1490 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1470 270 0 0 {name=l83 lab=bp1}
C {devices/lab_pin.sym} 1470 330 0 0 {name=l84 lab=vcm}
C {devices/lab_pin.sym} 1430 300 0 0 {name=l85 lab=c2b1}
C {devices/lab_pin.sym} 1470 300 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 0 0 0 {name=Cbp2 W=4.2 L=4.2 MF=16 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l87 lab=tp2}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l88 lab=bp2}
T {bit 2, 16 Cu} 1740 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1850 0 0 0 {name=Mtnp2 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1870 -30 0 0 {name=l89 lab=tp2}
C {devices/lab_pin.sym} 1870 30 0 0 {name=l90 lab=von}
C {devices/lab_pin.sym} 1830 0 0 0 {name=l91 lab=c2[2]}
C {devices/lab_pin.sym} 1870 0 0 0 {name=l92 lab=vss}
T {4x unit switch} 1890 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=Mtpp2 L=0.15 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2x its NMOS, 4x unit} 2040 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l93 lab=von}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l94 lab=tp2}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l95 lab=c2b2}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1850 300 0 0 {name=Mbnp2 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bottom-plate switch, 4x unit like the top one} 1890 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1870 270 0 0 {name=l97 lab=bp2}
C {devices/lab_pin.sym} 1870 330 0 0 {name=l98 lab=vxp}
C {devices/lab_pin.sym} 1830 300 0 0 {name=l99 lab=c2[2]}
C {devices/lab_pin.sym} 1870 300 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=Mbpp2 L=0.15 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {bottom-plate PMOS, 2x its NMOS, 4x unit} 2040 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l101 lab=vxp}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l102 lab=bp2}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l103 lab=c2b2}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2150 0 0 0 {name=Mtzp2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, ties a cut plate to VCM at DC} 2190 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2170 -30 0 0 {name=l105 lab=tp2}
C {devices/lab_pin.sym} 2170 30 0 0 {name=l106 lab=vcm}
C {devices/lab_pin.sym} 2130 0 0 0 {name=l107 lab=c2b2}
C {devices/lab_pin.sym} 2170 0 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2150 300 0 0 {name=Mbzp2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, ties a cut plate to VCM at DC} 2190 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2170 270 0 0 {name=l109 lab=bp2}
C {devices/lab_pin.sym} 2170 330 0 0 {name=l110 lab=vcm}
C {devices/lab_pin.sym} 2130 300 0 0 {name=l111 lab=c2b2}
C {devices/lab_pin.sym} 2170 300 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=Cbp3 W=4.2 L=4.2 MF=32 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l113 lab=tp3}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l114 lab=bp3}
T {bit 3, 32 Cu} 2440 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2550 0 0 0 {name=Mtnp3 L=0.15 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2570 -30 0 0 {name=l115 lab=tp3}
C {devices/lab_pin.sym} 2570 30 0 0 {name=l116 lab=von}
C {devices/lab_pin.sym} 2530 0 0 0 {name=l117 lab=c2[3]}
C {devices/lab_pin.sym} 2570 0 0 0 {name=l118 lab=vss}
T {8x unit switch} 2590 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=Mtpp3 L=0.15 W=32 nf=1 mult=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2x its NMOS, 8x unit} 2740 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=l119 lab=von}
C {devices/lab_pin.sym} 2720 30 0 0 {name=l120 lab=tp3}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l121 lab=c2b3}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l122 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2550 300 0 0 {name=Mbnp3 L=0.15 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bottom-plate switch, 8x unit like the top one} 2590 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2570 270 0 0 {name=l123 lab=bp3}
C {devices/lab_pin.sym} 2570 330 0 0 {name=l124 lab=vxp}
C {devices/lab_pin.sym} 2530 300 0 0 {name=l125 lab=c2[3]}
C {devices/lab_pin.sym} 2570 300 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 300 0 0 {name=Mbpp3 L=0.15 W=32 nf=1 mult=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {bottom-plate PMOS, 2x its NMOS, 8x unit} 2740 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2720 270 0 0 {name=l127 lab=vxp}
C {devices/lab_pin.sym} 2720 330 0 0 {name=l128 lab=bp3}
C {devices/lab_pin.sym} 2680 300 0 0 {name=l129 lab=c2b3}
C {devices/lab_pin.sym} 2720 300 0 0 {name=l130 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2850 0 0 0 {name=Mtzp3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, ties a cut plate to VCM at DC} 2890 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2870 -30 0 0 {name=l131 lab=tp3}
C {devices/lab_pin.sym} 2870 30 0 0 {name=l132 lab=vcm}
C {devices/lab_pin.sym} 2830 0 0 0 {name=l133 lab=c2b3}
C {devices/lab_pin.sym} 2870 0 0 0 {name=l134 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2850 300 0 0 {name=Mbzp3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, ties a cut plate to VCM at DC} 2890 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2870 270 0 0 {name=l135 lab=bp3}
C {devices/lab_pin.sym} 2870 330 0 0 {name=l136 lab=vcm}
C {devices/lab_pin.sym} 2830 300 0 0 {name=l137 lab=c2b3}
C {devices/lab_pin.sym} 2870 300 0 0 {name=l138 lab=vss}
T {HALF N} 0 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1400 0 0 {name=Cfixn W=4.2 L=4.2 MF=56 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l139 lab=vop}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l140 lab=vxn}
T {56 units Cu, four for each fixed unit of C3} 40 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1400 0 0 {name=Cbn0 W=4.2 L=4.2 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1370 0 0 {name=l141 lab=tn0}
C {devices/lab_pin.sym} 300 1430 0 0 {name=l142 lab=bn0}
T {bit 0, four Cu for the one of C3} 340 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 1400 0 0 {name=Mtnn0 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 1370 0 0 {name=l143 lab=tn0}
C {devices/lab_pin.sym} 470 1430 0 0 {name=l144 lab=vop}
C {devices/lab_pin.sym} 430 1400 0 0 {name=l145 lab=c2[0]}
C {devices/lab_pin.sym} 470 1400 0 0 {name=l146 lab=vss}
T {0.5u per Cu, same Ron*C as bank_c3} 490 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1400 0 0 {name=Mtpn0 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1370 0 0 {name=l147 lab=vop}
C {devices/lab_pin.sym} 620 1430 0 0 {name=l148 lab=tn0}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l149 lab=c2b0}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l150 lab=vdd}
T {2x NMOS for flat Ron across swing} 640 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 1700 0 0 {name=Mbnn0 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bottom-plate switch, 1x unit like the top one} 490 1650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 470 1670 0 0 {name=l151 lab=bn0}
C {devices/lab_pin.sym} 470 1730 0 0 {name=l152 lab=vxn}
C {devices/lab_pin.sym} 430 1700 0 0 {name=l153 lab=c2[0]}
C {devices/lab_pin.sym} 470 1700 0 0 {name=l154 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1700 0 0 {name=Mbpn0 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {bottom-plate PMOS, 2x its NMOS, 1x unit} 640 1650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1670 0 0 {name=l155 lab=vxn}
C {devices/lab_pin.sym} 620 1730 0 0 {name=l156 lab=bn0}
C {devices/lab_pin.sym} 580 1700 0 0 {name=l157 lab=c2b0}
C {devices/lab_pin.sym} 620 1700 0 0 {name=l158 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 750 1400 0 0 {name=Mtzn0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 1370 0 0 {name=l159 lab=tn0}
C {devices/lab_pin.sym} 770 1430 0 0 {name=l160 lab=vcm}
C {devices/lab_pin.sym} 730 1400 0 0 {name=l161 lab=c2b0}
C {devices/lab_pin.sym} 770 1400 0 0 {name=l162 lab=vss}
T {holds a cut plate at VCM, DC only} 790 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 1700 0 0 {name=Mbzn0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, ties a cut plate to VCM at DC} 790 1650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 770 1670 0 0 {name=l163 lab=bn0}
C {devices/lab_pin.sym} 770 1730 0 0 {name=l164 lab=vcm}
C {devices/lab_pin.sym} 730 1700 0 0 {name=l165 lab=c2b0}
C {devices/lab_pin.sym} 770 1700 0 0 {name=l166 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1400 0 0 {name=Cbn1 W=4.2 L=4.2 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1370 0 0 {name=l167 lab=tn1}
C {devices/lab_pin.sym} 1000 1430 0 0 {name=l168 lab=bn1}
T {bit 1, 8 Cu} 1040 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1150 1400 0 0 {name=Mtnn1 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1170 1370 0 0 {name=l169 lab=tn1}
C {devices/lab_pin.sym} 1170 1430 0 0 {name=l170 lab=vop}
C {devices/lab_pin.sym} 1130 1400 0 0 {name=l171 lab=c2[1]}
C {devices/lab_pin.sym} 1170 1400 0 0 {name=l172 lab=vss}
T {2x unit switch} 1190 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1400 0 0 {name=Mtpn1 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2x its NMOS, 2x unit} 1340 1350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 1370 0 0 {name=l173 lab=vop}
C {devices/lab_pin.sym} 1320 1430 0 0 {name=l174 lab=tn1}
C {devices/lab_pin.sym} 1280 1400 0 0 {name=l175 lab=c2b1}
C {devices/lab_pin.sym} 1320 1400 0 0 {name=l176 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1150 1700 0 0 {name=Mbnn1 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bottom-plate switch, 2x unit like the top one} 1190 1650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1170 1670 0 0 {name=l177 lab=bn1}
C {devices/lab_pin.sym} 1170 1730 0 0 {name=l178 lab=vxn}
C {devices/lab_pin.sym} 1130 1700 0 0 {name=l179 lab=c2[1]}
C {devices/lab_pin.sym} 1170 1700 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1700 0 0 {name=Mbpn1 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {bottom-plate PMOS, 2x its NMOS, 2x unit} 1340 1650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 1670 0 0 {name=l181 lab=vxn}
C {devices/lab_pin.sym} 1320 1730 0 0 {name=l182 lab=bn1}
C {devices/lab_pin.sym} 1280 1700 0 0 {name=l183 lab=c2b1}
C {devices/lab_pin.sym} 1320 1700 0 0 {name=l184 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1450 1400 0 0 {name=Mtzn1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, ties a cut plate to VCM at DC} 1490 1350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1470 1370 0 0 {name=l185 lab=tn1}
C {devices/lab_pin.sym} 1470 1430 0 0 {name=l186 lab=vcm}
C {devices/lab_pin.sym} 1430 1400 0 0 {name=l187 lab=c2b1}
C {devices/lab_pin.sym} 1470 1400 0 0 {name=l188 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1450 1700 0 0 {name=Mbzn1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, ties a cut plate to VCM at DC} 1490 1650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1470 1670 0 0 {name=l189 lab=bn1}
C {devices/lab_pin.sym} 1470 1730 0 0 {name=l190 lab=vcm}
C {devices/lab_pin.sym} 1430 1700 0 0 {name=l191 lab=c2b1}
C {devices/lab_pin.sym} 1470 1700 0 0 {name=l192 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1400 0 0 {name=Cbn2 W=4.2 L=4.2 MF=16 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1370 0 0 {name=l193 lab=tn2}
C {devices/lab_pin.sym} 1700 1430 0 0 {name=l194 lab=bn2}
T {bit 2, 16 Cu} 1740 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1850 1400 0 0 {name=Mtnn2 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1870 1370 0 0 {name=l195 lab=tn2}
C {devices/lab_pin.sym} 1870 1430 0 0 {name=l196 lab=vop}
C {devices/lab_pin.sym} 1830 1400 0 0 {name=l197 lab=c2[2]}
C {devices/lab_pin.sym} 1870 1400 0 0 {name=l198 lab=vss}
T {4x unit switch} 1890 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1400 0 0 {name=Mtpn2 L=0.15 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2x its NMOS, 4x unit} 2040 1350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 1370 0 0 {name=l199 lab=vop}
C {devices/lab_pin.sym} 2020 1430 0 0 {name=l200 lab=tn2}
C {devices/lab_pin.sym} 1980 1400 0 0 {name=l201 lab=c2b2}
C {devices/lab_pin.sym} 2020 1400 0 0 {name=l202 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1850 1700 0 0 {name=Mbnn2 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bottom-plate switch, 4x unit like the top one} 1890 1650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1870 1670 0 0 {name=l203 lab=bn2}
C {devices/lab_pin.sym} 1870 1730 0 0 {name=l204 lab=vxn}
C {devices/lab_pin.sym} 1830 1700 0 0 {name=l205 lab=c2[2]}
C {devices/lab_pin.sym} 1870 1700 0 0 {name=l206 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1700 0 0 {name=Mbpn2 L=0.15 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {bottom-plate PMOS, 2x its NMOS, 4x unit} 2040 1650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 1670 0 0 {name=l207 lab=vxn}
C {devices/lab_pin.sym} 2020 1730 0 0 {name=l208 lab=bn2}
C {devices/lab_pin.sym} 1980 1700 0 0 {name=l209 lab=c2b2}
C {devices/lab_pin.sym} 2020 1700 0 0 {name=l210 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2150 1400 0 0 {name=Mtzn2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, ties a cut plate to VCM at DC} 2190 1350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2170 1370 0 0 {name=l211 lab=tn2}
C {devices/lab_pin.sym} 2170 1430 0 0 {name=l212 lab=vcm}
C {devices/lab_pin.sym} 2130 1400 0 0 {name=l213 lab=c2b2}
C {devices/lab_pin.sym} 2170 1400 0 0 {name=l214 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2150 1700 0 0 {name=Mbzn2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, ties a cut plate to VCM at DC} 2190 1650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2170 1670 0 0 {name=l215 lab=bn2}
C {devices/lab_pin.sym} 2170 1730 0 0 {name=l216 lab=vcm}
C {devices/lab_pin.sym} 2130 1700 0 0 {name=l217 lab=c2b2}
C {devices/lab_pin.sym} 2170 1700 0 0 {name=l218 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1400 0 0 {name=Cbn3 W=4.2 L=4.2 MF=32 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 1370 0 0 {name=l219 lab=tn3}
C {devices/lab_pin.sym} 2400 1430 0 0 {name=l220 lab=bn3}
T {bit 3, 32 Cu} 2440 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2550 1400 0 0 {name=Mtnn3 L=0.15 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2570 1370 0 0 {name=l221 lab=tn3}
C {devices/lab_pin.sym} 2570 1430 0 0 {name=l222 lab=vop}
C {devices/lab_pin.sym} 2530 1400 0 0 {name=l223 lab=c2[3]}
C {devices/lab_pin.sym} 2570 1400 0 0 {name=l224 lab=vss}
T {8x unit switch} 2590 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1400 0 0 {name=Mtpn3 L=0.15 W=32 nf=1 mult=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2x its NMOS, 8x unit} 2740 1350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2720 1370 0 0 {name=l225 lab=vop}
C {devices/lab_pin.sym} 2720 1430 0 0 {name=l226 lab=tn3}
C {devices/lab_pin.sym} 2680 1400 0 0 {name=l227 lab=c2b3}
C {devices/lab_pin.sym} 2720 1400 0 0 {name=l228 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2550 1700 0 0 {name=Mbnn3 L=0.15 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bottom-plate switch, 8x unit like the top one} 2590 1650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2570 1670 0 0 {name=l229 lab=bn3}
C {devices/lab_pin.sym} 2570 1730 0 0 {name=l230 lab=vxn}
C {devices/lab_pin.sym} 2530 1700 0 0 {name=l231 lab=c2[3]}
C {devices/lab_pin.sym} 2570 1700 0 0 {name=l232 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1700 0 0 {name=Mbpn3 L=0.15 W=32 nf=1 mult=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {bottom-plate PMOS, 2x its NMOS, 8x unit} 2740 1650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2720 1670 0 0 {name=l233 lab=vxn}
C {devices/lab_pin.sym} 2720 1730 0 0 {name=l234 lab=bn3}
C {devices/lab_pin.sym} 2680 1700 0 0 {name=l235 lab=c2b3}
C {devices/lab_pin.sym} 2720 1700 0 0 {name=l236 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2850 1400 0 0 {name=Mtzn3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, ties a cut plate to VCM at DC} 2890 1350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2870 1370 0 0 {name=l237 lab=tn3}
C {devices/lab_pin.sym} 2870 1430 0 0 {name=l238 lab=vcm}
C {devices/lab_pin.sym} 2830 1400 0 0 {name=l239 lab=c2b3}
C {devices/lab_pin.sym} 2870 1400 0 0 {name=l240 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2850 1700 0 0 {name=Mbzn3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, ties a cut plate to VCM at DC} 2890 1650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2870 1670 0 0 {name=l241 lab=bn3}
C {devices/lab_pin.sym} 2870 1730 0 0 {name=l242 lab=vcm}
C {devices/lab_pin.sym} 2830 1700 0 0 {name=l243 lab=c2b3}
C {devices/lab_pin.sym} 2870 1700 0 0 {name=l244 lab=vss}
