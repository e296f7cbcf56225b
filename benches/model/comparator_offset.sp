* dumptail-ctdsm model characterisation: comparator trip points by slow ramps
.param ts=15.625n vcm=0.9

* SUPPLY AND THRESHOLDS
vvdd vdds 0 {vdd}
rvdd vdds vdd 0.2
vvthp vthps 0 0.95
rvthp vthps vthp 50
vvthn vthns 0 0.85
rvthn vthns vthn 50

* CLOCK
* 100 ps edges through 50 Ohm, rising at 2.05 ns + k ts, both phases ts/2
vclk clks 0 pulse(0 {vdd} 2n 100p 100p {ts/2-100p} {ts})
rclk clks clk 50

* QUANTIZER INPUT
* Ramps of 0.5 mV a clock across +vth and back, then across -vth and back
vquantizer vq 0 pwl(0 0.095 62.5n 0.095 375n 0.105 687.5n 0.095 703.125n 0.095 718.75n -0.095
+ 781.25n -0.095 1093.75n -0.105 1406.25n -0.095)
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
* The DAC inputs and the wire to the baseband; the DAC itself is left out
* because it does not move the trip points.
cup up 0 30f
cdn dn 0 30f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(vq) v(up) v(dn) v(vdd)
* A 20 ps maximum step avoids a "timestep too small" stop at the falling clock edges.
tran 50p 1420n 0 20p
linearize v(clk) v(vq) v(up) v(dn) v(vdd)
wrdata comparator_offset.txt v(clk) v(vq) v(up) v(dn) v(vdd)
.endc
.end
