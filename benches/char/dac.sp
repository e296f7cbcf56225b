dac characterisation: switch resistance, pulse area, return time and power
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8

.include build/cells/dac.spice

.param ts=15.625n

* SUPPLIES AND REFERENCES
vsupply vdd 0 {vdd}
vrefp_source vrefp 0 1.5
vrefn_source vrefn 0 0.3
vcm_source vcm 0 0.9

* CLOCK
vclock clk_source 0 pulse(0 {vdd} 2n 100p 100p {ts/2-100p} {ts})
rclock clk_source clk 50

* CODES
* One code a cycle, changing 0.5 ns after the rising edge: none up dn up dn both up none
vup up_source 0 pwl(0 0 18.125n 0 18.225n {vdd} 33.75n {vdd} 33.85n 0 49.375n 0 49.475n {vdd}
+ 65n {vdd} 65.1n 0 80.625n 0 80.725n {vdd} 111.875n {vdd} 111.975n 0)
vdn dn_source 0 pwl(0 0 33.75n 0 33.85n {vdd} 49.375n {vdd} 49.475n 0 65n 0 65.1n {vdd}
+ 96.25n {vdd} 96.35n 0)
rup up_source up 200
rdn dn_source dn 200

* DAC INTO TWO VIRTUAL GROUNDS
xdac up dn clk vrefp vrefn vcm dacp dacn vdd 0 dac
cwire_p dacp 0 10f
cwire_n dacn 0 10f
xrdac_p dacp vgp 0 sky130_fd_pr__res_high_po W=0.35 L=49.27 mult=1 m=1
xrdac_n dacn vgn 0 sky130_fd_pr__res_high_po W=0.35 L=49.27 mult=1 m=1
vvgp vgp 0 0.9
vvgn vgn 0 0.9

* RESISTOR VALUE AT EACH REFERENCE
xrref_n vrefn vg_low 0 sky130_fd_pr__res_high_po W=0.35 L=49.27 mult=1 m=1
xrref_p vrefp vg_high 0 sky130_fd_pr__res_high_po W=0.35 L=49.27 mult=1 m=1
vg_low_source vg_low 0 0.9
vg_high_source vg_high 0 0.9

* SWITCH RESISTANCE
* Three more DACs held in one state each, 10 uA forced into each output
xhold_up hold_vdd 0 0 vrefp vrefn vcm up_p up_n vdd 0 dac
xhold_dn 0 hold_vdd 0 vrefp vrefn vcm dn_p dn_n vdd 0 dac
xhold_cm 0 0 hold_vdd vrefp vrefn vcm cm_p cm_n vdd 0 dac
vhold hold_vdd 0 {vdd}
iup_p 0 up_p 10u
iup_n 0 up_n 10u
idn_p 0 dn_p 10u
idn_n 0 dn_n 10u
icm_p 0 cm_p 10u
icm_n 0 cm_n 10u

.save v(vdd) v(clk) v(dacp) v(dacn) v(xdac.vcm_gate_n) i(vvgp) i(vvgn) i(vsupply) i(vrefp_source) i(vrefn_source) i(vcm_source)
+ i(vclock) v(up_p) v(up_n) v(dn_p) v(dn_n) v(cm_p) v(cm_n) i(vg_low_source) i(vg_high_source)

.control
set num_threads=1
op
let ron_refn_ohm = max(v(up_p) - 0.3, v(dn_n) - 0.3)/10u
let ron_refp_ohm = max(v(dn_p) - 1.5, v(up_n) - 1.5)/10u
let ron_vcm_ohm = max(v(cm_p) - 0.9, v(cm_n) - 0.9)/10u
let ideal_low = i(vg_low_source)*15.625n/2
let ideal_high = i(vg_high_source)*15.625n/2
print ron_refn_ohm ron_refp_ohm ron_vcm_ohm

tran 5p 127n 0 20p
let half = mean(v(vdd))/2
let period = 15.625e-9
let first = 2.05e-9 + 0.25*period

* PULSE AREA
* Each window opens a quarter period after a rising edge, so it holds one whole pulse and its return.
let start1 = first + period
let start2 = first + 2*period
let start3 = first + 3*period
let start4 = first + 4*period
let start5 = first + 5*period
let start6 = first + 6*period
let start7 = first + 7*period
let start8 = first + 8*period
meas tran up_p integ i(vvgp) from=$&start1 to=$&start2
meas tran up_n integ i(vvgn) from=$&start1 to=$&start2
meas tran dn_p integ i(vvgp) from=$&start2 to=$&start3
meas tran dn_n integ i(vvgn) from=$&start2 to=$&start3
meas tran up2_p integ i(vvgp) from=$&start3 to=$&start4
meas tran up2_n integ i(vvgn) from=$&start3 to=$&start4
meas tran both_p integ i(vvgp) from=$&start5 to=$&start6
meas tran both_n integ i(vvgn) from=$&start5 to=$&start6
meas tran none_p integ i(vvgp) from=$&start7 to=$&start8
meas tran none_n integ i(vvgn) from=$&start7 to=$&start8
let error_up_p_pct = 100*(up_p/op1.ideal_low - 1)
let error_up_n_pct = 100*(up_n/op1.ideal_high - 1)
let error_dn_p_pct = 100*(dn_p/op1.ideal_high - 1)
let error_dn_n_pct = 100*(dn_n/op1.ideal_low - 1)
let error_up_diff_pct = 100*((up_p - up_n)/(op1.ideal_low - op1.ideal_high) - 1)
let error_dn_diff_pct = 100*((dn_p - dn_n)/(op1.ideal_high - op1.ideal_low) - 1)
let error_repeat_pct = 100*(up2_p - up_p)/op1.ideal_low
let residue_none_pct = 100*max(abs(none_p), abs(none_n))/op1.ideal_high
let residue_both_pct = 100*max(abs(both_p), abs(both_n))/op1.ideal_high

* RETURN TO VCM
let edge4 = 2.05e-9 + 4*period
let edge4t = edge4 - 0.3e-9
meas tran return_start trig v(clk) val=$&half td=$&edge4t rise=1 targ v(xdac.vcm_gate_n) val=$&half td=$&edge4 rise=1
meas tran return_settle trig v(clk) val=$&half td=$&edge4t rise=1 targ v(dacn) val=0.93 td=$&edge4 fall=1
let return_ns = 1e9*return_start
let settle_ns = 1e9*return_settle

* POWER
* Supply and references over four cycles that all pulse
let power = -2*half*i(vsupply) - 1.5*i(vrefp_source) - 0.3*i(vrefn_source) - 0.9*i(vcm_source)
meas tran power_active avg power from=$&start1 to=$&start5
let power_uw = 1e6*power_active

print error_up_p_pct error_up_n_pct error_dn_p_pct error_dn_n_pct error_up_diff_pct error_dn_diff_pct
print error_repeat_pct residue_none_pct residue_both_pct return_ns settle_ns power_uw
.endc
.end
