* dumptail-ctdsm common-mode loop: loop gain by Tian's method, broken at cmfb
.include ../top/bank_codes.spice

.param vdd=1.8 rc_corner=0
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
* The DAC holds VCM and the comparators rest in their evaluated state.
vclk clks 0 {vdd}
rclk clks clk 50

* INPUT
vinp sigp 0 dc {vcm} ac 0
vinn sign 0 dc {vcm} ac 0
rsigp sigp inp 100
rsign sign inn 100
rtstp vcm tstp 1k
rtstn vcm tstn 1k
rtest 0 test 1k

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

* MODULATOR WITH THE COMMON-MODE LOOP BROKEN AT CMFB
* cmfb is the common-mode amplifier's side of the break, cmfba the opamp's output tail.
xmux inp inn tstp tstn test ap an vdd 0 inmux
xcore ap an vgp vgn vgp vgn dacp dacn vop von cmfb cmfba vcm ibias
+ c2_3 c2_2 c2_1 c2_0 c3_3 c3_2 c3_1 c3_0 band2 vdd 0 ctdsm_core_open
xup von vop vthp vthn clk up upb vdd 0 comparator
xdn von vop vthn vthp clk dnb dn vdd 0 comparator
xdac up dn clk vrefp vrefn vcm dacp dacn vdd 0 dac
cup up 0 20f
cdn dn 0 20f

* TIAN PROBE
vprobe cmfba cmfb dc 0 ac 0
iprobe 0 cmfb dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
save v(cmfb) v(cmfba) i(vprobe)

* voltage injection
alter vprobe acmag = 1
ac dec 50 10k 5g
wrdata cmloop_v.txt v(cmfb) v(cmfba) i(vprobe)

* current injection
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 50 10k 5g
wrdata cmloop_i.txt v(cmfb) v(cmfba) i(vprobe)
.endc
.end
