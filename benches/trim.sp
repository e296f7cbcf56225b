* dumptail-ctdsm trim search: resonance of vq/vin at every bank code, DAC held
.param vcm=0.9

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
ibias vdd ibias 10u
ribias vdd ibias 10meg

* CLOCK STOPPED HIGH
vclk clks 0 {vdd}
rclk clks clk 50

* INPUT
vinp sigp 0 dc {vcm} ac 0.5
vinn sign 0 dc {vcm} ac 0.5 180
rsigp sigp inp 100
rsign sign inn 100
vtst tsts 0 {vcm}
rtstp tsts tstp 1k
rtstn tsts tstn 1k
vtest tests 0 0
rtest tests test 1k
rrst vdd rst_n 1k

* CODES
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
cup up 0 20f
cdn dn 0 20f
rsdo sdo 0 1meg
rframe frame 0 1meg

.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(xdut.vop) v(xdut.von)
foreach code_now 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code_now
  reset
  ac dec 200 50k 5meg
  wrdata trim_{$code_now}.txt v(xdut.von) v(xdut.vop) v(inp) v(inn)
  destroy all
end
.endc
.end
