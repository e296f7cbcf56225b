comparator characterisation: delay, decision, power and kickback
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8

.include build/cells/comparator.spice

.param ts=15.625n rload=1k

* SUPPLIES AND REFERENCES
vsupply vdd 0 {vdd}
vcomparators vdd_cmp 0 {vdd}
vthp_source vthp 0 0.95
vthn_source vthn 0 0.85
rthp vthp vthp_pin 100
rthn vthn vthn_pin 100

* CLOCK
vclock clk_source 0 pulse(0 {vdd} 2n 100p 100p {ts/2-100p} {ts})
rclock clk_source clk 50

* QUANTIZER INPUT
* One value a cycle, stepped 2 ns after the falling edge: 0.3, 0.099, 0.101, 0.099, -0.099, -0.101,
* -0.099, 0.5, -0.5, 0.5, 0.5
vquantizer vq 0 pwl(0 0.3 11.8625n 0.3 11.9625n 0.099 27.4875n 0.099 27.5875n 0.101
+ 43.1125n 0.101 43.2125n 0.099 58.7375n 0.099 58.8375n -0.099 74.3625n -0.099 74.4625n -0.101
+ 89.9875n -0.101 90.0875n -0.099 105.6125n -0.099 105.7125n 0.5 121.2375n 0.5 121.3375n -0.5
+ 136.8625n -0.5 136.9625n 0.5)
bvon von_source 0 v=0.9+v(vq)/2
bvop vop_source 0 v=0.9-v(vq)/2

* The opamp output is modelled as 1 kOhm with the 0.5 pF that the loop filter puts on it.
rvon von_source von {rload}
rvop vop_source vop {rload}
cvon von 0 0.5p
cvop vop 0 0.5p

* COMPARATORS AS IN THE MODULATOR
xupper von vop vthp_pin vthn_pin clk up up_b vdd_cmp 0 comparator
xlower von vop vthn_pin vthp_pin clk dn_b dn vdd_cmp 0 comparator

* OUTPUT LOADS
* DAC logic, one flip-flop and the output pin, about 30 fF on every output
cup up 0 30f
cup_b up_b 0 30f
cdn_b dn_b 0 30f
cdn dn 0 30f

.save v(clk) v(up) v(dn) v(von) v(vop) v(von_source) v(vop_source) v(vdd) i(vcomparators)

.control
set num_threads=1
* A 20 ps maximum step avoids a "timestep too small" stop at the falling clock edges.
tran 5p 165n 0 20p

let half = mean(v(vdd))/2
let period = 15.625e-9
let e1 = 2.05e-9 + period
let e2 = e1 + period
let e3 = e2 + period
let e5 = e3 + 2*period
let e6 = e5 + period
let e7 = e6 + period
let e8 = e7 + period
let e9 = e8 + period
let e1t = e1 - 0.3e-9
let e2t = e2 - 0.3e-9
let e3t = e3 - 0.3e-9
let e5t = e5 - 0.3e-9
let e6t = e6 - 0.3e-9
let e7t = e7 - 0.3e-9
let e8t = e8 - 0.3e-9
let e9t = e9 - 0.3e-9

* DELAYS, 1 MV OVERDRIVE
meas tran up_fall_1mv trig v(clk) val=$&half td=$&e1t rise=1 targ v(up) val=$&half td=$&e1 fall=1
meas tran up_rise_1mv trig v(clk) val=$&half td=$&e2t rise=1 targ v(up) val=$&half td=$&e2 rise=1
meas tran up_fall2_1mv trig v(clk) val=$&half td=$&e3t rise=1 targ v(up) val=$&half td=$&e3 fall=1
meas tran dn_rise_1mv trig v(clk) val=$&half td=$&e5t rise=1 targ v(dn) val=$&half td=$&e5 rise=1
meas tran dn_fall_1mv trig v(clk) val=$&half td=$&e6t rise=1 targ v(dn) val=$&half td=$&e6 fall=1

* DELAYS, 0.4 V OVERDRIVE
meas tran up_rise_large trig v(clk) val=$&half td=$&e7t rise=1 targ v(up) val=$&half td=$&e7 rise=1
meas tran up_fall_large trig v(clk) val=$&half td=$&e8t rise=1 targ v(up) val=$&half td=$&e8 fall=1
meas tran dn_rise_large trig v(clk) val=$&half td=$&e8t rise=1 targ v(dn) val=$&half td=$&e8 rise=1
meas tran dn_fall_large trig v(clk) val=$&half td=$&e9t rise=1 targ v(dn) val=$&half td=$&e9 fall=1

* POWER AND KICKBACK
meas tran supply_current avg i(vcomparators) from=$&e1 to=$&e9
let kick = v(von)-v(vop)-v(von_source)+v(vop_source)
let window_end = e9 + period
meas tran kick_max max kick from=$&e9t to=$&window_end
meas tran kick_min min kick from=$&e9t to=$&window_end
let supply = 2*half
let power_uw = -1e6*supply*supply_current
let kickback_mv = 1e3*max(kick_max, -kick_min)

compose small values $&up_fall_1mv $&up_rise_1mv $&up_fall2_1mv $&dn_rise_1mv $&dn_fall_1mv
compose large values $&up_rise_large $&up_fall_large $&dn_rise_large $&dn_fall_large
* A missed decision pairs an edge with a later output edge, so only delays under half a period count.
let delay_1mv_ns = 1e9*vecmax(small*(small lt period/2))
let delay_min_ns = 1e9*min(vecmin(small + (small ge period/2)), vecmin(large))

* DECISIONS
* Expected up and dn after each edge, sampled 5 ns after it
compose up_expected values 1 0 1 0 0 0 0 1 0 1 1
compose dn_expected values 0 0 0 0 0 1 0 0 1 0 0
let decisions_wrong = 0
let edge = 0
while edge < 11
  let sample = 2.05e-9 + edge*period + 5e-9
  meas tran up_sample find v(up) at=$&sample
  meas tran dn_sample find v(dn) at=$&sample
  let decisions_wrong = decisions_wrong + ((up_sample gt half) ne up_expected[edge]) + ((dn_sample gt half) ne dn_expected[edge])
  let edge = edge + 1
end

print delay_1mv_ns delay_min_ns decisions_wrong power_uw kickback_mv
.endc
.end
