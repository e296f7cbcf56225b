* dumptail-ctdsm model characterisation: DAC pulse into Rdac chains at held virtual grounds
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

* CLOCK
* 100 ps edges through 50 Ohm, rising at 2.05 ns + k ts, both phases ts/2
vclk clks 0 pulse(0 {vdd} 2n 100p 100p {ts/2-100p} {ts})
rclk clks clk 50

* CODES
* One code a clock from edge 1 on, changing 0.5 ns after the edge as the
* comparators' do: up dn up dn both up none none
vup ups 0 pwl(0 0 18.125n 0 18.225n {vdd} 33.75n {vdd} 33.85n 0 49.375n 0 49.475n {vdd}
+ 65n {vdd} 65.1n 0 80.625n 0 80.725n {vdd} 111.875n {vdd} 111.975n 0)
vdn dns 0 pwl(0 0 33.75n 0 33.85n {vdd} 49.375n {vdd} 49.475n 0 65n 0 65.1n {vdd}
+ 96.25n {vdd} 96.35n 0)
rup ups up 200
rdn dns dn 200
cup up 0 20f
cdn dn 0 20f

* DAC INTO TWO RDAC CHAINS
xdac up dn clk vrefp vrefn vcm dacp dacn vdd 0 dac
cwirep dacp 0 10f
cwiren dacn 0 10f
xrdacp[1] rdacp1 dacp 0 sky130_fd_pr__res_high_po_1p41 L=25.93 mult=1 m=1
xrdacp[2] rdacp2 rdacp1 0 sky130_fd_pr__res_high_po_1p41 L=25.93 mult=1 m=1
xrdacp[3] rdacp3 rdacp2 0 sky130_fd_pr__res_high_po_1p41 L=25.93 mult=1 m=1
xrdacp[4] rdacp4 rdacp3 0 sky130_fd_pr__res_high_po_1p41 L=25.93 mult=1 m=1
xrdacp[5] rdacp5 rdacp4 0 sky130_fd_pr__res_high_po_1p41 L=25.93 mult=1 m=1
xrdacp[6] rdacp6 rdacp5 0 sky130_fd_pr__res_high_po_1p41 L=25.93 mult=1 m=1
xrdacp[7] rdacp7 rdacp6 0 sky130_fd_pr__res_high_po_1p41 L=25.93 mult=1 m=1
xrdacp[8] vgp rdacp7 0 sky130_fd_pr__res_high_po_1p41 L=25.93 mult=1 m=1
xrdacn[1] rdacn1 dacn 0 sky130_fd_pr__res_high_po_1p41 L=25.93 mult=1 m=1
xrdacn[2] rdacn2 rdacn1 0 sky130_fd_pr__res_high_po_1p41 L=25.93 mult=1 m=1
xrdacn[3] rdacn3 rdacn2 0 sky130_fd_pr__res_high_po_1p41 L=25.93 mult=1 m=1
xrdacn[4] rdacn4 rdacn3 0 sky130_fd_pr__res_high_po_1p41 L=25.93 mult=1 m=1
xrdacn[5] rdacn5 rdacn4 0 sky130_fd_pr__res_high_po_1p41 L=25.93 mult=1 m=1
xrdacn[6] rdacn6 rdacn5 0 sky130_fd_pr__res_high_po_1p41 L=25.93 mult=1 m=1
xrdacn[7] rdacn7 rdacn6 0 sky130_fd_pr__res_high_po_1p41 L=25.93 mult=1 m=1
xrdacn[8] vgn rdacn7 0 sky130_fd_pr__res_high_po_1p41 L=25.93 mult=1 m=1

* VIRTUAL GROUNDS
vvgp vgp 0 {vcm}
vvgn vgn 0 {vcm}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(clk) i(vvgp) i(vvgn) v(dacp) v(dacn)

* path resistance with the DAC at VCM, one side at a time
dc vvgp 0.85 0.95 0.05
wrdata dac_path_p.txt i(vvgp)
destroy all
dc vvgn 0.85 0.95 0.05
wrdata dac_path_n.txt i(vvgn)
destroy all

* A 20 ps maximum step avoids a "timestep too small" stop at the falling clock edges.
tran 5p 145n 0 20p
wrdata dac.txt v(vdd) v(clk) i(vvgp) i(vvgn) v(dacp) v(dacn)
.endc
.end
