* dumptail-ctdsm opamp headroom: smallest Vds - Vdsat of the signal path at vq = 0 and +-0.5 V
.param vdd=1.8
.param vcm=0.9

* SUPPLY AND REFERENCES
vvdd vdd 0 {vdd}
vvcm vcms 0 {vcm}
rvcm vcms vcm 5
ibias vdd ibias 10u
ribias vdd ibias 10meg

* DAC ENDS HELD
* The DAC's VCM switches hold both ends between pulses, about 300 Ohm each.
rdacp vcm dacp 300
rdacn vcm dacn 300

* INPUT WITH DC SERVO
* The servo sets vq to the target through the input's DC level, outside the IP.
* Its gain of 20 on top of the loop's own leaves vq within 1 mV of the target.
vtarget target 0 0
bvq vq 0 v = v(von) - v(vop)
bservo ofs 0 v = 20 * (v(target) - v(vq))
bofsp sigp 0 v = {vcm} + v(ofs) / 2
bofsn sign 0 v = {vcm} - v(ofs) / 2
* source and input mux, about 200 Ohm a side
rsigp sigp ap 200
rsign sign an 200

* LOOP FILTER AT DC
* The banks are open at DC, so the resistors, the opamp and the cmamp set the operating point.
xres ap an vgp vgn vxp vxn vop von dacp dacn vcm 0 lf_res
xamp vgp vgn vop von cmfb cms ibias vbn vdd 0 opamp
xcm cms vcm cmfb vbn vdd 0 cmamp

* QUANTIZER INPUT LOAD
* Gates only at DC; the comparators draw no current from vo.
cqp vop 0 60f
cqn von 0 60f

.control
set num_threads=1

* SIGNAL-PATH DEVICES
* tail, input, cascode and load of stage 1, output PMOS, feedforward NMOS and output tail
let index = 0
let least_mv = vector(3)
let miss = vector(3)
foreach level 0 0.5 -0.5
  alter vtarget dc = $level
  op
  let m_tail1 = @m.xamp.xmt1.msky130_fd_pr__nfet_01v8[vds] - @m.xamp.xmt1.msky130_fd_pr__nfet_01v8[vdsat]
  let m_in = min(@m.xamp.xm1p.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xamp.xm1p.msky130_fd_pr__nfet_01v8_lvt[vdsat], @m.xamp.xm1n.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xamp.xm1n.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let m_cas = min(@m.xamp.xm2p.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xamp.xm2p.msky130_fd_pr__nfet_01v8_lvt[vdsat], @m.xamp.xm2n.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xamp.xm2n.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let m_load = min(abs(@m.xamp.xm3p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xamp.xm3p.msky130_fd_pr__pfet_01v8_lvt[vdsat]), abs(@m.xamp.xm3n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xamp.xm3n.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  let m_out = min(abs(@m.xamp.xm5p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xamp.xm5p.msky130_fd_pr__pfet_01v8_lvt[vdsat]), abs(@m.xamp.xm5n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xamp.xm5n.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  let m_ff = min(@m.xamp.xm6p.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xamp.xm6p.msky130_fd_pr__nfet_01v8_lvt[vdsat], @m.xamp.xm6n.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xamp.xm6n.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let m_tail2 = @m.xamp.xmt2.msky130_fd_pr__nfet_01v8[vds] - @m.xamp.xmt2.msky130_fd_pr__nfet_01v8[vdsat]
  let least_mv[index] = 1e3 * min(min(min(m_tail1, m_in), min(m_cas, m_load)), min(min(m_out, m_ff), m_tail2))
  let miss[index] = abs(v(vq) - ($level))
  echo "level $level: tail1 $&m_tail1 input $&m_in cascode $&m_cas load $&m_load output $&m_out feedforward $&m_ff tail2 $&m_tail2"
  let index = index + 1
end

* A servo that missed its target would report another level, so the figure fails then.
let headroom_zero_mv = least_mv[0]
let headroom_pos_mv = least_mv[1]
let headroom_neg_mv = least_mv[2]
let headroom_mv = vecmin(least_mv)
if vecmax(miss) > 0.005
  let headroom_mv = -1000
end
let target_miss_mv = 1e3 * vecmax(miss)
print headroom_mv headroom_zero_mv headroom_pos_mv headroom_neg_mv target_miss_mv
.endc
.end
