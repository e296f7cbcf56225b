* dumptail-ctdsm start-up: supply and references ramp from zero in 5 us and in 100 ns, clock stopped high
.include ../top/ctdsm.spice
.include ../top/bank_codes.spice

.param vdd=1.8 rc_corner=0
.param vcm=0.9 tramp=5u

* SUPPLY AND REFERENCES
* The dc values give the operating point that the ramp must reach; the
* transient starts from zero.
vvdd vdds 0 dc {vdd} pwl(0 0 {tramp} {vdd})
rvdd vdds vdd 0.2
vvcm vcms 0 dc {vcm} pwl(0 0 {tramp} {vcm})
rvcm vcms vcm 5
vvrefp vrefps 0 dc 1.5 pwl(0 0 {tramp} 1.5)
rvrefp vrefps vrefp 5
vvrefn vrefns 0 dc 0.3 pwl(0 0 {tramp} 0.3)
rvrefn vrefns vrefn 5
vvthp vthps 0 dc 0.95 pwl(0 0 {tramp} 0.95)
rvthp vthps vthp 50
vvthn vthns 0 dc 0.85 pwl(0 0 {tramp} 0.85)
rvthn vthns vthn 50
ibias vdd ibias dc 10u pwl(0 0 {tramp} 10u)
ribias vdd ibias 10meg

* CLOCK, INPUT AND CODES
* The stopped clock follows the supply, so the DAC holds VCM. The input
* sits at VCM through the source resistance.
vclk clks 0 dc {vdd} pwl(0 0 {tramp} {vdd})
rclk clks clk 50
vsig sigs 0 dc {vcm} pwl(0 0 {tramp} {vcm})
rsigp sigs inp 100
rsign sigs inn 100
rtstp sigs tstp 1k
rtstn sigs tstn 1k
vtest tests 0 0
rtest tests test 1k
rrst vdd rst_n 1k
vc23 c23s 0 dc {c2b3 * vdd} pwl(0 0 {tramp} {c2b3 * vdd})
rc23 c23s c2_3 1k
vc22 c22s 0 dc {c2b2 * vdd} pwl(0 0 {tramp} {c2b2 * vdd})
rc22 c22s c2_2 1k
vc21 c21s 0 dc {c2b1 * vdd} pwl(0 0 {tramp} {c2b1 * vdd})
rc21 c21s c2_1 1k
vc20 c20s 0 dc {c2b0 * vdd} pwl(0 0 {tramp} {c2b0 * vdd})
rc20 c20s c2_0 1k
vc33 c33s 0 dc {c3b3 * vdd} pwl(0 0 {tramp} {c3b3 * vdd})
rc33 c33s c3_3 1k
vc32 c32s 0 dc {c3b2 * vdd} pwl(0 0 {tramp} {c3b2 * vdd})
rc32 c32s c3_2 1k
vc31 c31s 0 dc {c3b1 * vdd} pwl(0 0 {tramp} {c3b1 * vdd})
rc31 c31s c3_1 1k
vc30 c30s 0 dc {c3b0 * vdd} pwl(0 0 {tramp} {c3b0 * vdd})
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
rframe frame 0 1meg

.control
op
let cm_op = (v(xdut.vop) + v(xdut.von)) / 2
let cmfb_op = v(xdut.xcore.cmfb)
print cm_op cmfb_op
print cm_op cmfb_op > startup_op.txt
set wr_singlescale
set wr_vecnames
save v(xdut.vop) v(xdut.von) v(xdut.xcore.cmfb)

* The slow ramp walks the core through its DC solutions; the fast one kicks the
* bias and common-mode nodes through their capacitance to vdd.
tran 0.5n 8u
wrdata startup_slow.txt v(xdut.vop) v(xdut.von) v(xdut.xcore.cmfb)
alterparam tramp = 100n
reset
tran 0.2n 4u
wrdata startup_fast.txt v(xdut.vop) v(xdut.von) v(xdut.xcore.cmfb)
.endc
.end
