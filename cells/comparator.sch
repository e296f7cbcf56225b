v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1800 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -1800 -360 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -1800 -320 0 0 {name=p3 lab=refp}
C {devices/ipin.sym} -1800 -280 0 0 {name=p4 lab=refn}
C {devices/ipin.sym} -1800 -240 0 0 {name=p5 lab=clk}
C {devices/opin.sym} -1800 -200 0 0 {name=p6 lab=q}
C {devices/opin.sym} -1800 -160 0 0 {name=p7 lab=qb}
C {devices/iopin.sym} -1800 -120 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -1800 -80 0 0 {name=p9 lab=vss}
T {STRONGARM LATCH} -1800 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l1 lab=tail}
C {devices/lab_pin.sym} -20 600 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 630 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l4 lab=vss}
T {tail of the inp and refp pair: minimum length, fast start of the integration} 40 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -900 400 0 0 {name=M2 L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -880 370 0 0 {name=l5 lab=x}
C {devices/lab_pin.sym} -920 400 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} -880 430 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} -880 400 0 0 {name=l8 lab=vss}
T {input: 4 um2, 1.9 mV sigma Vt, four of them set the offset} -860 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 400 0 0 {name=M3 L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 370 0 0 {name=l9 lab=x}
C {devices/lab_pin.sym} -320 400 0 0 {name=l10 lab=refn_in}
C {devices/lab_pin.sym} -280 430 0 0 {name=l11 lab=tail2}
C {devices/lab_pin.sym} -280 400 0 0 {name=l12 lab=vss}
T {threshold: equal to the signal input so both pairs track, fed through the reference filter} -260 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M4 L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l13 lab=y}
C {devices/lab_pin.sym} 280 400 0 0 {name=l14 lab=inn}
C {devices/lab_pin.sym} 320 430 0 0 {name=l15 lab=tail2}
C {devices/lab_pin.sym} 320 400 0 0 {name=l16 lab=vss}
T {same as M2} 340 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=M5 L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 0 {name=l17 lab=y}
C {devices/lab_pin.sym} 880 400 0 0 {name=l18 lab=refp_in}
C {devices/lab_pin.sym} 920 430 0 0 {name=l19 lab=tail}
C {devices/lab_pin.sym} 920 400 0 0 {name=l20 lab=vss}
T {same as M3} 940 350 0 0 0.2 0.2 {}
T {KICKBACK NEUTRALISATION} -3000 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -3000 400 0 0 {name=M30 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -2980 370 0 0 {name=l21 lab=clk}
C {devices/lab_pin.sym} -3020 400 0 0 {name=l22 lab=inp}
C {devices/lab_pin.sym} -2980 430 0 0 {name=l23 lab=clk}
C {devices/lab_pin.sym} -2980 400 0 0 {name=l24 lab=vss}
T {dummy: cancels most of the input channel charge. Below 4 um the common kick that is left lets the filter corners move the threshold} -2960 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -2400 400 0 0 {name=M31 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -2380 370 0 0 {name=l25 lab=clk}
C {devices/lab_pin.sym} -2420 400 0 0 {name=l26 lab=refn_in}
C {devices/lab_pin.sym} -2380 430 0 0 {name=l27 lab=clk}
C {devices/lab_pin.sym} -2380 400 0 0 {name=l28 lab=vss}
T {same as M30} -2360 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=M32 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l29 lab=clk}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l30 lab=inn}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l31 lab=clk}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l32 lab=vss}
T {same as M30} 1840 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=M33 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l33 lab=clk}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l34 lab=refp_in}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l35 lab=clk}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l36 lab=vss}
T {same as M30} 2440 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 200 0 0 {name=M6 L=0.3 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 170 0 0 {name=l37 lab=on}
C {devices/lab_pin.sym} -620 200 0 0 {name=l38 lab=op}
C {devices/lab_pin.sym} -580 230 0 0 {name=l39 lab=x}
C {devices/lab_pin.sym} -580 200 0 0 {name=l40 lab=vss}
T {latch nmos: L 0.3 for matching} -560 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M7 L=0.3 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l41 lab=op}
C {devices/lab_pin.sym} 580 200 0 0 {name=l42 lab=on}
C {devices/lab_pin.sym} 620 230 0 0 {name=l43 lab=y}
C {devices/lab_pin.sym} 620 200 0 0 {name=l44 lab=vss}
T {same as M6} 640 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 0 0 0 {name=M8 L=0.3 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 30 0 0 {name=l45 lab=on}
C {devices/lab_pin.sym} -620 0 0 0 {name=l46 lab=op}
C {devices/lab_pin.sym} -580 -30 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} -580 0 0 0 {name=l48 lab=vdd}
T {latch pmos: L 0.3 for matching} -560 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M9 L=0.3 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l49 lab=op}
C {devices/lab_pin.sym} 580 0 0 0 {name=l50 lab=on}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 0 {name=l52 lab=vdd}
T {same as M8} 640 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1500 0 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1480 30 0 0 {name=l53 lab=on}
C {devices/lab_pin.sym} -1520 0 0 0 {name=l54 lab=clk}
C {devices/lab_pin.sym} -1480 -30 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} -1480 0 0 0 {name=l56 lab=vdd}
T {reset: small, half a period to reset} -1460 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l57 lab=op}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l58 lab=clk}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l60 lab=vdd}
T {same as M10} 1540 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1500 200 0 0 {name=M12 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1480 230 0 0 {name=l61 lab=x}
C {devices/lab_pin.sym} -1520 200 0 0 {name=l62 lab=clk}
C {devices/lab_pin.sym} -1480 170 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} -1480 200 0 0 {name=l64 lab=vdd}
T {reset of x, so that no charge is left from the last decision} -1460 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=M13 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l65 lab=y}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l66 lab=clk}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l68 lab=vdd}
T {same as M12} 1540 150 0 0 0.2 0.2 {}
T {SR LATCH AND OUTPUT BUFFERS} 2400 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=M14 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l69 lab=set}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l70 lab=on}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l72 lab=vdd}
T {isolation inverter: same load on on and op in either state} 2440 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=M15 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 170 0 0 {name=l73 lab=set}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l74 lab=on}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l76 lab=vss}
T {isolation inverter pull-down} 2440 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 0 0 0 {name=M16 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 30 0 0 {name=l77 lab=reset}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l78 lab=op}
C {devices/lab_pin.sym} 3320 -30 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 3320 0 0 0 {name=l80 lab=vdd}
T {same as M14} 3340 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 200 0 0 {name=M17 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 170 0 0 {name=l81 lab=reset}
C {devices/lab_pin.sym} 3280 200 0 0 {name=l82 lab=op}
C {devices/lab_pin.sym} 3320 230 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 3320 200 0 0 {name=l84 lab=vss}
T {same as M15} 3340 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 0 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 30 0 0 {name=l85 lab=stack1}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l86 lab=qi}
C {devices/lab_pin.sym} 4220 -30 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 4220 0 0 0 {name=l88 lab=vdd}
T {nor: series pmos at twice the nmos} 4240 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 200 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 230 0 0 {name=l89 lab=qbi}
C {devices/lab_pin.sym} 4180 200 0 0 {name=l90 lab=set}
C {devices/lab_pin.sym} 4220 170 0 0 {name=l91 lab=stack1}
C {devices/lab_pin.sym} 4220 200 0 0 {name=l92 lab=vdd}
T {nor series pmos, set next to the output} 4240 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 400 0 0 {name=M20 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 370 0 0 {name=l93 lab=qbi}
C {devices/lab_pin.sym} 4180 400 0 0 {name=l94 lab=set}
C {devices/lab_pin.sym} 4220 430 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 4220 400 0 0 {name=l96 lab=vss}
T {nor pull-down, light load} 4240 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 600 0 0 {name=M21 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 570 0 0 {name=l97 lab=qbi}
C {devices/lab_pin.sym} 4180 600 0 0 {name=l98 lab=qi}
C {devices/lab_pin.sym} 4220 630 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 4220 600 0 0 {name=l100 lab=vss}
T {nor pull-down, light load} 4240 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 0 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5120 30 0 0 {name=l101 lab=stack2}
C {devices/lab_pin.sym} 5080 0 0 0 {name=l102 lab=qbi}
C {devices/lab_pin.sym} 5120 -30 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 5120 0 0 0 {name=l104 lab=vdd}
T {same as M18} 5140 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 200 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5120 230 0 0 {name=l105 lab=qi}
C {devices/lab_pin.sym} 5080 200 0 0 {name=l106 lab=reset}
C {devices/lab_pin.sym} 5120 170 0 0 {name=l107 lab=stack2}
C {devices/lab_pin.sym} 5120 200 0 0 {name=l108 lab=vdd}
T {same as M19} 5140 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 400 0 0 {name=M24 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5120 370 0 0 {name=l109 lab=qi}
C {devices/lab_pin.sym} 5080 400 0 0 {name=l110 lab=reset}
C {devices/lab_pin.sym} 5120 430 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 5120 400 0 0 {name=l112 lab=vss}
T {same as M20} 5140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 600 0 0 {name=M25 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5120 570 0 0 {name=l113 lab=qi}
C {devices/lab_pin.sym} 5080 600 0 0 {name=l114 lab=qbi}
C {devices/lab_pin.sym} 5120 630 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 5120 600 0 0 {name=l116 lab=vss}
T {same as M21} 5140 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6000 0 0 0 {name=M26 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6020 30 0 0 {name=l117 lab=q}
C {devices/lab_pin.sym} 5980 0 0 0 {name=l118 lab=qbi}
C {devices/lab_pin.sym} 6020 -30 0 0 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 6020 0 0 0 {name=l120 lab=vdd}
T {buffer: drives about 30 fF of DAC, flip-flop and pin} 6040 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 200 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6020 170 0 0 {name=l121 lab=q}
C {devices/lab_pin.sym} 5980 200 0 0 {name=l122 lab=qbi}
C {devices/lab_pin.sym} 6020 230 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 6020 200 0 0 {name=l124 lab=vss}
T {buffer pull-down} 6040 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6900 0 0 0 {name=M28 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6920 30 0 0 {name=l125 lab=qb}
C {devices/lab_pin.sym} 6880 0 0 0 {name=l126 lab=qi}
C {devices/lab_pin.sym} 6920 -30 0 0 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 6920 0 0 0 {name=l128 lab=vdd}
T {same as M26} 6940 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6900 200 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6920 170 0 0 {name=l129 lab=qb}
C {devices/lab_pin.sym} 6880 200 0 0 {name=l130 lab=qi}
C {devices/lab_pin.sym} 6920 230 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 6920 200 0 0 {name=l132 lab=vss}
T {same as M27} 6940 150 0 0 0.2 0.2 {}
T {REFERENCE FILTER} -3000 1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -3000 1100 0 0 {name=R1 L=7.05 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -3000 1070 0 0 {name=l133 lab=refp}
C {devices/lab_pin.sym} -3000 1130 0 0 {name=l134 lab=refp_in}
C {devices/lab_pin.sym} -3020 1100 0 0 {name=l135 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -3000 1300 0 0 {name=C21 W=11 L=11 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -3000 1270 0 0 {name=l136 lab=refp_in}
C {devices/lab_pin.sym} -3000 1330 0 0 {name=l137 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} -2400 1100 0 0 {name=R2 L=7.05 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -2400 1070 0 0 {name=l138 lab=refn}
C {devices/lab_pin.sym} -2400 1130 0 0 {name=l139 lab=refn_in}
C {devices/lab_pin.sym} -2420 1100 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2400 1300 0 0 {name=C22 W=11 L=11 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -2400 1270 0 0 {name=l141 lab=refn_in}
C {devices/lab_pin.sym} -2400 1330 0 0 {name=l142 lab=vss}
T {1.9 kOhm and 0.25 pF: the signal source is 1 kOhm and 0.5 pF shared by two comparators,} -3000 1420 0 0 0.2 0.2 {}
T {so the threshold inputs take the same kick as the signal inputs at every process corner} -3000 1450 0 0 0.2 0.2 {}
T {DECISION KICK NEUTRALISATION} -1800 1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -1800 1100 0 0 {name=M34 L=0.15 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1780 1070 0 0 {name=l143 lab=y}
C {devices/lab_pin.sym} -1820 1100 0 0 {name=l144 lab=inp}
C {devices/lab_pin.sym} -1780 1130 0 0 {name=l145 lab=y}
C {devices/lab_pin.sym} -1780 1100 0 0 {name=l146 lab=vss}
T {cross overlap: the x-y swing of a decision reaches both inputs alike} -1760 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1200 1100 0 0 {name=M35 L=0.15 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 1070 0 0 {name=l147 lab=x}
C {devices/lab_pin.sym} -1220 1100 0 0 {name=l148 lab=inn}
C {devices/lab_pin.sym} -1180 1130 0 0 {name=l149 lab=x}
C {devices/lab_pin.sym} -1180 1100 0 0 {name=l150 lab=vss}
T {same as M34} -1160 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 1100 0 0 {name=M36 L=0.15 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 1070 0 0 {name=l151 lab=y}
C {devices/lab_pin.sym} -620 1100 0 0 {name=l152 lab=refn_in}
C {devices/lab_pin.sym} -580 1130 0 0 {name=l153 lab=y}
C {devices/lab_pin.sym} -580 1100 0 0 {name=l154 lab=vss}
T {same as M34} -560 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=M37 L=0.15 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l155 lab=x}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l156 lab=refp_in}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l157 lab=x}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l158 lab=vss}
T {same as M34} 40 1050 0 0 0.2 0.2 {}
T {ESTIMATED WIRE LOADS} 600 1000 0 0 0.3 0.3 {}
C {devices/capa.sym} 600 1100 0 0 {name=C1 m=1 value=1.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 1070 0 0 {name=l159 lab=x}
C {devices/lab_pin.sym} 600 1130 0 0 {name=l160 lab=vss}
T {x: 15 um of metal1 across both input drains} 630 1040 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1100 0 0 {name=C2 m=1 value=1.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 1070 0 0 {name=l161 lab=y}
C {devices/lab_pin.sym} 1200 1130 0 0 {name=l162 lab=vss}
T {same as x} 1230 1040 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 1100 0 0 {name=C3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 1070 0 0 {name=l163 lab=tail}
C {devices/lab_pin.sym} 1800 1130 0 0 {name=l164 lab=vss}
T {tail: 10 um of metal1} 1830 1040 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 1100 0 0 {name=C4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2400 1070 0 0 {name=l165 lab=on}
C {devices/lab_pin.sym} 2400 1130 0 0 {name=l166 lab=vss}
T {on: 20 um of metal1, latch and inverter gates} 2430 1040 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 1100 0 0 {name=C5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3000 1070 0 0 {name=l167 lab=op}
C {devices/lab_pin.sym} 3000 1130 0 0 {name=l168 lab=vss}
T {same as on} 3030 1040 0 0 0.2 0.2 {}
C {devices/capa.sym} 3600 1100 0 0 {name=C6 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3600 1070 0 0 {name=l169 lab=set}
C {devices/lab_pin.sym} 3600 1130 0 0 {name=l170 lab=vss}
T {set: 10 um of metal1 to the nor} 3630 1040 0 0 0.2 0.2 {}
C {devices/capa.sym} 4200 1100 0 0 {name=C7 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4200 1070 0 0 {name=l171 lab=reset}
C {devices/lab_pin.sym} 4200 1130 0 0 {name=l172 lab=vss}
T {same as set} 4230 1040 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 1400 0 0 {name=C8 m=1 value=1.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 1370 0 0 {name=l173 lab=qi}
C {devices/lab_pin.sym} 600 1430 0 0 {name=l174 lab=vss}
T {qi: 15 um of metal1, nor and buffer} 630 1340 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1400 0 0 {name=C9 m=1 value=1.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 1370 0 0 {name=l175 lab=qbi}
C {devices/lab_pin.sym} 1200 1430 0 0 {name=l176 lab=vss}
T {same as qi} 1230 1340 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 1400 0 0 {name=C10 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 1370 0 0 {name=l177 lab=clk}
C {devices/lab_pin.sym} 1800 1430 0 0 {name=l178 lab=vss}
T {clk: 30 um of metal1 to the tail, the resets and the dummies} 1830 1340 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 1400 0 0 {name=C11 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2400 1370 0 0 {name=l179 lab=inp}
C {devices/lab_pin.sym} 2400 1430 0 0 {name=l180 lab=vss}
T {inp: 10 um of metal1 to the pair and the dummies} 2430 1340 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 1400 0 0 {name=C12 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3000 1370 0 0 {name=l181 lab=inn}
C {devices/lab_pin.sym} 3000 1430 0 0 {name=l182 lab=vss}
T {same as inp} 3030 1340 0 0 0.2 0.2 {}
C {devices/capa.sym} 3600 1400 0 0 {name=C13 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3600 1370 0 0 {name=l183 lab=refp_in}
C {devices/lab_pin.sym} 3600 1430 0 0 {name=l184 lab=vss}
T {same as inp} 3630 1340 0 0 0.2 0.2 {}
C {devices/capa.sym} 4200 1400 0 0 {name=C14 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4200 1370 0 0 {name=l185 lab=refn_in}
C {devices/lab_pin.sym} 4200 1430 0 0 {name=l186 lab=vss}
T {same as inp} 4230 1340 0 0 0.2 0.2 {}
T {Wire loads only. The gates and junctions are in the device models.} 600 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M38 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l200 lab=tail2}
C {devices/lab_pin.sym} 580 600 0 0 {name=l201 lab=clk}
C {devices/lab_pin.sym} 620 630 0 0 {name=l202 lab=vss}
C {devices/lab_pin.sym} 620 600 0 0 {name=l203 lab=vss}
T {tail of the refn and inn pair, same as M1. Each pair is balanced at the threshold, so its kick is common to its two inputs} 640 550 0 0 0.2 0.2 {}
C {devices/capa.sym} 4800 1400 0 0 {name=C15 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4800 1370 0 0 {name=l204 lab=tail2}
C {devices/lab_pin.sym} 4800 1430 0 0 {name=l205 lab=vss}
T {same as tail} 4830 1340 0 0 0.2 0.2 {}
