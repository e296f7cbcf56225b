* dumptail-ctdsm model characterisation: comparator delay at 10 mV overdrive
.param ts=15.625n vcm=0.9

* SUPPLY AND REFERENCES
vvdd vdds 0 {vdd}
rvdd vdds vdd 0.2
vvcm vcms 0 {vcm}
rvcm vcms vcm 5
vvrefp vrefps 0 1.5
rvrefp vrefps vrefp 5
vvrefn vrefns 0 0.3
rvrefn vrefns vrefn 5
vvthp vthps 0 0.95
rvthp vthps vthp 50
vvthn vthns 0 0.85
rvthn vthns vthn 50

* CLOCK
* 100 ps edges through 50 Ohm, rising at 2.05 ns + k ts, both phases ts/2
vclk clks 0 pulse(0 {vdd} 2n 100p 100p {ts/2-100p} {ts})
rclk clks clk 50

* QUANTIZER INPUT
* One value for each rising edge k, stepped 2 ns after the falling edge before it:
* 0, 0.11, 0.09, 0.11, 0, -0.11, -0.09, -0.11, 0, 0
vquantizer vq 0 pwl(0 0 11.8625n 0 11.9625n 0.11 27.4875n 0.11 27.5875n 0.09 43.1125n 0.09 43.2125n 0.11
+ 58.7375n 0.11 58.8375n 0 74.3625n 0 74.4625n -0.11 89.9875n -0.11 90.0875n -0.09
+ 105.6125n -0.09 105.7125n -0.11 121.2375n -0.11 121.3375n 0)
bvon von_source 0 v = {vcm} + v(vq) / 2
bvop vop_source 0 v = {vcm} - v(vq) / 2

* OPAMP OUTPUT
* 1 kOhm with the 0.5 pF that the loop filter puts on each output
rvon von_source von 1k
rvop vop_source vop 1k
cvon von 0 0.5p
cvop vop 0 0.5p

* QUANTIZER AS IN THE MODULATOR
xup von vop vthp vthn clk up upb vdd 0 comparator
xdn von vop vthn vthp clk dnb dn vdd 0 comparator

* LOADS
* The DAC into two Rdac chains at VCM, and the wire to the baseband
xdac up dn clk vrefp vrefn vcm dacp dacn vdd 0 dac
xrdacp[1] rdacp1 dacp 0 sky130_fd_pr__res_high_po_1p41 L=25.93 mult=1 m=1
xrdacp[2] rdacp2 rdacp1 0 sky130_fd_pr__res_high_po_1p41 L=25.93 mult=1 m=1
xrdacp[3] rdacp3 rdacp2 0 sky130_fd_pr__res_high_po_1p41 L=25.93 mult=1 m=1
xrdacp[4] rdacp4 rdacp3 0 sky130_fd_pr__res_high_po_1p41 L=25.93 mult=1 m=1
xrdacp[5] rdacp5 rdacp4 0 sky130_fd_pr__res_high_po_1p41 L=25.93 mult=1 m=1
xrdacp[6] rdacp6 rdacp5 0 sky130_fd_pr__res_high_po_1p41 L=25.93 mult=1 m=1
xrdacp[7] rdacp7 rdacp6 0 sky130_fd_pr__res_high_po_1p41 L=25.93 mult=1 m=1
xrdacp[8] vcm rdacp7 0 sky130_fd_pr__res_high_po_1p41 L=25.93 mult=1 m=1
xrdacn[1] rdacn1 dacn 0 sky130_fd_pr__res_high_po_1p41 L=25.93 mult=1 m=1
xrdacn[2] rdacn2 rdacn1 0 sky130_fd_pr__res_high_po_1p41 L=25.93 mult=1 m=1
xrdacn[3] rdacn3 rdacn2 0 sky130_fd_pr__res_high_po_1p41 L=25.93 mult=1 m=1
xrdacn[4] rdacn4 rdacn3 0 sky130_fd_pr__res_high_po_1p41 L=25.93 mult=1 m=1
xrdacn[5] rdacn5 rdacn4 0 sky130_fd_pr__res_high_po_1p41 L=25.93 mult=1 m=1
xrdacn[6] rdacn6 rdacn5 0 sky130_fd_pr__res_high_po_1p41 L=25.93 mult=1 m=1
xrdacn[7] rdacn7 rdacn6 0 sky130_fd_pr__res_high_po_1p41 L=25.93 mult=1 m=1
xrdacn[8] vcm rdacn7 0 sky130_fd_pr__res_high_po_1p41 L=25.93 mult=1 m=1
cup up 0 20f
cdn dn 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(vq) v(up) v(dn) v(vdd)
* A 20 ps maximum step avoids a "timestep too small" stop at the falling clock edges.
tran 5p 160n 0 20p
wrdata comparator_delay.txt v(clk) v(vq) v(up) v(dn) v(vdd)
.endc
.end
