* dumptail-ctdsm loop-filter core alone: supply rejection at 1 MHz, DAC ends held at VCM
.include ../top/bank_codes.spice

.param vdd=1.8 rc_corner=0
.param vcm=0.9

* SUPPLY AND REFERENCES
vvdd vdds 0 dc {vdd} ac 0
rvdd vdds vdd 0.2
vvcm vcms 0 {vcm}
rvcm vcms vcm 5
ibias vdd ibias 10u
ribias vdd ibias 10meg

* DAC ENDS HELD
* The DAC's VCM switches hold both ends between pulses, about 300 Ohm each.
rdacp vcm dacp 300
rdacn vcm dacn 300

* INPUT WITH DC SERVO
* With the DAC held the only DC feedback is through R2, so the servo nulls vq
* through the input's DC level below 1 kHz, outside the core.
bvq vq 0 v = v(von) - v(vop)
rservo vq vqf 1meg
cservo vqf 0 16u
bservo ofs 0 v = -500 * v(vqf)
vacp sigp ofsp dc 0 ac 0
vacn ofsn sign dc 0 ac 0
bofsp ofsp 0 v = {vcm} + v(ofs) / 2
bofsn ofsn 0 v = {vcm} - v(ofs) / 2
* source and input mux, about 200 Ohm a side
rsigp sigp ap 200
rsign sign an 200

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

* CORE
xcore ap an dacp dacn vop von vcm ibias c2_3 c2_2 c2_1 c2_0 c3_3 c3_2 c3_1 c3_0 band2 vdd 0 ctdsm_core

* QUANTIZER INPUT LOAD, CLOCK STOPPED HIGH
* Each output drives the input device and the kickback dummy of both
* comparators. With the clock high the tails are on and the input devices'
* drains sit near ground, and the dummies' drains and sources are on the clock.
vclk clk 0 {vdd}
xloadp1 0 vop 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xloadp2 0 vop 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xloadn1 0 von 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xloadn2 0 von 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xkickp1 clk vop clk 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2.7 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
xkickp2 clk vop clk 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2.7 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
xkickn1 clk von clk 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2.7 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
xkickn2 clk von clk 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2.7 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98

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
