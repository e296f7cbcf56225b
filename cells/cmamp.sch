v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=cms}
C {devices/ipin.sym} -600 40 0 0 {name=p2 lab=vcm}
C {devices/opin.sym} -600 80 0 0 {name=p3 lab=cmfb}
C {devices/ipin.sym} -600 120 0 0 {name=p4 lab=vbn}
C {devices/iopin.sym} -600 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -600 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MT1 L=1 W=10 nf=1 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l7 lab=tailp}
C {devices/lab_pin.sym} -20 900 0 0 {name=l8 lab=vbn}
C {devices/lab_pin.sym} 20 930 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 20 900 0 0 {name=l10 lab=vss}
T {25 uA, mirrors the opamp reference at 2.5 times} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 900 0 0 {name=MT2 L=1 W=10 nf=1 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 870 0 0 {name=l11 lab=tailn}
C {devices/lab_pin.sym} 480 900 0 0 {name=l12 lab=vbn}
C {devices/lab_pin.sym} 520 930 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 520 900 0 0 {name=l14 lab=vss}
T {matches MT1} 560 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 900 0 0 {name=RD W=0.35 L=4.06 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 870 0 0 {name=l15 lab=tailp}
C {devices/lab_pin.sym} 1000 930 0 0 {name=l16 lab=tailn}
C {devices/lab_pin.sym} 980 900 0 0 {name=l17 lab=vss}
T {5 kOhm degeneration halves the CM loop gm for phase margin} 1060 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=M1 L=1 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l18 lab=sense}
C {devices/lab_pin.sym} -20 600 0 0 {name=l19 lab=cms}
C {devices/lab_pin.sym} 20 630 0 0 {name=l20 lab=tailp}
C {devices/lab_pin.sym} 20 600 0 0 {name=l21 lab=vss}
T {lvt for headroom at 0.9 V gates, L 1 and 20 um2 for matching} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 600 0 0 {name=M2 L=1 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 0 {name=l22 lab=dump}
C {devices/lab_pin.sym} 480 600 0 0 {name=l23 lab=vcm}
C {devices/lab_pin.sym} 520 630 0 0 {name=l24 lab=tailn}
C {devices/lab_pin.sym} 520 600 0 0 {name=l25 lab=vss}
T {matches M1} 560 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=M3 L=1.5 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} -20 300 0 0 {name=l27 lab=lag}
C {devices/lab_pin.sym} 20 330 0 0 {name=l28 lab=sense}
C {devices/lab_pin.sym} 20 300 0 0 {name=l29 lab=vdd}
T {mirrors M4 below the lag zero and acts as a diode above it, 36 um2 because its mismatch dominates the CM offset} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 300 0 0 {name=M4 L=1.5 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 480 300 0 0 {name=l31 lab=dump}
C {devices/lab_pin.sym} 520 330 0 0 {name=l32 lab=dump}
C {devices/lab_pin.sym} 520 300 0 0 {name=l33 lab=vdd}
T {matches M3} 560 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 300 0 0 {name=M5 L=0.5 W=4.2 nf=1 mult=2 ad=1.218 as=1.218 pd=8.98 ps=8.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 980 300 0 0 {name=l35 lab=sense}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l36 lab=cmfb}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l37 lab=vdd}
T {driven from the high-gain sense node, narrow so that its gate adds little to sense, 6 uA/um} 1060 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=M6 L=0.25 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l38 lab=cmfb}
C {devices/lab_pin.sym} 980 600 0 0 {name=l39 lab=cmfb}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l41 lab=vss}
T {one tenth of the opamp output tail} 1060 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 600 0 0 {name=CL model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 570 0 0 {name=l45 lab=sense}
C {devices/lab_pin.sym} 1500 630 0 0 {name=l46 lab=lag}
T {0.8 pF, four times the M3 gate so that M3 is a full diode at the CM crossing} 1560 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=RL1 W=0.35 L=21.65 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l100 lab=dump}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l101 lab=rl_1}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l102 lab=vss}
T {164 kOhm as 8 x 21.65 um, puts the lag zero near 1.2 MHz with CL} 10 1130 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 160 1200 0 0 {name=RL2 W=0.35 L=21.65 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 1170 0 0 {name=l103 lab=rl_1}
C {devices/lab_pin.sym} 160 1230 0 0 {name=l104 lab=rl_2}
C {devices/lab_pin.sym} 140 1200 0 0 {name=l105 lab=vss}
T {segment of RL} 170 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 320 1200 0 0 {name=RL3 W=0.35 L=21.65 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l106 lab=rl_2}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l107 lab=rl_3}
C {devices/lab_pin.sym} 300 1200 0 0 {name=l108 lab=vss}
T {segment of RL} 330 1130 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 480 1200 0 0 {name=RL4 W=0.35 L=21.65 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 1170 0 0 {name=l109 lab=rl_3}
C {devices/lab_pin.sym} 480 1230 0 0 {name=l110 lab=rl_4}
C {devices/lab_pin.sym} 460 1200 0 0 {name=l111 lab=vss}
T {segment of RL} 490 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 640 1200 0 0 {name=RL5 W=0.35 L=21.65 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 1170 0 0 {name=l112 lab=rl_4}
C {devices/lab_pin.sym} 640 1230 0 0 {name=l113 lab=rl_5}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l114 lab=vss}
T {segment of RL} 650 1130 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 800 1200 0 0 {name=RL6 W=0.35 L=21.65 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l115 lab=rl_5}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l116 lab=rl_6}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l117 lab=vss}
T {segment of RL} 810 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 960 1200 0 0 {name=RL7 W=0.35 L=21.65 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 1170 0 0 {name=l118 lab=rl_6}
C {devices/lab_pin.sym} 960 1230 0 0 {name=l119 lab=rl_7}
C {devices/lab_pin.sym} 940 1200 0 0 {name=l120 lab=vss}
T {segment of RL} 970 1130 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1120 1200 0 0 {name=RL8 W=0.35 L=21.65 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 1170 0 0 {name=l121 lab=rl_7}
C {devices/lab_pin.sym} 1120 1230 0 0 {name=l122 lab=lag}
C {devices/lab_pin.sym} 1100 1200 0 0 {name=l123 lab=vss}
T {segment of RL} 1130 1110 0 0 0.15 0.15 {}
