v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vgp}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vgn}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vop}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=von}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=c3[3]}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=c3[2]}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=c3[1]}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=c3[0]}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=band2}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=vcm}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=vss}
T {CODE INVERTERS} 0 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=Minvp0 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l2 lab=c3b0}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l3 lab=c3[0]}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l4 lab=vdd}
T {static control, any size} 40 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -450 0 0 {name=Minvn0 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -480 0 0 {name=l5 lab=c3b0}
C {devices/lab_pin.sym} 20 -420 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 -450 0 0 {name=l7 lab=c3[0]}
C {devices/lab_pin.sym} 20 -450 0 0 {name=l8 lab=vss}
T {half the PMOS width, static} 40 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=Minvp1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -630 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 220 -570 0 0 {name=l10 lab=c3b1}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l11 lab=c3[1]}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l12 lab=vdd}
T {static control, any size} 240 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -450 0 0 {name=Minvn1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -480 0 0 {name=l13 lab=c3b1}
C {devices/lab_pin.sym} 220 -420 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 180 -450 0 0 {name=l15 lab=c3[1]}
C {devices/lab_pin.sym} 220 -450 0 0 {name=l16 lab=vss}
T {half the PMOS width, static} 240 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=Minvp2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -630 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 420 -570 0 0 {name=l18 lab=c3b2}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l19 lab=c3[2]}
C {devices/lab_pin.sym} 420 -600 0 0 {name=l20 lab=vdd}
T {static control, any size} 440 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -450 0 0 {name=Minvn2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -480 0 0 {name=l21 lab=c3b2}
C {devices/lab_pin.sym} 420 -420 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 380 -450 0 0 {name=l23 lab=c3[2]}
C {devices/lab_pin.sym} 420 -450 0 0 {name=l24 lab=vss}
T {half the PMOS width, static} 440 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=Minvp3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -630 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 620 -570 0 0 {name=l26 lab=c3b3}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l27 lab=c3[3]}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l28 lab=vdd}
T {static control, any size} 640 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -450 0 0 {name=Minvn3 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -480 0 0 {name=l29 lab=c3b3}
C {devices/lab_pin.sym} 620 -420 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 580 -450 0 0 {name=l31 lab=c3[3]}
C {devices/lab_pin.sym} 620 -450 0 0 {name=l32 lab=vss}
T {half the PMOS width, static} 640 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=Minvpband L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -630 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 820 -570 0 0 {name=l34 lab=band2b}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l35 lab=band2}
C {devices/lab_pin.sym} 820 -600 0 0 {name=l36 lab=vdd}
T {static control, any size} 840 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -450 0 0 {name=Minvnband L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -480 0 0 {name=l37 lab=band2b}
C {devices/lab_pin.sym} 820 -420 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 780 -450 0 0 {name=l39 lab=band2}
C {devices/lab_pin.sym} 820 -450 0 0 {name=l40 lab=vss}
T {half the PMOS width, static} 840 -500 0 0 0.2 0.2 {}
T {HALF P} 0 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cfixp W=4.6 L=4.6 MF=5 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l41 lab=vgp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l42 lab=vop}
T {5 Cu always in, the part band2 never cuts} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=Cbpband W=4.6 L=4.6 MF=6 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l43 lab=tpband}
C {devices/lab_pin.sym} 300 30 0 0 {name=l44 lab=bpband}
T {band part, 6 Cu, cut while band2 is high} 340 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 0 0 0 {name=Mtnpband L=0.15 W=1.8 nf=1 mult=6 ad=0.522 as=0.522 pd=4.18 ps=4.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 -30 0 0 {name=l45 lab=vgp}
C {devices/lab_pin.sym} 470 30 0 0 {name=l46 lab=tpband}
C {devices/lab_pin.sym} 430 0 0 0 {name=l47 lab=band2b}
C {devices/lab_pin.sym} 470 0 0 0 {name=l48 lab=vss}
T {1.8u lvt, one device a Cu, both plates about 210 MHz at ss_cold mid-rail} 490 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=Mtppband L=0.35 W=0.8 nf=1 mult=6 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l49 lab=tpband}
C {devices/lab_pin.sym} 620 30 0 0 {name=l50 lab=vgp}
C {devices/lab_pin.sym} 580 0 0 0 {name=l51 lab=band2}
C {devices/lab_pin.sym} 620 0 0 0 {name=l52 lab=vdd}
T {0.8u a Cu at the lvt minimum L, carries the upper swing} 640 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 300 0 0 {name=Mbnpband L=0.15 W=1.8 nf=1 mult=6 ad=0.522 as=0.522 pd=4.18 ps=4.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 270 0 0 {name=l53 lab=vop}
C {devices/lab_pin.sym} 470 330 0 0 {name=l54 lab=bpband}
C {devices/lab_pin.sym} 430 300 0 0 {name=l55 lab=band2b}
C {devices/lab_pin.sym} 470 300 0 0 {name=l56 lab=vss}
T {bottom plate, same as the top switch} 490 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 300 0 0 {name=Mbppband L=0.35 W=0.8 nf=1 mult=6 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l57 lab=bpband}
C {devices/lab_pin.sym} 620 330 0 0 {name=l58 lab=vop}
C {devices/lab_pin.sym} 580 300 0 0 {name=l59 lab=band2}
C {devices/lab_pin.sym} 620 300 0 0 {name=l60 lab=vdd}
T {bottom plate, same as the top switch} 640 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 0 0 0 {name=Mtzpband L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 770 -30 0 0 {name=l61 lab=tpband}
C {devices/lab_pin.sym} 770 30 0 0 {name=l62 lab=vcm}
C {devices/lab_pin.sym} 730 0 0 0 {name=l63 lab=band2}
C {devices/lab_pin.sym} 770 0 0 0 {name=l64 lab=vss}
T {1u lvt, since a standard-Vt tie is barely on at ss_cold with its source at VCM and lets a cut plate float by 10 MHz} 790 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 300 0 0 {name=Mbzpband L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 770 270 0 0 {name=l65 lab=bpband}
C {devices/lab_pin.sym} 770 330 0 0 {name=l66 lab=vcm}
C {devices/lab_pin.sym} 730 300 0 0 {name=l67 lab=band2}
C {devices/lab_pin.sym} 770 300 0 0 {name=l68 lab=vss}
T {1u lvt, since a standard-Vt tie is barely on at ss_cold with its source at VCM and lets a cut plate float by 10 MHz} 790 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=Cbp0 W=4.6 L=4.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l69 lab=tp0}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l70 lab=bp0}
T {bit 0, 1 Cu} 1240 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1350 0 0 0 {name=Mtnp0 L=0.15 W=1.8 nf=1 mult=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1370 -30 0 0 {name=l71 lab=vgp}
C {devices/lab_pin.sym} 1370 30 0 0 {name=l72 lab=tp0}
C {devices/lab_pin.sym} 1330 0 0 0 {name=l73 lab=c3[0]}
C {devices/lab_pin.sym} 1370 0 0 0 {name=l74 lab=vss}
T {1.8u lvt, one device a Cu, both plates about 210 MHz at ss_cold mid-rail} 1390 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=Mtpp0 L=0.35 W=0.8 nf=1 mult=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l75 lab=tp0}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l76 lab=vgp}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l77 lab=c3b0}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l78 lab=vdd}
T {0.8u a Cu at the lvt minimum L, carries the upper swing} 1540 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1350 300 0 0 {name=Mbnp0 L=0.15 W=1.8 nf=1 mult=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1370 270 0 0 {name=l79 lab=vop}
C {devices/lab_pin.sym} 1370 330 0 0 {name=l80 lab=bp0}
C {devices/lab_pin.sym} 1330 300 0 0 {name=l81 lab=c3[0]}
C {devices/lab_pin.sym} 1370 300 0 0 {name=l82 lab=vss}
T {bottom plate, same as the top switch} 1390 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 300 0 0 {name=Mbpp0 L=0.35 W=0.8 nf=1 mult=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l83 lab=bp0}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l84 lab=vop}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l85 lab=c3b0}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l86 lab=vdd}
T {bottom plate, same as the top switch} 1540 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1650 0 0 0 {name=Mtzp0 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1670 -30 0 0 {name=l87 lab=tp0}
C {devices/lab_pin.sym} 1670 30 0 0 {name=l88 lab=vcm}
C {devices/lab_pin.sym} 1630 0 0 0 {name=l89 lab=c3b0}
C {devices/lab_pin.sym} 1670 0 0 0 {name=l90 lab=vss}
T {1u lvt, since a standard-Vt tie is barely on at ss_cold with its source at VCM and lets a cut plate float by 10 MHz} 1690 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1650 300 0 0 {name=Mbzp0 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1670 270 0 0 {name=l91 lab=bp0}
C {devices/lab_pin.sym} 1670 330 0 0 {name=l92 lab=vcm}
C {devices/lab_pin.sym} 1630 300 0 0 {name=l93 lab=c3b0}
C {devices/lab_pin.sym} 1670 300 0 0 {name=l94 lab=vss}
T {1u lvt, since a standard-Vt tie is barely on at ss_cold with its source at VCM and lets a cut plate float by 10 MHz} 1690 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=Cbp1 W=4.6 L=4.6 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l95 lab=tp1}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l96 lab=bp1}
T {bit 1, 2 Cu} 2140 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2250 0 0 0 {name=Mtnp1 L=0.15 W=1.8 nf=1 mult=2 ad=0.522 as=0.522 pd=4.18 ps=4.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2270 -30 0 0 {name=l97 lab=vgp}
C {devices/lab_pin.sym} 2270 30 0 0 {name=l98 lab=tp1}
C {devices/lab_pin.sym} 2230 0 0 0 {name=l99 lab=c3[1]}
C {devices/lab_pin.sym} 2270 0 0 0 {name=l100 lab=vss}
T {1.8u lvt, one device a Cu, both plates about 210 MHz at ss_cold mid-rail} 2290 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=Mtpp1 L=0.35 W=0.8 nf=1 mult=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l101 lab=tp1}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l102 lab=vgp}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l103 lab=c3b1}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l104 lab=vdd}
T {0.8u a Cu at the lvt minimum L, carries the upper swing} 2440 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2250 300 0 0 {name=Mbnp1 L=0.15 W=1.8 nf=1 mult=2 ad=0.522 as=0.522 pd=4.18 ps=4.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2270 270 0 0 {name=l105 lab=vop}
C {devices/lab_pin.sym} 2270 330 0 0 {name=l106 lab=bp1}
C {devices/lab_pin.sym} 2230 300 0 0 {name=l107 lab=c3[1]}
C {devices/lab_pin.sym} 2270 300 0 0 {name=l108 lab=vss}
T {bottom plate, same as the top switch} 2290 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 300 0 0 {name=Mbpp1 L=0.35 W=0.8 nf=1 mult=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l109 lab=bp1}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l110 lab=vop}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l111 lab=c3b1}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l112 lab=vdd}
T {bottom plate, same as the top switch} 2440 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2550 0 0 0 {name=Mtzp1 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2570 -30 0 0 {name=l113 lab=tp1}
C {devices/lab_pin.sym} 2570 30 0 0 {name=l114 lab=vcm}
C {devices/lab_pin.sym} 2530 0 0 0 {name=l115 lab=c3b1}
C {devices/lab_pin.sym} 2570 0 0 0 {name=l116 lab=vss}
T {1u lvt, since a standard-Vt tie is barely on at ss_cold with its source at VCM and lets a cut plate float by 10 MHz} 2590 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2550 300 0 0 {name=Mbzp1 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2570 270 0 0 {name=l117 lab=bp1}
C {devices/lab_pin.sym} 2570 330 0 0 {name=l118 lab=vcm}
C {devices/lab_pin.sym} 2530 300 0 0 {name=l119 lab=c3b1}
C {devices/lab_pin.sym} 2570 300 0 0 {name=l120 lab=vss}
T {1u lvt, since a standard-Vt tie is barely on at ss_cold with its source at VCM and lets a cut plate float by 10 MHz} 2590 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 0 0 0 {name=Cbp2 W=4.6 L=4.6 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 -30 0 0 {name=l121 lab=tp2}
C {devices/lab_pin.sym} 3000 30 0 0 {name=l122 lab=bp2}
T {bit 2, 4 Cu} 3040 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3150 0 0 0 {name=Mtnp2 L=0.15 W=1.8 nf=1 mult=4 ad=0.522 as=0.522 pd=4.18 ps=4.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3170 -30 0 0 {name=l123 lab=vgp}
C {devices/lab_pin.sym} 3170 30 0 0 {name=l124 lab=tp2}
C {devices/lab_pin.sym} 3130 0 0 0 {name=l125 lab=c3[2]}
C {devices/lab_pin.sym} 3170 0 0 0 {name=l126 lab=vss}
T {1.8u lvt, one device a Cu, both plates about 210 MHz at ss_cold mid-rail} 3190 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 0 0 0 {name=Mtpp2 L=0.35 W=0.8 nf=1 mult=4 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 -30 0 0 {name=l127 lab=tp2}
C {devices/lab_pin.sym} 3320 30 0 0 {name=l128 lab=vgp}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l129 lab=c3b2}
C {devices/lab_pin.sym} 3320 0 0 0 {name=l130 lab=vdd}
T {0.8u a Cu at the lvt minimum L, carries the upper swing} 3340 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3150 300 0 0 {name=Mbnp2 L=0.15 W=1.8 nf=1 mult=4 ad=0.522 as=0.522 pd=4.18 ps=4.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3170 270 0 0 {name=l131 lab=vop}
C {devices/lab_pin.sym} 3170 330 0 0 {name=l132 lab=bp2}
C {devices/lab_pin.sym} 3130 300 0 0 {name=l133 lab=c3[2]}
C {devices/lab_pin.sym} 3170 300 0 0 {name=l134 lab=vss}
T {bottom plate, same as the top switch} 3190 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 300 0 0 {name=Mbpp2 L=0.35 W=0.8 nf=1 mult=4 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 270 0 0 {name=l135 lab=bp2}
C {devices/lab_pin.sym} 3320 330 0 0 {name=l136 lab=vop}
C {devices/lab_pin.sym} 3280 300 0 0 {name=l137 lab=c3b2}
C {devices/lab_pin.sym} 3320 300 0 0 {name=l138 lab=vdd}
T {bottom plate, same as the top switch} 3340 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3450 0 0 0 {name=Mtzp2 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3470 -30 0 0 {name=l139 lab=tp2}
C {devices/lab_pin.sym} 3470 30 0 0 {name=l140 lab=vcm}
C {devices/lab_pin.sym} 3430 0 0 0 {name=l141 lab=c3b2}
C {devices/lab_pin.sym} 3470 0 0 0 {name=l142 lab=vss}
T {1u lvt, since a standard-Vt tie is barely on at ss_cold with its source at VCM and lets a cut plate float by 10 MHz} 3490 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3450 300 0 0 {name=Mbzp2 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3470 270 0 0 {name=l143 lab=bp2}
C {devices/lab_pin.sym} 3470 330 0 0 {name=l144 lab=vcm}
C {devices/lab_pin.sym} 3430 300 0 0 {name=l145 lab=c3b2}
C {devices/lab_pin.sym} 3470 300 0 0 {name=l146 lab=vss}
T {1u lvt, since a standard-Vt tie is barely on at ss_cold with its source at VCM and lets a cut plate float by 10 MHz} 3490 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 0 0 0 {name=Cbp3 W=4.6 L=4.6 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3900 -30 0 0 {name=l147 lab=tp3}
C {devices/lab_pin.sym} 3900 30 0 0 {name=l148 lab=bp3}
T {bit 3, 8 Cu} 3940 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4050 0 0 0 {name=Mtnp3 L=0.15 W=1.8 nf=1 mult=8 ad=0.522 as=0.522 pd=4.18 ps=4.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4070 -30 0 0 {name=l149 lab=vgp}
C {devices/lab_pin.sym} 4070 30 0 0 {name=l150 lab=tp3}
C {devices/lab_pin.sym} 4030 0 0 0 {name=l151 lab=c3[3]}
C {devices/lab_pin.sym} 4070 0 0 0 {name=l152 lab=vss}
T {1.8u lvt, one device a Cu, both plates about 210 MHz at ss_cold mid-rail} 4090 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 0 0 0 {name=Mtpp3 L=0.35 W=0.8 nf=1 mult=8 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4220 -30 0 0 {name=l153 lab=tp3}
C {devices/lab_pin.sym} 4220 30 0 0 {name=l154 lab=vgp}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l155 lab=c3b3}
C {devices/lab_pin.sym} 4220 0 0 0 {name=l156 lab=vdd}
T {0.8u a Cu at the lvt minimum L, carries the upper swing} 4240 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4050 300 0 0 {name=Mbnp3 L=0.15 W=1.8 nf=1 mult=8 ad=0.522 as=0.522 pd=4.18 ps=4.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4070 270 0 0 {name=l157 lab=vop}
C {devices/lab_pin.sym} 4070 330 0 0 {name=l158 lab=bp3}
C {devices/lab_pin.sym} 4030 300 0 0 {name=l159 lab=c3[3]}
C {devices/lab_pin.sym} 4070 300 0 0 {name=l160 lab=vss}
T {bottom plate, same as the top switch} 4090 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 300 0 0 {name=Mbpp3 L=0.35 W=0.8 nf=1 mult=8 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4220 270 0 0 {name=l161 lab=bp3}
C {devices/lab_pin.sym} 4220 330 0 0 {name=l162 lab=vop}
C {devices/lab_pin.sym} 4180 300 0 0 {name=l163 lab=c3b3}
C {devices/lab_pin.sym} 4220 300 0 0 {name=l164 lab=vdd}
T {bottom plate, same as the top switch} 4240 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4350 0 0 0 {name=Mtzp3 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4370 -30 0 0 {name=l165 lab=tp3}
C {devices/lab_pin.sym} 4370 30 0 0 {name=l166 lab=vcm}
C {devices/lab_pin.sym} 4330 0 0 0 {name=l167 lab=c3b3}
C {devices/lab_pin.sym} 4370 0 0 0 {name=l168 lab=vss}
T {1u lvt, since a standard-Vt tie is barely on at ss_cold with its source at VCM and lets a cut plate float by 10 MHz} 4390 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4350 300 0 0 {name=Mbzp3 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4370 270 0 0 {name=l169 lab=bp3}
C {devices/lab_pin.sym} 4370 330 0 0 {name=l170 lab=vcm}
C {devices/lab_pin.sym} 4330 300 0 0 {name=l171 lab=c3b3}
C {devices/lab_pin.sym} 4370 300 0 0 {name=l172 lab=vss}
T {1u lvt, since a standard-Vt tie is barely on at ss_cold with its source at VCM and lets a cut plate float by 10 MHz} 4390 250 0 0 0.2 0.2 {}
T {HALF N} 0 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1400 0 0 {name=Cfixn W=4.6 L=4.6 MF=5 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l173 lab=vgn}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l174 lab=von}
T {5 Cu always in, the part band2 never cuts} 40 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1400 0 0 {name=Cbnband W=4.6 L=4.6 MF=6 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1370 0 0 {name=l175 lab=tnband}
C {devices/lab_pin.sym} 300 1430 0 0 {name=l176 lab=bnband}
T {band part, 6 Cu, cut while band2 is high} 340 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 1400 0 0 {name=Mtnnband L=0.15 W=1.8 nf=1 mult=6 ad=0.522 as=0.522 pd=4.18 ps=4.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 1370 0 0 {name=l177 lab=vgn}
C {devices/lab_pin.sym} 470 1430 0 0 {name=l178 lab=tnband}
C {devices/lab_pin.sym} 430 1400 0 0 {name=l179 lab=band2b}
C {devices/lab_pin.sym} 470 1400 0 0 {name=l180 lab=vss}
T {1.8u lvt, one device a Cu, both plates about 210 MHz at ss_cold mid-rail} 490 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1400 0 0 {name=Mtpnband L=0.35 W=0.8 nf=1 mult=6 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1370 0 0 {name=l181 lab=tnband}
C {devices/lab_pin.sym} 620 1430 0 0 {name=l182 lab=vgn}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l183 lab=band2}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l184 lab=vdd}
T {0.8u a Cu at the lvt minimum L, carries the upper swing} 640 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 1700 0 0 {name=Mbnnband L=0.15 W=1.8 nf=1 mult=6 ad=0.522 as=0.522 pd=4.18 ps=4.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 1670 0 0 {name=l185 lab=von}
C {devices/lab_pin.sym} 470 1730 0 0 {name=l186 lab=bnband}
C {devices/lab_pin.sym} 430 1700 0 0 {name=l187 lab=band2b}
C {devices/lab_pin.sym} 470 1700 0 0 {name=l188 lab=vss}
T {bottom plate, same as the top switch} 490 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1700 0 0 {name=Mbpnband L=0.35 W=0.8 nf=1 mult=6 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1670 0 0 {name=l189 lab=bnband}
C {devices/lab_pin.sym} 620 1730 0 0 {name=l190 lab=von}
C {devices/lab_pin.sym} 580 1700 0 0 {name=l191 lab=band2}
C {devices/lab_pin.sym} 620 1700 0 0 {name=l192 lab=vdd}
T {bottom plate, same as the top switch} 640 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 1400 0 0 {name=Mtznband L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 770 1370 0 0 {name=l193 lab=tnband}
C {devices/lab_pin.sym} 770 1430 0 0 {name=l194 lab=vcm}
C {devices/lab_pin.sym} 730 1400 0 0 {name=l195 lab=band2}
C {devices/lab_pin.sym} 770 1400 0 0 {name=l196 lab=vss}
T {1u lvt, since a standard-Vt tie is barely on at ss_cold with its source at VCM and lets a cut plate float by 10 MHz} 790 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 1700 0 0 {name=Mbznband L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 770 1670 0 0 {name=l197 lab=bnband}
C {devices/lab_pin.sym} 770 1730 0 0 {name=l198 lab=vcm}
C {devices/lab_pin.sym} 730 1700 0 0 {name=l199 lab=band2}
C {devices/lab_pin.sym} 770 1700 0 0 {name=l200 lab=vss}
T {1u lvt, since a standard-Vt tie is barely on at ss_cold with its source at VCM and lets a cut plate float by 10 MHz} 790 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1400 0 0 {name=Cbn0 W=4.6 L=4.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1370 0 0 {name=l201 lab=tn0}
C {devices/lab_pin.sym} 1200 1430 0 0 {name=l202 lab=bn0}
T {bit 0, 1 Cu} 1240 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1350 1400 0 0 {name=Mtnn0 L=0.15 W=1.8 nf=1 mult=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1370 1370 0 0 {name=l203 lab=vgn}
C {devices/lab_pin.sym} 1370 1430 0 0 {name=l204 lab=tn0}
C {devices/lab_pin.sym} 1330 1400 0 0 {name=l205 lab=c3[0]}
C {devices/lab_pin.sym} 1370 1400 0 0 {name=l206 lab=vss}
T {1.8u lvt, one device a Cu, both plates about 210 MHz at ss_cold mid-rail} 1390 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1400 0 0 {name=Mtpn0 L=0.35 W=0.8 nf=1 mult=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1370 0 0 {name=l207 lab=tn0}
C {devices/lab_pin.sym} 1520 1430 0 0 {name=l208 lab=vgn}
C {devices/lab_pin.sym} 1480 1400 0 0 {name=l209 lab=c3b0}
C {devices/lab_pin.sym} 1520 1400 0 0 {name=l210 lab=vdd}
T {0.8u a Cu at the lvt minimum L, carries the upper swing} 1540 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1350 1700 0 0 {name=Mbnn0 L=0.15 W=1.8 nf=1 mult=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1370 1670 0 0 {name=l211 lab=von}
C {devices/lab_pin.sym} 1370 1730 0 0 {name=l212 lab=bn0}
C {devices/lab_pin.sym} 1330 1700 0 0 {name=l213 lab=c3[0]}
C {devices/lab_pin.sym} 1370 1700 0 0 {name=l214 lab=vss}
T {bottom plate, same as the top switch} 1390 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1700 0 0 {name=Mbpn0 L=0.35 W=0.8 nf=1 mult=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1670 0 0 {name=l215 lab=bn0}
C {devices/lab_pin.sym} 1520 1730 0 0 {name=l216 lab=von}
C {devices/lab_pin.sym} 1480 1700 0 0 {name=l217 lab=c3b0}
C {devices/lab_pin.sym} 1520 1700 0 0 {name=l218 lab=vdd}
T {bottom plate, same as the top switch} 1540 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1650 1400 0 0 {name=Mtzn0 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1670 1370 0 0 {name=l219 lab=tn0}
C {devices/lab_pin.sym} 1670 1430 0 0 {name=l220 lab=vcm}
C {devices/lab_pin.sym} 1630 1400 0 0 {name=l221 lab=c3b0}
C {devices/lab_pin.sym} 1670 1400 0 0 {name=l222 lab=vss}
T {1u lvt, since a standard-Vt tie is barely on at ss_cold with its source at VCM and lets a cut plate float by 10 MHz} 1690 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1650 1700 0 0 {name=Mbzn0 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1670 1670 0 0 {name=l223 lab=bn0}
C {devices/lab_pin.sym} 1670 1730 0 0 {name=l224 lab=vcm}
C {devices/lab_pin.sym} 1630 1700 0 0 {name=l225 lab=c3b0}
C {devices/lab_pin.sym} 1670 1700 0 0 {name=l226 lab=vss}
T {1u lvt, since a standard-Vt tie is barely on at ss_cold with its source at VCM and lets a cut plate float by 10 MHz} 1690 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1400 0 0 {name=Cbn1 W=4.6 L=4.6 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1370 0 0 {name=l227 lab=tn1}
C {devices/lab_pin.sym} 2100 1430 0 0 {name=l228 lab=bn1}
T {bit 1, 2 Cu} 2140 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2250 1400 0 0 {name=Mtnn1 L=0.15 W=1.8 nf=1 mult=2 ad=0.522 as=0.522 pd=4.18 ps=4.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2270 1370 0 0 {name=l229 lab=vgn}
C {devices/lab_pin.sym} 2270 1430 0 0 {name=l230 lab=tn1}
C {devices/lab_pin.sym} 2230 1400 0 0 {name=l231 lab=c3[1]}
C {devices/lab_pin.sym} 2270 1400 0 0 {name=l232 lab=vss}
T {1.8u lvt, one device a Cu, both plates about 210 MHz at ss_cold mid-rail} 2290 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 1400 0 0 {name=Mtpn1 L=0.35 W=0.8 nf=1 mult=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 1370 0 0 {name=l233 lab=tn1}
C {devices/lab_pin.sym} 2420 1430 0 0 {name=l234 lab=vgn}
C {devices/lab_pin.sym} 2380 1400 0 0 {name=l235 lab=c3b1}
C {devices/lab_pin.sym} 2420 1400 0 0 {name=l236 lab=vdd}
T {0.8u a Cu at the lvt minimum L, carries the upper swing} 2440 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2250 1700 0 0 {name=Mbnn1 L=0.15 W=1.8 nf=1 mult=2 ad=0.522 as=0.522 pd=4.18 ps=4.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2270 1670 0 0 {name=l237 lab=von}
C {devices/lab_pin.sym} 2270 1730 0 0 {name=l238 lab=bn1}
C {devices/lab_pin.sym} 2230 1700 0 0 {name=l239 lab=c3[1]}
C {devices/lab_pin.sym} 2270 1700 0 0 {name=l240 lab=vss}
T {bottom plate, same as the top switch} 2290 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 1700 0 0 {name=Mbpn1 L=0.35 W=0.8 nf=1 mult=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 1670 0 0 {name=l241 lab=bn1}
C {devices/lab_pin.sym} 2420 1730 0 0 {name=l242 lab=von}
C {devices/lab_pin.sym} 2380 1700 0 0 {name=l243 lab=c3b1}
C {devices/lab_pin.sym} 2420 1700 0 0 {name=l244 lab=vdd}
T {bottom plate, same as the top switch} 2440 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2550 1400 0 0 {name=Mtzn1 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2570 1370 0 0 {name=l245 lab=tn1}
C {devices/lab_pin.sym} 2570 1430 0 0 {name=l246 lab=vcm}
C {devices/lab_pin.sym} 2530 1400 0 0 {name=l247 lab=c3b1}
C {devices/lab_pin.sym} 2570 1400 0 0 {name=l248 lab=vss}
T {1u lvt, since a standard-Vt tie is barely on at ss_cold with its source at VCM and lets a cut plate float by 10 MHz} 2590 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2550 1700 0 0 {name=Mbzn1 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2570 1670 0 0 {name=l249 lab=bn1}
C {devices/lab_pin.sym} 2570 1730 0 0 {name=l250 lab=vcm}
C {devices/lab_pin.sym} 2530 1700 0 0 {name=l251 lab=c3b1}
C {devices/lab_pin.sym} 2570 1700 0 0 {name=l252 lab=vss}
T {1u lvt, since a standard-Vt tie is barely on at ss_cold with its source at VCM and lets a cut plate float by 10 MHz} 2590 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 1400 0 0 {name=Cbn2 W=4.6 L=4.6 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 1370 0 0 {name=l253 lab=tn2}
C {devices/lab_pin.sym} 3000 1430 0 0 {name=l254 lab=bn2}
T {bit 2, 4 Cu} 3040 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3150 1400 0 0 {name=Mtnn2 L=0.15 W=1.8 nf=1 mult=4 ad=0.522 as=0.522 pd=4.18 ps=4.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3170 1370 0 0 {name=l255 lab=vgn}
C {devices/lab_pin.sym} 3170 1430 0 0 {name=l256 lab=tn2}
C {devices/lab_pin.sym} 3130 1400 0 0 {name=l257 lab=c3[2]}
C {devices/lab_pin.sym} 3170 1400 0 0 {name=l258 lab=vss}
T {1.8u lvt, one device a Cu, both plates about 210 MHz at ss_cold mid-rail} 3190 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 1400 0 0 {name=Mtpn2 L=0.35 W=0.8 nf=1 mult=4 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 1370 0 0 {name=l259 lab=tn2}
C {devices/lab_pin.sym} 3320 1430 0 0 {name=l260 lab=vgn}
C {devices/lab_pin.sym} 3280 1400 0 0 {name=l261 lab=c3b2}
C {devices/lab_pin.sym} 3320 1400 0 0 {name=l262 lab=vdd}
T {0.8u a Cu at the lvt minimum L, carries the upper swing} 3340 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3150 1700 0 0 {name=Mbnn2 L=0.15 W=1.8 nf=1 mult=4 ad=0.522 as=0.522 pd=4.18 ps=4.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3170 1670 0 0 {name=l263 lab=von}
C {devices/lab_pin.sym} 3170 1730 0 0 {name=l264 lab=bn2}
C {devices/lab_pin.sym} 3130 1700 0 0 {name=l265 lab=c3[2]}
C {devices/lab_pin.sym} 3170 1700 0 0 {name=l266 lab=vss}
T {bottom plate, same as the top switch} 3190 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 1700 0 0 {name=Mbpn2 L=0.35 W=0.8 nf=1 mult=4 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 1670 0 0 {name=l267 lab=bn2}
C {devices/lab_pin.sym} 3320 1730 0 0 {name=l268 lab=von}
C {devices/lab_pin.sym} 3280 1700 0 0 {name=l269 lab=c3b2}
C {devices/lab_pin.sym} 3320 1700 0 0 {name=l270 lab=vdd}
T {bottom plate, same as the top switch} 3340 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3450 1400 0 0 {name=Mtzn2 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3470 1370 0 0 {name=l271 lab=tn2}
C {devices/lab_pin.sym} 3470 1430 0 0 {name=l272 lab=vcm}
C {devices/lab_pin.sym} 3430 1400 0 0 {name=l273 lab=c3b2}
C {devices/lab_pin.sym} 3470 1400 0 0 {name=l274 lab=vss}
T {1u lvt, since a standard-Vt tie is barely on at ss_cold with its source at VCM and lets a cut plate float by 10 MHz} 3490 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3450 1700 0 0 {name=Mbzn2 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3470 1670 0 0 {name=l275 lab=bn2}
C {devices/lab_pin.sym} 3470 1730 0 0 {name=l276 lab=vcm}
C {devices/lab_pin.sym} 3430 1700 0 0 {name=l277 lab=c3b2}
C {devices/lab_pin.sym} 3470 1700 0 0 {name=l278 lab=vss}
T {1u lvt, since a standard-Vt tie is barely on at ss_cold with its source at VCM and lets a cut plate float by 10 MHz} 3490 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 1400 0 0 {name=Cbn3 W=4.6 L=4.6 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3900 1370 0 0 {name=l279 lab=tn3}
C {devices/lab_pin.sym} 3900 1430 0 0 {name=l280 lab=bn3}
T {bit 3, 8 Cu} 3940 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4050 1400 0 0 {name=Mtnn3 L=0.15 W=1.8 nf=1 mult=8 ad=0.522 as=0.522 pd=4.18 ps=4.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4070 1370 0 0 {name=l281 lab=vgn}
C {devices/lab_pin.sym} 4070 1430 0 0 {name=l282 lab=tn3}
C {devices/lab_pin.sym} 4030 1400 0 0 {name=l283 lab=c3[3]}
C {devices/lab_pin.sym} 4070 1400 0 0 {name=l284 lab=vss}
T {1.8u lvt, one device a Cu, both plates about 210 MHz at ss_cold mid-rail} 4090 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 1400 0 0 {name=Mtpn3 L=0.35 W=0.8 nf=1 mult=8 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4220 1370 0 0 {name=l285 lab=tn3}
C {devices/lab_pin.sym} 4220 1430 0 0 {name=l286 lab=vgn}
C {devices/lab_pin.sym} 4180 1400 0 0 {name=l287 lab=c3b3}
C {devices/lab_pin.sym} 4220 1400 0 0 {name=l288 lab=vdd}
T {0.8u a Cu at the lvt minimum L, carries the upper swing} 4240 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4050 1700 0 0 {name=Mbnn3 L=0.15 W=1.8 nf=1 mult=8 ad=0.522 as=0.522 pd=4.18 ps=4.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4070 1670 0 0 {name=l289 lab=von}
C {devices/lab_pin.sym} 4070 1730 0 0 {name=l290 lab=bn3}
C {devices/lab_pin.sym} 4030 1700 0 0 {name=l291 lab=c3[3]}
C {devices/lab_pin.sym} 4070 1700 0 0 {name=l292 lab=vss}
T {bottom plate, same as the top switch} 4090 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 1700 0 0 {name=Mbpn3 L=0.35 W=0.8 nf=1 mult=8 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4220 1670 0 0 {name=l293 lab=bn3}
C {devices/lab_pin.sym} 4220 1730 0 0 {name=l294 lab=von}
C {devices/lab_pin.sym} 4180 1700 0 0 {name=l295 lab=c3b3}
C {devices/lab_pin.sym} 4220 1700 0 0 {name=l296 lab=vdd}
T {bottom plate, same as the top switch} 4240 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4350 1400 0 0 {name=Mtzn3 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4370 1370 0 0 {name=l297 lab=tn3}
C {devices/lab_pin.sym} 4370 1430 0 0 {name=l298 lab=vcm}
C {devices/lab_pin.sym} 4330 1400 0 0 {name=l299 lab=c3b3}
C {devices/lab_pin.sym} 4370 1400 0 0 {name=l300 lab=vss}
T {1u lvt, since a standard-Vt tie is barely on at ss_cold with its source at VCM and lets a cut plate float by 10 MHz} 4390 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4350 1700 0 0 {name=Mbzn3 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4370 1670 0 0 {name=l301 lab=bn3}
C {devices/lab_pin.sym} 4370 1730 0 0 {name=l302 lab=vcm}
C {devices/lab_pin.sym} 4330 1700 0 0 {name=l303 lab=c3b3}
C {devices/lab_pin.sym} 4370 1700 0 0 {name=l304 lab=vss}
T {1u lvt, since a standard-Vt tie is barely on at ss_cold with its source at VCM and lets a cut plate float by 10 MHz} 4390 1650 0 0 0.2 0.2 {}
