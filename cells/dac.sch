v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -2400 -400 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -2400 -360 0 0 {name=p2 lab=dn}
C {devices/ipin.sym} -2400 -320 0 0 {name=p3 lab=clk}
C {devices/iopin.sym} -2400 -280 0 0 {name=p4 lab=vrefp}
C {devices/iopin.sym} -2400 -240 0 0 {name=p5 lab=vrefn}
C {devices/iopin.sym} -2400 -200 0 0 {name=p6 lab=vcm}
C {devices/opin.sym} -2400 -160 0 0 {name=p7 lab=dacp}
C {devices/opin.sym} -2400 -120 0 0 {name=p8 lab=dacn}
C {devices/iopin.sym} -2400 -80 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -2400 -40 0 0 {name=p10 lab=vss}
T {CODE DECODE} 0 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=up_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=up}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {decode: minimum, up and dn settle 6 ns before clk falls} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 lab=up_b}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=up}
C {devices/lab_pin.sym} 20 230 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
T {up_b pull-down} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l9 lab=dn_b}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=dn}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {dn_b pull-up, 2x the nmos} 640 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l13 lab=dn_b}
C {devices/lab_pin.sym} 580 200 0 0 {name=l14 lab=dn}
C {devices/lab_pin.sym} 620 230 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 620 200 0 0 {name=l16 lab=vss}
T {dn_b pull-down} 640 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l17 lab=sel_up_b}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=up}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
T {sel_up_b pull-up} 1240 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l21 lab=sel_up_b}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l22 lab=dn_b}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l24 lab=vdd}
T {sel_up_b pull-up} 1840 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l25 lab=sel_up_b}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l26 lab=up}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l27 lab=sel_up_b_stack}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l28 lab=vss}
T {sel_up_b series pull-down} 1240 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l29 lab=sel_up_b_stack}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l30 lab=dn_b}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l32 lab=vss}
T {sel_up_b series pull-down} 1240 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l33 lab=sel_dn_b}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l34 lab=dn}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l36 lab=vdd}
T {sel_dn_b pull-up} 2440 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l37 lab=sel_dn_b}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l38 lab=up_b}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l40 lab=vdd}
T {sel_dn_b pull-up} 3040 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 170 0 0 {name=l41 lab=sel_dn_b}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l42 lab=dn}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l43 lab=sel_dn_b_stack}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l44 lab=vss}
T {sel_dn_b series pull-down} 2440 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 370 0 0 {name=l45 lab=sel_dn_b_stack}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l46 lab=up_b}
C {devices/lab_pin.sym} 2420 430 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2420 400 0 0 {name=l48 lab=vss}
T {sel_dn_b series pull-down} 2440 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 30 0 0 {name=l49 lab=sel_up}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l50 lab=sel_up_b}
C {devices/lab_pin.sym} 3620 -30 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l52 lab=vdd}
T {sel_up pull-up, 2x the nmos} 3640 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 200 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 170 0 0 {name=l53 lab=sel_up}
C {devices/lab_pin.sym} 3580 200 0 0 {name=l54 lab=sel_up_b}
C {devices/lab_pin.sym} 3620 230 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 3620 200 0 0 {name=l56 lab=vss}
T {sel_up pull-down} 3640 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 0 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 30 0 0 {name=l57 lab=sel_dn}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l58 lab=sel_dn_b}
C {devices/lab_pin.sym} 4220 -30 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 4220 0 0 0 {name=l60 lab=vdd}
T {sel_dn pull-up, 2x the nmos} 4240 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 200 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 170 0 0 {name=l61 lab=sel_dn}
C {devices/lab_pin.sym} 4180 200 0 0 {name=l62 lab=sel_dn_b}
C {devices/lab_pin.sym} 4220 230 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 4220 200 0 0 {name=l64 lab=vss}
T {sel_dn pull-down} 4240 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 0 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 30 0 0 {name=l65 lab=zero_stack}
C {devices/lab_pin.sym} 4780 0 0 0 {name=l66 lab=sel_dn}
C {devices/lab_pin.sym} 4820 -30 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 4820 0 0 0 {name=l68 lab=vdd}
T {zero series pull-up, 2x the nmos} 4840 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 200 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 230 0 0 {name=l69 lab=zero}
C {devices/lab_pin.sym} 4780 200 0 0 {name=l70 lab=sel_up}
C {devices/lab_pin.sym} 4820 170 0 0 {name=l71 lab=zero_stack}
C {devices/lab_pin.sym} 4820 200 0 0 {name=l72 lab=vdd}
T {zero series pull-up} 4840 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 400 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 370 0 0 {name=l73 lab=zero}
C {devices/lab_pin.sym} 4780 400 0 0 {name=l74 lab=sel_up}
C {devices/lab_pin.sym} 4820 430 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 4820 400 0 0 {name=l76 lab=vss}
T {zero pull-down} 4840 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 400 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 370 0 0 {name=l77 lab=zero}
C {devices/lab_pin.sym} 5380 400 0 0 {name=l78 lab=sel_dn}
C {devices/lab_pin.sym} 5420 430 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 5420 400 0 0 {name=l80 lab=vss}
T {zero pull-down} 5440 350 0 0 0.2 0.2 {}
T {CLOCK PHASES} 0 720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M21 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 0 {name=l81 lab=clk_low_stack}
C {devices/lab_pin.sym} -20 800 0 0 {name=l82 lab=zero}
C {devices/lab_pin.sym} 20 770 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 20 800 0 0 {name=l84 lab=vdd}
T {clk_low: strong, the only start stage without a mirror in the end path} 40 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M22 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l85 lab=clk_low}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l86 lab=clk}
C {devices/lab_pin.sym} 20 970 0 0 {name=l87 lab=clk_low_stack}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l88 lab=vdd}
T {clk_low series pull-up} 40 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M23 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l89 lab=clk_low}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l90 lab=clk}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l92 lab=vss}
T {clk_low pull-down} 40 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=M24 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l93 lab=clk_low}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l94 lab=zero}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l96 lab=vss}
T {clk_low pull-down} 640 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 800 0 0 {name=M25 L=0.15 W=4.5 nf=1 mult=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 830 0 0 {name=l97 lab=ref_phase_stack2}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l98 lab=zero}
C {devices/lab_pin.sym} 2420 770 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 2420 800 0 0 {name=l100 lab=vdd}
T {ref phase: last input next to the output, so no stack node floats into the edge} 2440 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1000 0 0 {name=M26 L=0.15 W=4.5 nf=1 mult=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1030 0 0 {name=l101 lab=ref_phase_stack1}
C {devices/lab_pin.sym} 2380 1000 0 0 {name=l102 lab=clk}
C {devices/lab_pin.sym} 2420 970 0 0 {name=l103 lab=ref_phase_stack2}
C {devices/lab_pin.sym} 2420 1000 0 0 {name=l104 lab=vdd}
T {ref_phase series pull-up, 3x the nmos} 2440 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1200 0 0 {name=M27 L=0.15 W=4.5 nf=1 mult=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1230 0 0 {name=l105 lab=ref_phase}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l106 lab=vcm_phase}
C {devices/lab_pin.sym} 2420 1170 0 0 {name=l107 lab=ref_phase_stack1}
C {devices/lab_pin.sym} 2420 1200 0 0 {name=l108 lab=vdd}
T {ref_phase series pull-up} 2440 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1400 0 0 {name=M28 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1370 0 0 {name=l109 lab=ref_phase}
C {devices/lab_pin.sym} 2380 1400 0 0 {name=l110 lab=vcm_phase}
C {devices/lab_pin.sym} 2420 1430 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 2420 1400 0 0 {name=l112 lab=vss}
T {ref_phase pull-down} 2440 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1400 0 0 {name=M29 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1370 0 0 {name=l113 lab=ref_phase}
C {devices/lab_pin.sym} 2980 1400 0 0 {name=l114 lab=clk}
C {devices/lab_pin.sym} 3020 1430 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 3020 1400 0 0 {name=l116 lab=vss}
T {ref_phase pull-down} 3040 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1400 0 0 {name=M30 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 1370 0 0 {name=l117 lab=ref_phase}
C {devices/lab_pin.sym} 3580 1400 0 0 {name=l118 lab=zero}
C {devices/lab_pin.sym} 3620 1430 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 3620 1400 0 0 {name=l120 lab=vss}
T {ref_phase pull-down} 3640 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 800 0 0 {name=M31 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 830 0 0 {name=l121 lab=vcm_phase_stack2}
C {devices/lab_pin.sym} 4180 800 0 0 {name=l122 lab=vss}
C {devices/lab_pin.sym} 4220 770 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 4220 800 0 0 {name=l124 lab=vdd}
T {vcm phase: spare input keeps the pull-up stack equal to the ref phase} 4240 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 1000 0 0 {name=M32 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 1030 0 0 {name=l125 lab=vcm_phase_stack1}
C {devices/lab_pin.sym} 4180 1000 0 0 {name=l126 lab=clk_low}
C {devices/lab_pin.sym} 4220 970 0 0 {name=l127 lab=vcm_phase_stack2}
C {devices/lab_pin.sym} 4220 1000 0 0 {name=l128 lab=vdd}
T {vcm_phase series pull-up, 3x the nmos} 4240 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 1200 0 0 {name=M33 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 1230 0 0 {name=l129 lab=vcm_phase}
C {devices/lab_pin.sym} 4180 1200 0 0 {name=l130 lab=ref_phase}
C {devices/lab_pin.sym} 4220 1170 0 0 {name=l131 lab=vcm_phase_stack1}
C {devices/lab_pin.sym} 4220 1200 0 0 {name=l132 lab=vdd}
T {vcm_phase series pull-up} 4240 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 1400 0 0 {name=M34 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 1370 0 0 {name=l133 lab=vcm_phase}
C {devices/lab_pin.sym} 4180 1400 0 0 {name=l134 lab=ref_phase}
C {devices/lab_pin.sym} 4220 1430 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 4220 1400 0 0 {name=l136 lab=vss}
T {vcm_phase pull-down} 4240 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 1400 0 0 {name=M35 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 1370 0 0 {name=l137 lab=vcm_phase}
C {devices/lab_pin.sym} 4780 1400 0 0 {name=l138 lab=clk_low}
C {devices/lab_pin.sym} 4820 1430 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 4820 1400 0 0 {name=l140 lab=vss}
T {vcm_phase pull-down} 4840 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 1400 0 0 {name=M36 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 1370 0 0 {name=l141 lab=vcm_phase}
C {devices/lab_pin.sym} 5380 1400 0 0 {name=l142 lab=vss}
C {devices/lab_pin.sym} 5420 1430 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 5420 1400 0 0 {name=l144 lab=vss}
T {vcm_phase pull-down} 5440 1350 0 0 0.2 0.2 {}
T {SWITCH DRIVERS} 0 1620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1700 0 0 {name=M37 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1730 0 0 {name=l145 lab=gate_n_refp_b}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l146 lab=ref_phase}
C {devices/lab_pin.sym} 20 1670 0 0 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 20 1700 0 0 {name=l148 lab=vdd}
T {ref nand: drives one 48 um pmos and the vrefn inverter} 40 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1700 0 0 {name=M38 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1730 0 0 {name=l149 lab=gate_n_refp_b}
C {devices/lab_pin.sym} 580 1700 0 0 {name=l150 lab=sel_up}
C {devices/lab_pin.sym} 620 1670 0 0 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 620 1700 0 0 {name=l152 lab=vdd}
T {gate_n_refp_b pull-up} 640 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1900 0 0 {name=M39 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1870 0 0 {name=l153 lab=gate_n_refp_b}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l154 lab=ref_phase}
C {devices/lab_pin.sym} 20 1930 0 0 {name=l155 lab=gate_n_refp_b_stack}
C {devices/lab_pin.sym} 20 1900 0 0 {name=l156 lab=vss}
T {gate_n_refp_b series pull-down, strong: the 48 um pmos switch starts early} 40 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=M40 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l157 lab=gate_n_refp_b_stack}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l158 lab=sel_up}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 20 2100 0 0 {name=l160 lab=vss}
T {gate_n_refp_b series pull-down, strong: the 48 um pmos switch starts early} 40 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1700 0 0 {name=M41 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1730 0 0 {name=l161 lab=gate_p_refn}
C {devices/lab_pin.sym} 1180 1700 0 0 {name=l162 lab=gate_n_refp_b}
C {devices/lab_pin.sym} 1220 1670 0 0 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 1220 1700 0 0 {name=l164 lab=vdd}
T {gate_p_refn pull-up, weak: the nmos switch starts later, since its fast start otherwise gives its side 0.7 % more area} 1240 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1900 0 0 {name=M42 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1870 0 0 {name=l165 lab=gate_p_refn}
C {devices/lab_pin.sym} 1180 1900 0 0 {name=l166 lab=gate_n_refp_b}
C {devices/lab_pin.sym} 1220 1930 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 1220 1900 0 0 {name=l168 lab=vss}
T {gate_p_refn pull-down} 1240 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1700 0 0 {name=M43 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1730 0 0 {name=l169 lab=gate_p_refp_b}
C {devices/lab_pin.sym} 1780 1700 0 0 {name=l170 lab=ref_phase}
C {devices/lab_pin.sym} 1820 1670 0 0 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 1820 1700 0 0 {name=l172 lab=vdd}
T {gate_p_refp_b pull-up} 1840 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1700 0 0 {name=M44 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1730 0 0 {name=l173 lab=gate_p_refp_b}
C {devices/lab_pin.sym} 2380 1700 0 0 {name=l174 lab=sel_dn}
C {devices/lab_pin.sym} 2420 1670 0 0 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 2420 1700 0 0 {name=l176 lab=vdd}
T {gate_p_refp_b pull-up} 2440 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1900 0 0 {name=M45 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1870 0 0 {name=l177 lab=gate_p_refp_b}
C {devices/lab_pin.sym} 1780 1900 0 0 {name=l178 lab=ref_phase}
C {devices/lab_pin.sym} 1820 1930 0 0 {name=l179 lab=gate_p_refp_b_stack}
C {devices/lab_pin.sym} 1820 1900 0 0 {name=l180 lab=vss}
T {same as M39} 1840 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2100 0 0 {name=M46 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2070 0 0 {name=l181 lab=gate_p_refp_b_stack}
C {devices/lab_pin.sym} 1780 2100 0 0 {name=l182 lab=sel_dn}
C {devices/lab_pin.sym} 1820 2130 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 1820 2100 0 0 {name=l184 lab=vss}
T {same as M39} 1840 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1700 0 0 {name=M47 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1730 0 0 {name=l185 lab=gate_n_refn}
C {devices/lab_pin.sym} 2980 1700 0 0 {name=l186 lab=gate_p_refp_b}
C {devices/lab_pin.sym} 3020 1670 0 0 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 3020 1700 0 0 {name=l188 lab=vdd}
T {same as M41} 3040 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1900 0 0 {name=M48 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1870 0 0 {name=l189 lab=gate_n_refn}
C {devices/lab_pin.sym} 2980 1900 0 0 {name=l190 lab=gate_p_refp_b}
C {devices/lab_pin.sym} 3020 1930 0 0 {name=l191 lab=vss}
C {devices/lab_pin.sym} 3020 1900 0 0 {name=l192 lab=vss}
T {gate_n_refn pull-down} 3040 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1700 0 0 {name=M49 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 1730 0 0 {name=l193 lab=vcm_gate_p}
C {devices/lab_pin.sym} 3580 1700 0 0 {name=l194 lab=vcm_phase}
C {devices/lab_pin.sym} 3620 1670 0 0 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 3620 1700 0 0 {name=l196 lab=vdd}
T {vcm nand: twice a ref nand, for two vcm pmos and the wider inverter} 3640 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 1700 0 0 {name=M50 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 1730 0 0 {name=l197 lab=vcm_gate_p}
C {devices/lab_pin.sym} 4180 1700 0 0 {name=l198 lab=vdd}
C {devices/lab_pin.sym} 4220 1670 0 0 {name=l199 lab=vdd}
C {devices/lab_pin.sym} 4220 1700 0 0 {name=l200 lab=vdd}
T {vcm_gate_p pull-up} 4240 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1900 0 0 {name=M51 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 1870 0 0 {name=l201 lab=vcm_gate_p}
C {devices/lab_pin.sym} 3580 1900 0 0 {name=l202 lab=vcm_phase}
C {devices/lab_pin.sym} 3620 1930 0 0 {name=l203 lab=vcm_gate_p_stack}
C {devices/lab_pin.sym} 3620 1900 0 0 {name=l204 lab=vss}
T {vcm_gate_p series pull-down} 3640 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 2100 0 0 {name=M52 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 2070 0 0 {name=l205 lab=vcm_gate_p_stack}
C {devices/lab_pin.sym} 3580 2100 0 0 {name=l206 lab=vdd}
C {devices/lab_pin.sym} 3620 2130 0 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} 3620 2100 0 0 {name=l208 lab=vss}
T {vcm_gate_p series pull-down} 3640 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 1700 0 0 {name=M53 L=0.15 W=9.6 nf=1 mult=1 ad=2.784 as=2.784 pd=19.78 ps=19.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 1730 0 0 {name=l209 lab=vcm_gate_n}
C {devices/lab_pin.sym} 4780 1700 0 0 {name=l210 lab=vcm_gate_p}
C {devices/lab_pin.sym} 4820 1670 0 0 {name=l211 lab=vdd}
C {devices/lab_pin.sym} 4820 1700 0 0 {name=l212 lab=vdd}
T {vcm inverter: ref inverter scaled by the nmos width} 4840 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 1900 0 0 {name=M54 L=0.15 W=4.8 nf=1 mult=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 1870 0 0 {name=l213 lab=vcm_gate_n}
C {devices/lab_pin.sym} 4780 1900 0 0 {name=l214 lab=vcm_gate_p}
C {devices/lab_pin.sym} 4820 1930 0 0 {name=l215 lab=vss}
C {devices/lab_pin.sym} 4820 1900 0 0 {name=l216 lab=vss}
T {vcm_gate_n pull-down} 4840 1850 0 0 0.2 0.2 {}
T {SWITCHES} 0 2220 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2500 0 0 {name=M101 L=0.15 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2470 0 0 {name=l217 lab=dacp}
C {devices/lab_pin.sym} -20 2500 0 0 {name=l218 lab=gate_p_refn}
C {devices/lab_pin.sym} 20 2530 0 0 {name=l219 lab=vrefn}
C {devices/lab_pin.sym} 20 2500 0 0 {name=l220 lab=vss}
T {to vrefn: 75 Ohm at every corner} 40 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2500 0 0 {name=M102 L=0.15 W=48 nf=1 mult=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2530 0 0 {name=l221 lab=vrefp}
C {devices/lab_pin.sym} 880 2500 0 0 {name=l222 lab=gate_p_refp_b}
C {devices/lab_pin.sym} 920 2470 0 0 {name=l223 lab=dacp}
C {devices/lab_pin.sym} 920 2500 0 0 {name=l224 lab=vdd}
T {to vrefp: 98 Ohm at ss_cold} 940 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 2500 0 0 {name=M103 L=0.15 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 2470 0 0 {name=l225 lab=dacp}
C {devices/lab_pin.sym} 1780 2500 0 0 {name=l226 lab=vcm_gate_n}
C {devices/lab_pin.sym} 1820 2530 0 0 {name=l227 lab=vcm}
C {devices/lab_pin.sym} 1820 2500 0 0 {name=l228 lab=vss}
T {vcm nmos: pulls dacp back from vrefn, 108 Ohm at tt} 1840 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 2500 0 0 {name=M104 L=0.35 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 2530 0 0 {name=l229 lab=vcm}
C {devices/lab_pin.sym} 2680 2500 0 0 {name=l230 lab=vcm_gate_p}
C {devices/lab_pin.sym} 2720 2470 0 0 {name=l231 lab=dacp}
C {devices/lab_pin.sym} 2720 2500 0 0 {name=l232 lab=vdd}
T {vcm pmos: lvt, pulls back from vrefp and still conducts at 0.9 V} 2740 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3900 2500 0 0 {name=M105 L=0.15 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3920 2470 0 0 {name=l233 lab=dacn}
C {devices/lab_pin.sym} 3880 2500 0 0 {name=l234 lab=gate_n_refn}
C {devices/lab_pin.sym} 3920 2530 0 0 {name=l235 lab=vrefn}
C {devices/lab_pin.sym} 3920 2500 0 0 {name=l236 lab=vss}
T {dacn copy of M101} 3940 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 2500 0 0 {name=M106 L=0.15 W=48 nf=1 mult=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 2530 0 0 {name=l237 lab=vrefp}
C {devices/lab_pin.sym} 4780 2500 0 0 {name=l238 lab=gate_n_refp_b}
C {devices/lab_pin.sym} 4820 2470 0 0 {name=l239 lab=dacn}
C {devices/lab_pin.sym} 4820 2500 0 0 {name=l240 lab=vdd}
T {dacn copy of M102} 4840 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5700 2500 0 0 {name=M107 L=0.15 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5720 2470 0 0 {name=l241 lab=dacn}
C {devices/lab_pin.sym} 5680 2500 0 0 {name=l242 lab=vcm_gate_n}
C {devices/lab_pin.sym} 5720 2530 0 0 {name=l243 lab=vcm}
C {devices/lab_pin.sym} 5720 2500 0 0 {name=l244 lab=vss}
T {dacn copy of M103} 5740 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6600 2500 0 0 {name=M108 L=0.35 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6620 2530 0 0 {name=l245 lab=vcm}
C {devices/lab_pin.sym} 6580 2500 0 0 {name=l246 lab=vcm_gate_p}
C {devices/lab_pin.sym} 6620 2470 0 0 {name=l247 lab=dacn}
C {devices/lab_pin.sym} 6620 2500 0 0 {name=l248 lab=vdd}
T {dacn copy of M104} 6640 2450 0 0 0.2 0.2 {}
T {ESTIMATED WIRE LOADS} 0 2820 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 2920 0 0 {name=C1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 2890 0 0 {name=l249 lab=up_b}
C {devices/lab_pin.sym} 0 2950 0 0 {name=l250 lab=vss}
T {up_b: 10 um of metal1 in the decode} 30 2860 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 2920 0 0 {name=C2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 2890 0 0 {name=l251 lab=dn_b}
C {devices/lab_pin.sym} 900 2950 0 0 {name=l252 lab=vss}
T {same as up_b} 930 2860 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 2920 0 0 {name=C3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 2890 0 0 {name=l253 lab=sel_up_b}
C {devices/lab_pin.sym} 1800 2950 0 0 {name=l254 lab=vss}
T {same as up_b} 1830 2860 0 0 0.2 0.2 {}
C {devices/capa.sym} 2700 2920 0 0 {name=C4 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2700 2890 0 0 {name=l255 lab=sel_dn_b}
C {devices/lab_pin.sym} 2700 2950 0 0 {name=l256 lab=vss}
T {same as up_b} 2730 2860 0 0 0.2 0.2 {}
C {devices/capa.sym} 3600 2920 0 0 {name=C5 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3600 2890 0 0 {name=l257 lab=sel_up}
C {devices/lab_pin.sym} 3600 2950 0 0 {name=l258 lab=vss}
T {same as up_b} 3630 2860 0 0 0.2 0.2 {}
C {devices/capa.sym} 4500 2920 0 0 {name=C6 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4500 2890 0 0 {name=l259 lab=sel_dn}
C {devices/lab_pin.sym} 4500 2950 0 0 {name=l260 lab=vss}
T {same as up_b} 4530 2860 0 0 0.2 0.2 {}
C {devices/capa.sym} 5400 2920 0 0 {name=C7 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 5400 2890 0 0 {name=l261 lab=zero}
C {devices/lab_pin.sym} 5400 2950 0 0 {name=l262 lab=vss}
T {same as up_b} 5430 2860 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 3220 0 0 {name=C8 m=1 value=1.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 3190 0 0 {name=l263 lab=clk}
C {devices/lab_pin.sym} 0 3250 0 0 {name=l264 lab=vss}
T {clk: 15 um of metal1 to the phase gates} 30 3160 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 3220 0 0 {name=C9 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 3190 0 0 {name=l265 lab=clk_low}
C {devices/lab_pin.sym} 900 3250 0 0 {name=l266 lab=vss}
T {same as up_b} 930 3160 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 3220 0 0 {name=C10 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 3190 0 0 {name=l267 lab=ref_phase}
C {devices/lab_pin.sym} 1800 3250 0 0 {name=l268 lab=vss}
T {ref_phase: 20 um of metal1 to four switch drivers} 1830 3160 0 0 0.2 0.2 {}
C {devices/capa.sym} 2700 3220 0 0 {name=C11 m=1 value=1.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2700 3190 0 0 {name=l269 lab=vcm_phase}
C {devices/lab_pin.sym} 2700 3250 0 0 {name=l270 lab=vss}
T {vcm_phase: 15 um of metal1} 2730 3160 0 0 0.2 0.2 {}
C {devices/capa.sym} 3600 3220 0 0 {name=C12 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3600 3190 0 0 {name=l271 lab=gate_n_refp_b}
C {devices/lab_pin.sym} 3600 3250 0 0 {name=l272 lab=vss}
T {switch gate: 30 um of metal1 to a 48 um pmos and its inverter} 3630 3160 0 0 0.2 0.2 {}
C {devices/capa.sym} 4500 3220 0 0 {name=C13 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4500 3190 0 0 {name=l273 lab=gate_p_refp_b}
C {devices/lab_pin.sym} 4500 3250 0 0 {name=l274 lab=vss}
T {same as gate_n_refp_b} 4530 3160 0 0 0.2 0.2 {}
C {devices/capa.sym} 5400 3220 0 0 {name=C14 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 5400 3190 0 0 {name=l275 lab=gate_p_refn}
C {devices/lab_pin.sym} 5400 3250 0 0 {name=l276 lab=vss}
T {switch gate: 20 um of metal1 to a 10 um nmos} 5430 3160 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 3520 0 0 {name=C15 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 3490 0 0 {name=l277 lab=gate_n_refn}
C {devices/lab_pin.sym} 0 3550 0 0 {name=l278 lab=vss}
T {same as gate_p_refn} 30 3460 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 3520 0 0 {name=C16 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 3490 0 0 {name=l279 lab=vcm_gate_p}
C {devices/lab_pin.sym} 900 3550 0 0 {name=l280 lab=vss}
T {vcm switch gate: 40 um of metal1 to both sides} 930 3460 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 3520 0 0 {name=C17 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 3490 0 0 {name=l281 lab=vcm_gate_n}
C {devices/lab_pin.sym} 1800 3550 0 0 {name=l282 lab=vss}
T {same as vcm_gate_p} 1830 3460 0 0 0.2 0.2 {}
C {devices/capa.sym} 2700 3520 0 0 {name=C18 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2700 3490 0 0 {name=l283 lab=dacp}
C {devices/lab_pin.sym} 2700 3550 0 0 {name=l284 lab=vss}
T {dacp: 30 um of metal1 across four switches} 2730 3460 0 0 0.2 0.2 {}
C {devices/capa.sym} 3600 3520 0 0 {name=C19 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3600 3490 0 0 {name=l285 lab=dacn}
C {devices/lab_pin.sym} 3600 3550 0 0 {name=l286 lab=vss}
T {same as dacp} 3630 3460 0 0 0.2 0.2 {}
T {Wire loads only. The gates and junctions are in the device models.} 0 3800 0 0 0.2 0.2 {}
