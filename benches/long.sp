* dumptail-ctdsm long record: a -3 dBFS sine from the start, its tone and phase set per record
.include ../top/ctdsm.spice
.include ../top/bank_codes.spice

.param vdd=1.8 rc_corner=0
.param ts=15.625n vcm=0.9 fs=0.6
.param fsig=250k phase=0 asig=0.7079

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
* bias reference: 10 uA into ibias with 10 MOhm output resistance
ibias vdd ibias 10u
ribias vdd ibias 10meg

* CLOCK
* 100 ps edges through 50 Ohm; pw makes both phases exactly ts/2 between 50 % crossings
vclk clks 0 pulse(0 {vdd} 0 100p 100p {ts/2-100p} {ts})
rclk clks clk 50

* INPUT
bsigp sigp 0 v = {vcm} + {fs/2} * {asig} * sin(2 * pi * {fsig} * time + {phase})
bsign sign 0 v = {vcm} - {fs/2} * {asig} * sin(2 * pi * {fsig} * time + {phase})
rsigp sigp inp 100
rsign sign inn 100

* TEST PORT AND CODES
vtst tsts 0 {vcm}
rtstp tsts tstp 1k
rtstn tsts tstn 1k
vtest tests 0 0
rtest tests test 1k
vrst rsts 0 {vdd}
rrst rsts rst_n 1k
vc23 c23s 0 {c2b3 * vdd}
rc23 c23s c2_3 1k
vc22 c22s 0 {c2b2 * vdd}
rc22 c22s c2_2 1k
vc21 c21s 0 {c2b1 * vdd}
rc21 c21s c2_1 1k
vc20 c20s 0 {c2b0 * vdd}
rc20 c20s c2_0 1k
vc33 c33s 0 {c3b3 * vdd}
rc33 c33s c3_3 1k
vc32 c32s 0 {c3b2 * vdd}
rc32 c32s c3_2 1k
vc31 c31s 0 {c3b1 * vdd}
rc31 c31s c3_1 1k
vc30 c30s 0 {c3b0 * vdd}
rc30 c30s c3_0 1k

* BAND, 1 MHz
vband2 band2s 0 0
rband2 band2s band2 1k

* MODULATOR
xdut vdd 0 inp inn tstp tstn test clk rst_n vcm vrefp vrefn vthp vthn ibias
+ c2_3 c2_2 c2_1 c2_0 c3_3 c3_2 c3_1 c3_0 band2 up dn sdo frame ctdsm

* LOADS
cup up 0 20f
cdn dn 0 20f
rsdo sdo 0 1meg
csdo sdo 0 20f
rframe frame 0 1meg
cframe frame 0 20f

.control
set num_threads=1
save v(clk) v(up) v(dn) v(vdds)
* Every record takes the function deck's step cap of 1 ns, because the step
* changes the code stream of a record, so records are compared at one setting.
* python -m ctdsm.long sets the stop time of each record on this line.
tran 100p 10u 0 1n
set wr_singlescale
set wr_vecnames
wrdata long.txt v(clk) v(up) v(dn) v(vdds)
.endc
.end
