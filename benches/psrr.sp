* dumptail-ctdsm supply rejection at 1 MHz, DAC switches held, input-referred
.include ../top/ctdsm.spice
.include ../top/bank_codes.spice

.param vdd=1.8 rc_corner=0
.param vcm=0.9 fs=0.6

* SUPPLY AND REFERENCES
vvdd vdds 0 dc {vdd} ac 0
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
* With clk high the DAC holds both outputs at VCM and the comparators rest
* in their evaluated state.
vclk clks 0 {vdd}
rclk clks clk 50

* INPUT WITH DC SERVO
* The servo nulls vq through the input's DC level below 1 kHz, outside the
* modulator, because with the DAC held the only DC feedback is through R2 and
* a few mV of offset would clip the loop filter.
bvq vq 0 v = v(xdut.von) - v(xdut.vop)
rservo vq vqf 1meg
cservo vqf 0 16u
bservo ofs 0 v = -500 * v(vqf)
vacp sigp ofsp dc 0 ac 0
vacn ofsn sign dc 0 ac 0
bofsp ofsp 0 v = {vcm} + v(ofs) / 2
bofsn ofsn 0 v = {vcm} - v(ofs) / 2
rsigp sigp inp 100
rsign sign inn 100

* TEST PORT AND CODES
vtst tsts 0 {vcm}
rtstp tsts tstp 1k
rtstn tsts tstn 1k
vtest tests 0 0
rtest tests test 1k
rrst vdd rst_n 1k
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
rframe frame 0 1meg

.control
op
let dc_vq_mv = 1000 * v(vq)
print dc_vq_mv

* supply to vq
alter vvdd acmag = 1
ac lin 1 1meg 1meg
let hsup = mag(v(vq))
* input to vq, differential input of 1 V
alter vvdd acmag = 0
alter vacp acmag = 0.5
alter vacn acmag = 0.5
ac lin 1 1meg 1meg
let hin = mag(ac2.v(vq))
let psrr_db = 20 * log10(hin / ac1.hsup)
if abs(op1.dc_vq_mv) < 20
  print psrr_db
else
  echo "DC vq is over 20 mV, so the sample is clipped and has no psrr_db"
end
.endc
.end
