comparator characterisation: trip points and hysteresis by slow ramps
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8

.include build/cells/comparator.spice

.param ts=15.625n

* SUPPLIES AND REFERENCES
vsupply vdd 0 {vdd}
vthp_source vthp 0 0.95
vthn_source vthn 0 0.85
rthp vthp vthp_pin 100
rthn vthn vthn_pin 100

* CLOCK
vclock clk_source 0 pulse(0 {vdd} 2n 100p 100p {ts/2-100p} {ts})
rclock clk_source clk 50

* RAMP
* 0.5 mV a cycle, 50 mV across +Vth and back, then across -Vth and back
vramp vq 0 pwl(0 0.075 10n 0.075 1572.5n 0.125 3135n 0.075 3145n -0.075 4707.5n -0.125 6270n -0.075)
bvon von_source 0 v=0.9+v(vq)/2
bvop vop_source 0 v=0.9-v(vq)/2

* Opamp output modelled as 1 kOhm with the 0.5 pF that the loop filter puts on it
rvon von_source von 1k
rvop vop_source vop 1k
cvon von 0 0.5p
cvop vop 0 0.5p

* COMPARATORS AS IN THE MODULATOR
xupper von vop vthp_pin vthn_pin clk up up_b vdd 0 comparator
xlower von vop vthn_pin vthp_pin clk dn_q dn vdd 0 comparator
cup up 0 30f
cupb up_b 0 30f
cdnq dn_q 0 30f
cdn dn 0 30f

.save v(vdd) v(up) v(dn) v(vq)

.control
set num_threads=1
tran 10p 6270n 0 20p

let half = mean(v(vdd))/2
let period = 15.625e-9
let step = 0.5e-3
let turn_up = 1572.5e-9
let start_dn = 3145e-9
let turn_dn = 4707.5e-9

* TRIP POINTS
* The deciding edge is the last rising clock edge before the output moves
meas tran up_on when v(up)=$&half rise=1 td=20n
meas tran up_off when v(up)=$&half fall=1 td=$&turn_up
meas tran dn_on when v(dn)=$&half rise=1 td=$&start_dn
meas tran dn_off when v(dn)=$&half fall=1 td=$&turn_dn
let edge_up_on = 2.05e-9 + floor((up_on - 2.05e-9)/period)*period
let edge_up_off = 2.05e-9 + floor((up_off - 2.05e-9)/period)*period
let edge_dn_on = 2.05e-9 + floor((dn_on - 2.05e-9)/period)*period
let edge_dn_off = 2.05e-9 + floor((dn_off - 2.05e-9)/period)*period
meas tran vq_up_on find v(vq) at=$&edge_up_on
meas tran vq_up_off find v(vq) at=$&edge_up_off
meas tran vq_dn_on find v(vq) at=$&edge_dn_on
meas tran vq_dn_off find v(vq) at=$&edge_dn_off
let trip_up_rising = vq_up_on - step/2
let trip_up_falling = vq_up_off + step/2
let trip_dn_falling = vq_dn_on + step/2
let trip_dn_rising = vq_dn_off - step/2

let offset_up_mv = 1e3*((trip_up_rising + trip_up_falling)/2 - 0.1)
let offset_dn_mv = 1e3*((trip_dn_rising + trip_dn_falling)/2 + 0.1)
let hysteresis_up_mv = 1e3*(trip_up_rising - trip_up_falling)
let hysteresis_dn_mv = 1e3*(trip_dn_rising - trip_dn_falling)
print offset_up_mv offset_dn_mv hysteresis_up_mv hysteresis_dn_mv
.endc
.end
