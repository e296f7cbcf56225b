inmux characterisation: switch resistance, off isolation and third harmonic
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.option reltol=1e-5

.include build/cells/inmux.spice

* SUPPLIES AND SELECT LEVELS
vsupply vdd 0 {vdd}
vsignal_select select_signal 0 0
vtest_select select_test 0 {vdd}
vcm_source vcm 0 0.9

* SWITCH RESISTANCE
* 10 uA drawn through each closed path while vsweep moves over 0.6 to 1.2 V
vsweep sweep 0 0.9
xron_signal sweep sweep vcm vcm select_signal signal_p signal_n vdd 0 inmux
xron_test vcm vcm sweep sweep select_test test_p test_n vdd 0 inmux
isignal_p signal_p 0 10u
isignal_n signal_n 0 10u
itest_p test_p 0 10u
itest_n test_n 0 10u

* OFF ISOLATION
* Same 1 V AC on the selected input of one mux and on the deselected input of two others
vac_selected ac_selected 0 dc 0.9 ac 1
vac_tester ac_tester 0 dc 0.9 ac 1
vac_signal ac_signal 0 dc 0.9 ac 1
rac_selected ac_selected selected_in 100
rac_tester ac_tester tester_in 100
rac_signal ac_signal signal_in 100
xac_on selected_in vcm vcm vcm select_signal on_p on_n vdd 0 inmux
xac_off_test vcm vcm tester_in vcm select_signal off_test_p off_test_n vdd 0 inmux
xac_off_signal signal_in vcm vcm vcm select_test off_signal_p off_signal_n vdd 0 inmux
xrin_on on_p vg_on 0 sky130_fd_pr__res_high_po W=0.35 L=49.27 mult=1 m=1
xrin_off_test off_test_p vg_off_test 0 sky130_fd_pr__res_high_po W=0.35 L=49.27 mult=1 m=1
xrin_off_signal off_signal_p vg_off_signal 0 sky130_fd_pr__res_high_po W=0.35 L=49.27 mult=1 m=1
vvg_on vg_on 0 0.9
vvg_off_test vg_off_test 0 0.9
vvg_off_signal vg_off_signal 0 0.9

* THIRD HARMONIC
* -3 dBFS, 0.425 V differential peak, through 100 Ohm into Rin and the virtual ground
vsine_p sine_p 0 sin(0.9 0.2124 1meg)
vsine_n sine_n 0 sin(0.9 -0.2124 1meg)
rsine_p sine_p drive_p 100
rsine_n sine_n drive_n 100
xhd drive_p drive_n vcm vcm select_signal hd_p hd_n vdd 0 inmux
xrin_p hd_p vg_p 0 sky130_fd_pr__res_high_po W=0.35 L=49.27 mult=1 m=1
xrin_n hd_n vg_n 0 sky130_fd_pr__res_high_po W=0.35 L=49.27 mult=1 m=1
vvg_p vg_p 0 0.9
vvg_n vg_n 0 0.9

* Rin alone, to separate its own third harmonic
xrin_alone_p drive_alone_p vg_alone_p 0 sky130_fd_pr__res_high_po W=0.35 L=49.27 mult=1 m=1
xrin_alone_n drive_alone_n vg_alone_n 0 sky130_fd_pr__res_high_po W=0.35 L=49.27 mult=1 m=1
rsine_alone_p sine_p drive_alone_p 100
rsine_alone_n sine_n drive_alone_n 100
vvg_alone_p vg_alone_p 0 0.9
vvg_alone_n vg_alone_n 0 0.9

.control
set num_threads=1

* RESISTANCE
dc vsweep 0.6 1.2 0.01
let ron_signal = max((v(sweep) - v(signal_p))/10u, (v(sweep) - v(signal_n))/10u)
let ron_test = max((v(sweep) - v(test_p))/10u, (v(sweep) - v(test_n))/10u)
let ron_signal_ohm = vecmax(ron_signal)
let ron_test_ohm = vecmax(ron_test)
let ron_spread_ohm = vecmax(ron_signal) - vecmin(ron_signal)
print ron_signal_ohm ron_test_ohm ron_spread_ohm

* ISOLATION
ac lin 1 1meg 1meg
let leak = max(mag(i(vvg_off_test)), mag(i(vvg_off_signal)))
let isolation_db = db(mag(i(vvg_on))/leak)
print isolation_db

* HARMONICS
tran 1n 3u 0 1n
linearize
let window = (time ge 1u) * (time lt 3u)
let phase = 2*pi*1e6*time
let current = (i(vvg_p) - i(vvg_n))*window
let alone = (i(vvg_alone_p) - i(vvg_alone_n))*window
let first = sqrt(mean(current*sin(phase))^2 + mean(current*cos(phase))^2)
let third = sqrt(mean(current*sin(3*phase))^2 + mean(current*cos(3*phase))^2)
let first_alone = sqrt(mean(alone*sin(phase))^2 + mean(alone*cos(phase))^2)
let third_alone = sqrt(mean(alone*sin(3*phase))^2 + mean(alone*cos(3*phase))^2)
let hd3_dbc = db(third/first)
let hd3_rin_alone_dbc = db(third_alone/first_alone)
let gain_loss_pct = 100*(1 - first/first_alone)

print hd3_dbc hd3_rin_alone_dbc gain_loss_pct
.endc
.end
