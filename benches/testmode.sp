* dumptail-ctdsm test mode: DC level on tstp/tstn, test raised after reset, sum shifted out on sdo
.include ../top/ctdsm.spice
.include ../top/bank_codes.spice

.param vdd=1.8 rc_corner=0
.param ts=15.625n vcm=0.9 fs=0.6
* level is the test input in units of full scale (-0.5, 0, +0.5)
.param level=0
* reset released and test raised between clock edges
.param trst={4.25 * ts} ttest={8.25 * ts}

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
* bias reference: 10 uA into ibias with 10 MOhm output resistance
ibias vdd ibias 10u
ribias vdd ibias 10meg

* CLOCK
* 100 ps edges through 50 Ohm; pw makes both phases exactly ts/2 between 50 % crossings
vclk clks 0 pulse(0 {vdd} 0 100p 100p {ts/2-100p} {ts})
rclk clks clk 50

* INPUTS
* The normal input rests at VCM while the mux selects the test input.
vin ins 0 {vcm}
rinp ins inp 100
rinn ins inn 100
vtstp tstps 0 {vcm + fs / 2 * level}
vtstn tstns 0 {vcm - fs / 2 * level}
rtstp tstps tstp 100
rtstn tstns tstn 100

* RESET, TEST AND CODES
vrst rsts 0 pwl(0 0 {trst} 0 {trst + 100p} {vdd})
rrst rsts rst_n 1k
vtest tests 0 pwl(0 0 {ttest} 0 {ttest + 100p} {vdd})
rtest tests test 1k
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

* TEST-MODE LOGIC
* The logic is a block of its own outside top/ctdsm.spice, so the bench joins
* logic/testmode.sv in Icarus to the modulator's pins. The input bridges would add 1 ns by default,
* so they take 10 ps and the logic sees the pins' timing.
* d_cosim's delay stands for clock to output. At 10 ps it cut the analog step at
* nearly every output, and a run at ss_cold reported a time reversal in the
* Icarus shim, which voids the run. At 300 ps, about a flop's clock to Q, the
* output rarely needs a cut step.
ain [clk rst_n test up dn] [clk_d rst_n_d test_d up_d dn_d] logic_in
.model logic_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p
alogic [clk_d rst_n_d test_d up_d dn_d] [sdo_d frame_d] testmode_logic
.model testmode_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/testmode/testmode.vvp"] delay=300p
aout [sdo_d frame_d] [sdo_q frame_q] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
* output drivers
rsdoq sdo_q sdo 100
rframeq frame_q frame 100

* LOADS
* up and dn go to the baseband as well as the logic
cup up 0 20f
cdn dn 0 20f
rsdo sdo 0 1meg
csdo sdo 0 20f
rframe frame 0 1meg
cframe frame 0 20f

* The frame ends after about 1,112 clocks, so the run stops at 1,120.
.control
save v(clk) v(sdo) v(frame) v(up) v(dn)
tran 100p 17.5u 0 1n
set wr_singlescale
set wr_vecnames
wrdata testmode.txt v(clk) v(sdo) v(frame) v(up) v(dn)
.endc
.end
