v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=vgp}
C {devices/ipin.sym} -600 40 0 0 {name=p2 lab=vgn}
C {devices/opin.sym} -600 80 0 0 {name=p3 lab=vop}
C {devices/opin.sym} -600 120 0 0 {name=p4 lab=von}
C {devices/ipin.sym} -600 160 0 0 {name=p5 lab=cmfb}
C {devices/opin.sym} -600 200 0 0 {name=p6 lab=cms}
C {devices/ipin.sym} -600 240 0 0 {name=p7 lab=ibias}
C {devices/opin.sym} -600 280 0 0 {name=p8 lab=vbn}
C {devices/iopin.sym} -600 320 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -600 360 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB1 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l11 lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l12 lab=ibias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l14 lab=vss}
T {reference diode, W 8 so that every mirror on vbn runs 1.25 x the reference, for UGB at ff_hot} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CB1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 0 {name=l18 lab=vbn}
C {devices/lab_pin.sym} 0 630 0 0 {name=l19 lab=vss}
T {vbn filter, 1.8 pF, pole 1.9 MHz} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MB2 L=1 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l20 lab=pbias}
C {devices/lab_pin.sym} -20 900 0 0 {name=l21 lab=vbn}
C {devices/lab_pin.sym} 20 930 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 20 900 0 0 {name=l23 lab=vss}
T {12.5 uA into the PMOS diode} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=MB3 L=1 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 480 0 0 0 {name=l25 lab=pbias}
C {devices/lab_pin.sym} 520 30 0 0 {name=l26 lab=pbias}
C {devices/lab_pin.sym} 520 0 0 0 {name=l27 lab=vdd}
T {PMOS diode, long L for matching} 560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 300 0 0 {name=MB4 L=1 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 480 300 0 0 {name=l29 lab=pbias}
C {devices/lab_pin.sym} 520 330 0 0 {name=l30 lab=vcas}
C {devices/lab_pin.sym} 520 300 0 0 {name=l31 lab=vdd}
T {12.5 uA into the cascode bias stack} 560 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 600 0 0 {name=MB5 L=0.5 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 0 {name=l32 lab=vcas}
C {devices/lab_pin.sym} 480 600 0 0 {name=l33 lab=vcas}
C {devices/lab_pin.sym} 520 630 0 0 {name=l34 lab=vcasr}
C {devices/lab_pin.sym} 520 600 0 0 {name=l35 lab=vss}
T {same density as M2, so its source sits at the drop on RB2} 560 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 900 0 0 {name=MT1 L=1 W=10 nf=1 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 870 0 0 {name=l39 lab=tail1}
C {devices/lab_pin.sym} 980 900 0 0 {name=l40 lab=vbn}
C {devices/lab_pin.sym} 1020 930 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l42 lab=vss}
T {100 uA at 1.25 uA/um} 1060 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 600 0 0 {name=M1P L=0.5 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l43 lab=c1p}
C {devices/lab_pin.sym} 980 600 0 0 {name=l44 lab=vgp}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l45 lab=tail1}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l46 lab=vss}
T {gm/Id 18, L 0.5 for matching and the lower lvt Vth} 1060 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 600 0 0 {name=M1N L=0.5 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l47 lab=c1n}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l48 lab=vgn}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l49 lab=tail1}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l50 lab=vss}
T {matches M1P} 1560 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 300 0 0 {name=M2P L=0.5 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l51 lab=d1p}
C {devices/lab_pin.sym} 980 300 0 0 {name=l52 lab=vcas}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l53 lab=c1p}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l54 lab=vss}
T {cascode, same size as the input pair} 1060 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 300 0 0 {name=M2N L=0.5 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l55 lab=d1n}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l56 lab=vcas}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l57 lab=c1n}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l58 lab=vss}
T {matches M2P} 1560 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=M3P L=0.75 W=30 nf=1 mult=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l60 lab=cm1}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l61 lab=d1p}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l62 lab=vdd}
T {50 uA, L 0.75 for stage-1 gain, reference for M5N} 1060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=M3N L=0.75 W=30 nf=1 mult=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l64 lab=cm1}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l65 lab=d1n}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l66 lab=vdd}
T {matches M3P} 1560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 0 0 0 {name=C1P model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 -30 0 0 {name=l73 lab=d1p}
C {devices/lab_pin.sym} 2500 30 0 0 {name=l74 lab=cm1}
T {bypasses R1P for the stage-1 CM loop and lowers the stage-1 GBW} 2560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 300 0 0 {name=C1N model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 270 0 0 {name=l75 lab=d1n}
C {devices/lab_pin.sym} 2500 330 0 0 {name=l76 lab=cm1}
T {matches C1P} 2560 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 0 0 0 {name=M5P L=0.75 W=150 nf=1 mult=1 ad=43.5 as=43.5 pd=300.58 ps=300.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l78 lab=d1n}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l79 lab=vop}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l80 lab=vdd}
T {5 x M3, 250 uA} 3060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 0 0 0 {name=M5N L=0.75 W=150 nf=1 mult=1 ad=43.5 as=43.5 pd=300.58 ps=300.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3520 -30 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l82 lab=d1p}
C {devices/lab_pin.sym} 3520 30 0 0 {name=l83 lab=von}
C {devices/lab_pin.sym} 3520 0 0 0 {name=l84 lab=vdd}
T {matches M5P} 3560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 300 0 0 {name=M6P L=0.5 W=64 nf=1 mult=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 270 0 0 {name=l85 lab=vop}
C {devices/lab_pin.sym} 2980 300 0 0 {name=l86 lab=vgp}
C {devices/lab_pin.sym} 3020 330 0 0 {name=l87 lab=tail2}
C {devices/lab_pin.sym} 3020 300 0 0 {name=l88 lab=vss}
T {feedforward pair, sets the UGB with the load, L 0.5 for the lower lvt Vth} 3060 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 300 0 0 {name=M6N L=0.5 W=64 nf=1 mult=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3520 270 0 0 {name=l89 lab=von}
C {devices/lab_pin.sym} 3480 300 0 0 {name=l90 lab=vgn}
C {devices/lab_pin.sym} 3520 330 0 0 {name=l91 lab=tail2}
C {devices/lab_pin.sym} 3520 300 0 0 {name=l92 lab=vss}
T {matches M6P} 3560 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 600 0 0 {name=MT2 L=0.25 W=10 nf=1 mult=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 570 0 0 {name=l93 lab=tail2}
C {devices/lab_pin.sym} 2980 600 0 0 {name=l94 lab=cmfb}
C {devices/lab_pin.sym} 3020 630 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 3020 600 0 0 {name=l96 lab=vss}
T {500 uA, 10 x the cmamp diode, short L for a fast cmfb node} 3060 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4500 0 0 0 {name=C2P model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4500 -30 0 0 {name=l103 lab=vop}
C {devices/lab_pin.sym} 4500 30 0 0 {name=l104 lab=cms}
T {speeds up the CM sense} 4560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4500 300 0 0 {name=C2N model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4500 270 0 0 {name=l105 lab=von}
C {devices/lab_pin.sym} 4500 330 0 0 {name=l106 lab=cms}
T {matches C2P} 4560 240 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 0 1500 0 0 {name=RB11 W=0.35 L=8.29 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l200 lab=ibias}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l201 lab=rb1_1}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l202 lab=vss}
T {vbn filter, 46 kOhm as 5 x 8.29 um} 10 1430 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 160 1500 0 0 {name=RB12 W=0.35 L=8.29 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 1470 0 0 {name=l203 lab=rb1_1}
C {devices/lab_pin.sym} 160 1530 0 0 {name=l204 lab=rb1_2}
C {devices/lab_pin.sym} 140 1500 0 0 {name=l205 lab=vss}
T {segment of RB1} 170 1410 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 320 1500 0 0 {name=RB13 W=0.35 L=8.29 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l206 lab=rb1_2}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l207 lab=rb1_3}
C {devices/lab_pin.sym} 300 1500 0 0 {name=l208 lab=vss}
T {segment of RB1} 330 1430 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 480 1500 0 0 {name=RB14 W=0.35 L=8.29 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 1470 0 0 {name=l209 lab=rb1_3}
C {devices/lab_pin.sym} 480 1530 0 0 {name=l210 lab=rb1_4}
C {devices/lab_pin.sym} 460 1500 0 0 {name=l211 lab=vss}
T {segment of RB1} 490 1410 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 640 1500 0 0 {name=RB15 W=0.35 L=8.29 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 1470 0 0 {name=l212 lab=rb1_4}
C {devices/lab_pin.sym} 640 1530 0 0 {name=l213 lab=vbn}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l214 lab=vss}
T {segment of RB1} 650 1430 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 1800 0 0 {name=RB21 W=0.35 L=9.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l215 lab=vcasr}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l216 lab=rb2_1}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l217 lab=vss}
T {60 kOhm as 6 x 9.07 um, sets the input-pair Vds near 0.3 V at ss_cold} 10 1730 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 160 1800 0 0 {name=RB22 W=0.35 L=9.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 1770 0 0 {name=l218 lab=rb2_1}
C {devices/lab_pin.sym} 160 1830 0 0 {name=l219 lab=rb2_2}
C {devices/lab_pin.sym} 140 1800 0 0 {name=l220 lab=vss}
T {segment of RB2} 170 1710 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 320 1800 0 0 {name=RB23 W=0.35 L=9.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 1770 0 0 {name=l221 lab=rb2_2}
C {devices/lab_pin.sym} 320 1830 0 0 {name=l222 lab=rb2_3}
C {devices/lab_pin.sym} 300 1800 0 0 {name=l223 lab=vss}
T {segment of RB2} 330 1730 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 480 1800 0 0 {name=RB24 W=0.35 L=9.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 1770 0 0 {name=l224 lab=rb2_3}
C {devices/lab_pin.sym} 480 1830 0 0 {name=l225 lab=rb2_4}
C {devices/lab_pin.sym} 460 1800 0 0 {name=l226 lab=vss}
T {segment of RB2} 490 1710 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 640 1800 0 0 {name=RB25 W=0.35 L=9.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 1770 0 0 {name=l227 lab=rb2_4}
C {devices/lab_pin.sym} 640 1830 0 0 {name=l228 lab=rb2_5}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l229 lab=vss}
T {segment of RB2} 650 1730 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 800 1800 0 0 {name=RB26 W=0.35 L=9.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1770 0 0 {name=l230 lab=rb2_5}
C {devices/lab_pin.sym} 800 1830 0 0 {name=l231 lab=vss}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l232 lab=vss}
T {segment of RB2} 810 1710 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 2100 0 0 {name=R1P1 W=0.35 L=24.11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2070 0 0 {name=l233 lab=d1p}
C {devices/lab_pin.sym} 0 2130 0 0 {name=l234 lab=r1p_1}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l235 lab=vss}
T {stage-1 CM sense, 300 kOhm as 12 x 24.11 um} 10 2030 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 160 2100 0 0 {name=R1P2 W=0.35 L=24.11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 2070 0 0 {name=l236 lab=r1p_1}
C {devices/lab_pin.sym} 160 2130 0 0 {name=l237 lab=r1p_2}
C {devices/lab_pin.sym} 140 2100 0 0 {name=l238 lab=vss}
T {segment of R1P} 170 2010 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 320 2100 0 0 {name=R1P3 W=0.35 L=24.11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 2070 0 0 {name=l239 lab=r1p_2}
C {devices/lab_pin.sym} 320 2130 0 0 {name=l240 lab=r1p_3}
C {devices/lab_pin.sym} 300 2100 0 0 {name=l241 lab=vss}
T {segment of R1P} 330 2030 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 480 2100 0 0 {name=R1P4 W=0.35 L=24.11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 2070 0 0 {name=l242 lab=r1p_3}
C {devices/lab_pin.sym} 480 2130 0 0 {name=l243 lab=r1p_4}
C {devices/lab_pin.sym} 460 2100 0 0 {name=l244 lab=vss}
T {segment of R1P} 490 2010 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 640 2100 0 0 {name=R1P5 W=0.35 L=24.11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 2070 0 0 {name=l245 lab=r1p_4}
C {devices/lab_pin.sym} 640 2130 0 0 {name=l246 lab=r1p_5}
C {devices/lab_pin.sym} 620 2100 0 0 {name=l247 lab=vss}
T {segment of R1P} 650 2030 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 800 2100 0 0 {name=R1P6 W=0.35 L=24.11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 2070 0 0 {name=l248 lab=r1p_5}
C {devices/lab_pin.sym} 800 2130 0 0 {name=l249 lab=r1p_6}
C {devices/lab_pin.sym} 780 2100 0 0 {name=l250 lab=vss}
T {segment of R1P} 810 2010 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 960 2100 0 0 {name=R1P7 W=0.35 L=24.11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 2070 0 0 {name=l251 lab=r1p_6}
C {devices/lab_pin.sym} 960 2130 0 0 {name=l252 lab=r1p_7}
C {devices/lab_pin.sym} 940 2100 0 0 {name=l253 lab=vss}
T {segment of R1P} 970 2030 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1120 2100 0 0 {name=R1P8 W=0.35 L=24.11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 2070 0 0 {name=l254 lab=r1p_7}
C {devices/lab_pin.sym} 1120 2130 0 0 {name=l255 lab=r1p_8}
C {devices/lab_pin.sym} 1100 2100 0 0 {name=l256 lab=vss}
T {segment of R1P} 1130 2010 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1280 2100 0 0 {name=R1P9 W=0.35 L=24.11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 2070 0 0 {name=l257 lab=r1p_8}
C {devices/lab_pin.sym} 1280 2130 0 0 {name=l258 lab=r1p_9}
C {devices/lab_pin.sym} 1260 2100 0 0 {name=l259 lab=vss}
T {segment of R1P} 1290 2030 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1440 2100 0 0 {name=R1P10 W=0.35 L=24.11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 2070 0 0 {name=l260 lab=r1p_9}
C {devices/lab_pin.sym} 1440 2130 0 0 {name=l261 lab=r1p_10}
C {devices/lab_pin.sym} 1420 2100 0 0 {name=l262 lab=vss}
T {segment of R1P} 1450 2010 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1600 2100 0 0 {name=R1P11 W=0.35 L=24.11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 2070 0 0 {name=l263 lab=r1p_10}
C {devices/lab_pin.sym} 1600 2130 0 0 {name=l264 lab=r1p_11}
C {devices/lab_pin.sym} 1580 2100 0 0 {name=l265 lab=vss}
T {segment of R1P} 1610 2030 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1760 2100 0 0 {name=R1P12 W=0.35 L=24.11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1760 2070 0 0 {name=l266 lab=r1p_11}
C {devices/lab_pin.sym} 1760 2130 0 0 {name=l267 lab=cm1}
C {devices/lab_pin.sym} 1740 2100 0 0 {name=l268 lab=vss}
T {segment of R1P} 1770 2010 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 2400 0 0 {name=R1N1 W=0.35 L=24.11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l269 lab=d1n}
C {devices/lab_pin.sym} 0 2430 0 0 {name=l270 lab=r1n_1}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l271 lab=vss}
T {matches R1P} 10 2330 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 160 2400 0 0 {name=R1N2 W=0.35 L=24.11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 2370 0 0 {name=l272 lab=r1n_1}
C {devices/lab_pin.sym} 160 2430 0 0 {name=l273 lab=r1n_2}
C {devices/lab_pin.sym} 140 2400 0 0 {name=l274 lab=vss}
T {segment of R1N} 170 2310 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 320 2400 0 0 {name=R1N3 W=0.35 L=24.11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 2370 0 0 {name=l275 lab=r1n_2}
C {devices/lab_pin.sym} 320 2430 0 0 {name=l276 lab=r1n_3}
C {devices/lab_pin.sym} 300 2400 0 0 {name=l277 lab=vss}
T {segment of R1N} 330 2330 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 480 2400 0 0 {name=R1N4 W=0.35 L=24.11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 2370 0 0 {name=l278 lab=r1n_3}
C {devices/lab_pin.sym} 480 2430 0 0 {name=l279 lab=r1n_4}
C {devices/lab_pin.sym} 460 2400 0 0 {name=l280 lab=vss}
T {segment of R1N} 490 2310 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 640 2400 0 0 {name=R1N5 W=0.35 L=24.11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 2370 0 0 {name=l281 lab=r1n_4}
C {devices/lab_pin.sym} 640 2430 0 0 {name=l282 lab=r1n_5}
C {devices/lab_pin.sym} 620 2400 0 0 {name=l283 lab=vss}
T {segment of R1N} 650 2330 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 800 2400 0 0 {name=R1N6 W=0.35 L=24.11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 2370 0 0 {name=l284 lab=r1n_5}
C {devices/lab_pin.sym} 800 2430 0 0 {name=l285 lab=r1n_6}
C {devices/lab_pin.sym} 780 2400 0 0 {name=l286 lab=vss}
T {segment of R1N} 810 2310 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 960 2400 0 0 {name=R1N7 W=0.35 L=24.11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 2370 0 0 {name=l287 lab=r1n_6}
C {devices/lab_pin.sym} 960 2430 0 0 {name=l288 lab=r1n_7}
C {devices/lab_pin.sym} 940 2400 0 0 {name=l289 lab=vss}
T {segment of R1N} 970 2330 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1120 2400 0 0 {name=R1N8 W=0.35 L=24.11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 2370 0 0 {name=l290 lab=r1n_7}
C {devices/lab_pin.sym} 1120 2430 0 0 {name=l291 lab=r1n_8}
C {devices/lab_pin.sym} 1100 2400 0 0 {name=l292 lab=vss}
T {segment of R1N} 1130 2310 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1280 2400 0 0 {name=R1N9 W=0.35 L=24.11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 2370 0 0 {name=l293 lab=r1n_8}
C {devices/lab_pin.sym} 1280 2430 0 0 {name=l294 lab=r1n_9}
C {devices/lab_pin.sym} 1260 2400 0 0 {name=l295 lab=vss}
T {segment of R1N} 1290 2330 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1440 2400 0 0 {name=R1N10 W=0.35 L=24.11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 2370 0 0 {name=l296 lab=r1n_9}
C {devices/lab_pin.sym} 1440 2430 0 0 {name=l297 lab=r1n_10}
C {devices/lab_pin.sym} 1420 2400 0 0 {name=l298 lab=vss}
T {segment of R1N} 1450 2310 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1600 2400 0 0 {name=R1N11 W=0.35 L=24.11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 2370 0 0 {name=l299 lab=r1n_10}
C {devices/lab_pin.sym} 1600 2430 0 0 {name=l300 lab=r1n_11}
C {devices/lab_pin.sym} 1580 2400 0 0 {name=l301 lab=vss}
T {segment of R1N} 1610 2330 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1760 2400 0 0 {name=R1N12 W=0.35 L=24.11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1760 2370 0 0 {name=l302 lab=r1n_11}
C {devices/lab_pin.sym} 1760 2430 0 0 {name=l303 lab=cm1}
C {devices/lab_pin.sym} 1740 2400 0 0 {name=l304 lab=vss}
T {segment of R1N} 1770 2310 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 2700 0 0 {name=R2P1 W=0.35 L=24.11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2670 0 0 {name=l305 lab=vop}
C {devices/lab_pin.sym} 0 2730 0 0 {name=l306 lab=r2p_1}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l307 lab=vss}
T {output CM sense, 250 kOhm as 10 x 24.11 um} 10 2630 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 160 2700 0 0 {name=R2P2 W=0.35 L=24.11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 2670 0 0 {name=l308 lab=r2p_1}
C {devices/lab_pin.sym} 160 2730 0 0 {name=l309 lab=r2p_2}
C {devices/lab_pin.sym} 140 2700 0 0 {name=l310 lab=vss}
T {segment of R2P} 170 2610 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 320 2700 0 0 {name=R2P3 W=0.35 L=24.11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 2670 0 0 {name=l311 lab=r2p_2}
C {devices/lab_pin.sym} 320 2730 0 0 {name=l312 lab=r2p_3}
C {devices/lab_pin.sym} 300 2700 0 0 {name=l313 lab=vss}
T {segment of R2P} 330 2630 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 480 2700 0 0 {name=R2P4 W=0.35 L=24.11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 2670 0 0 {name=l314 lab=r2p_3}
C {devices/lab_pin.sym} 480 2730 0 0 {name=l315 lab=r2p_4}
C {devices/lab_pin.sym} 460 2700 0 0 {name=l316 lab=vss}
T {segment of R2P} 490 2610 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 640 2700 0 0 {name=R2P5 W=0.35 L=24.11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 2670 0 0 {name=l317 lab=r2p_4}
C {devices/lab_pin.sym} 640 2730 0 0 {name=l318 lab=r2p_5}
C {devices/lab_pin.sym} 620 2700 0 0 {name=l319 lab=vss}
T {segment of R2P} 650 2630 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 800 2700 0 0 {name=R2P6 W=0.35 L=24.11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 2670 0 0 {name=l320 lab=r2p_5}
C {devices/lab_pin.sym} 800 2730 0 0 {name=l321 lab=r2p_6}
C {devices/lab_pin.sym} 780 2700 0 0 {name=l322 lab=vss}
T {segment of R2P} 810 2610 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 960 2700 0 0 {name=R2P7 W=0.35 L=24.11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 2670 0 0 {name=l323 lab=r2p_6}
C {devices/lab_pin.sym} 960 2730 0 0 {name=l324 lab=r2p_7}
C {devices/lab_pin.sym} 940 2700 0 0 {name=l325 lab=vss}
T {segment of R2P} 970 2630 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1120 2700 0 0 {name=R2P8 W=0.35 L=24.11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 2670 0 0 {name=l326 lab=r2p_7}
C {devices/lab_pin.sym} 1120 2730 0 0 {name=l327 lab=r2p_8}
C {devices/lab_pin.sym} 1100 2700 0 0 {name=l328 lab=vss}
T {segment of R2P} 1130 2610 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1280 2700 0 0 {name=R2P9 W=0.35 L=24.11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 2670 0 0 {name=l329 lab=r2p_8}
C {devices/lab_pin.sym} 1280 2730 0 0 {name=l330 lab=r2p_9}
C {devices/lab_pin.sym} 1260 2700 0 0 {name=l331 lab=vss}
T {segment of R2P} 1290 2630 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1440 2700 0 0 {name=R2P10 W=0.35 L=24.11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 2670 0 0 {name=l332 lab=r2p_9}
C {devices/lab_pin.sym} 1440 2730 0 0 {name=l333 lab=cms}
C {devices/lab_pin.sym} 1420 2700 0 0 {name=l334 lab=vss}
T {segment of R2P} 1450 2610 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 3000 0 0 {name=R2N1 W=0.35 L=24.11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2970 0 0 {name=l335 lab=von}
C {devices/lab_pin.sym} 0 3030 0 0 {name=l336 lab=r2n_1}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l337 lab=vss}
T {matches R2P} 10 2930 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 160 3000 0 0 {name=R2N2 W=0.35 L=24.11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 2970 0 0 {name=l338 lab=r2n_1}
C {devices/lab_pin.sym} 160 3030 0 0 {name=l339 lab=r2n_2}
C {devices/lab_pin.sym} 140 3000 0 0 {name=l340 lab=vss}
T {segment of R2N} 170 2910 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 320 3000 0 0 {name=R2N3 W=0.35 L=24.11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 2970 0 0 {name=l341 lab=r2n_2}
C {devices/lab_pin.sym} 320 3030 0 0 {name=l342 lab=r2n_3}
C {devices/lab_pin.sym} 300 3000 0 0 {name=l343 lab=vss}
T {segment of R2N} 330 2930 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 480 3000 0 0 {name=R2N4 W=0.35 L=24.11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 2970 0 0 {name=l344 lab=r2n_3}
C {devices/lab_pin.sym} 480 3030 0 0 {name=l345 lab=r2n_4}
C {devices/lab_pin.sym} 460 3000 0 0 {name=l346 lab=vss}
T {segment of R2N} 490 2910 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 640 3000 0 0 {name=R2N5 W=0.35 L=24.11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 2970 0 0 {name=l347 lab=r2n_4}
C {devices/lab_pin.sym} 640 3030 0 0 {name=l348 lab=r2n_5}
C {devices/lab_pin.sym} 620 3000 0 0 {name=l349 lab=vss}
T {segment of R2N} 650 2930 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 800 3000 0 0 {name=R2N6 W=0.35 L=24.11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 2970 0 0 {name=l350 lab=r2n_5}
C {devices/lab_pin.sym} 800 3030 0 0 {name=l351 lab=r2n_6}
C {devices/lab_pin.sym} 780 3000 0 0 {name=l352 lab=vss}
T {segment of R2N} 810 2910 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 960 3000 0 0 {name=R2N7 W=0.35 L=24.11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 2970 0 0 {name=l353 lab=r2n_6}
C {devices/lab_pin.sym} 960 3030 0 0 {name=l354 lab=r2n_7}
C {devices/lab_pin.sym} 940 3000 0 0 {name=l355 lab=vss}
T {segment of R2N} 970 2930 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1120 3000 0 0 {name=R2N8 W=0.35 L=24.11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 2970 0 0 {name=l356 lab=r2n_7}
C {devices/lab_pin.sym} 1120 3030 0 0 {name=l357 lab=r2n_8}
C {devices/lab_pin.sym} 1100 3000 0 0 {name=l358 lab=vss}
T {segment of R2N} 1130 2910 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1280 3000 0 0 {name=R2N9 W=0.35 L=24.11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 2970 0 0 {name=l359 lab=r2n_8}
C {devices/lab_pin.sym} 1280 3030 0 0 {name=l360 lab=r2n_9}
C {devices/lab_pin.sym} 1260 3000 0 0 {name=l361 lab=vss}
T {segment of R2N} 1290 2930 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1440 3000 0 0 {name=R2N10 W=0.35 L=24.11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 2970 0 0 {name=l362 lab=r2n_9}
C {devices/lab_pin.sym} 1440 3030 0 0 {name=l363 lab=cms}
C {devices/lab_pin.sym} 1420 3000 0 0 {name=l364 lab=vss}
T {segment of R2N} 1450 2910 0 0 0.15 0.15 {}
