* dumptail-ctdsm resonator loop: loaded opamp gain, loop gain by Tian's method, resonance of vq/vin
.include ../top/bank_codes.spice
.include ../top/loop_code.spice
.csparam code_crossing = {code_crossing_high}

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

* INPUT WITH DC SERVO
* With the DAC held the loop filter's only DC feedback is through R2, so under
* mismatch a few mV of offset would clip it. The servo nulls vq through the
* input's DC level below 1 kHz, outside the modulator.
bvq vq 0 v = v(von) - v(vop)
rservo vq vqf 1meg
cservo vqf 0 16u
bservo ofs 0 v = -500 * v(vqf)
bofsp ofsp 0 v = {vcm} + v(ofs) / 2
bofsn ofsn 0 v = {vcm} - v(ofs) / 2
vinp sigp ofsp dc 0 ac 0
vinn sign ofsn dc 0 ac 0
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

* MODULATOR WITH THE LOOP BROKEN AT THE OPAMP INPUTS
* vgp and vgn are the resonator's side of the break, vgpa and vgna the opamp's.
xmux inp inn tstp tstn test ap an vdd 0 inmux
xcore ap an vgp vgn vgpa vgna dacp dacn vop von cmfb cmfb vcm ibias
+ c2_3 c2_2 c2_1 c2_0 c3_3 c3_2 c3_1 c3_0 band2 vdd 0 ctdsm_core_open
xup von vop vthp vthn clk up upb vdd 0 comparator
xdn von vop vthn vthp clk dnb dn vdd 0 comparator
xdac up dn clk vrefp vrefn vcm dacp dacn vdd 0 dac
cup up 0 20f
cdn dn 0 20f

* TIAN PROBES
vprobep vgpa vgp dc 0 ac 0
vproben vgna vgn dc 0 ac 0
iprobep 0 vgp dc 0 ac 0
iproben 0 vgn dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
save v(vgp) v(vgn) v(vgpa) v(vgna) v(vop) v(von) v(inp) v(inn) i(vprobep) i(vproben)

* voltage injection, differential
alter vprobep acmag = 1
alter vproben acmag = 1
alter vproben acphase = 180
ac dec 50 10k 5g
wrdata loop_v.txt v(vgp) v(vgn) v(vgpa) v(vgna) v(vop) v(von) i(vprobep) i(vproben)

* current injection, differential
alter vprobep acmag = 0
alter vproben acmag = 0
alter iprobep acmag = 1
alter iproben acmag = 1
alter iproben acphase = 180
ac dec 50 10k 5g
wrdata loop_i.txt v(vgp) v(vgn) v(vgpa) v(vgna) v(vop) v(von) i(vprobep) i(vproben)

* closed loop from the input
alter iprobep acmag = 0
alter iproben acmag = 0
alter vinp acmag = 0.5
alter vinn acmag = 0.5
alter vinn acphase = 180
ac dec 200 50k 5meg
wrdata loop_res.txt v(vop) v(von) v(inp) v(inn)

* both injections again at the highest code of the corner crossings
alterparam code = $&code_crossing
reset
alter vprobep acmag = 1
alter vproben acmag = 1
alter vproben acphase = 180
ac dec 50 10k 5g
wrdata loop_hi_v.txt v(vgp) v(vgn) v(vgpa) v(vgna) v(vop) v(von) i(vprobep) i(vproben)
alter vprobep acmag = 0
alter vproben acmag = 0
alter iprobep acmag = 1
alter iproben acmag = 1
alter iproben acphase = 180
ac dec 50 10k 5g
wrdata loop_hi_i.txt v(vgp) v(vgn) v(vgpa) v(vgna) v(vop) v(von) i(vprobep) i(vproben)
.endc
.end
