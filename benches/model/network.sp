* dumptail-ctdsm model characterisation: passive network, driven at vg, vo, the input pin and the DAC outputs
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
vtst tsts 0 {vcm}
rtstp tsts tstp 1k
rtstn tsts tstn 1k
vtest tests 0 0
rtest tests test 1k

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

* MODULATOR WITH BOTH JOINTS CLOSED IN THE DECK
xmux inp inn tstp tstn test ap an vdd 0 inmux
xcore ap an vgp vgn vgp vgn dacp dacn vop von cmfb cmfb vcm ibias
+ c2_3 c2_2 c2_1 c2_0 c3_3 c3_2 c3_1 c3_0 band2 vdd 0 ctdsm_core_open
xup von vop vthp vthn clk up upb vdd 0 comparator
xdn von vop vthn vthp clk dnb dn vdd 0 comparator
xdac up dn clk vrefp vrefn vcm dacp dacn vdd 0 dac
cup up 0 20f
cdn dn 0 20f

* DRIVES AT VG AND VO
* Each drive reaches its node through 1 Ohm and 1 mF, so the DC loop and its
* operating point are untouched while the node is held at AC.
vdrvgp dgp 0 dc 0 ac 0
rdrvgp dgp dgp1 1
cdrvgp dgp1 vgp 1m
vdrvgn dgn 0 dc 0 ac 0
rdrvgn dgn dgn1 1
cdrvgn dgn1 vgn 1m
vdrvop dop 0 dc 0 ac 0
rdrvop dop dop1 1
cdrvop dop1 vop 1m
vdrvon don 0 dc 0 ac 0
rdrvon don don1 1
cdrvon don1 von 1m

* DRIVE AT THE DAC OUTPUTS
* Held at AC ground in the other runs, so the Rdac line ends at a known voltage
vdrdp ddp 0 dc 0 ac 0
rdrdp ddp ddp1 1
cdrdp ddp1 dacp 1m
vdrdn ddn 0 dc 0 ac 0
rdrdn ddn ddn1 1
cdrdn ddn1 dacn 1m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(vgp) v(vgn) v(xcore.vxp) v(xcore.vxn) v(vop) v(von) i(vdrvgp) i(vdrvgn) i(vdrvop) i(vdrvon) i(vinp) i(vinn) v(dacp) v(dacn)

* drive at vg
alter vdrvgp acmag = 0.5
alter vdrvgn acmag = 0.5
alter vdrvgn acphase = 180
ac dec 10 10k 100meg
wrdata network_vg.txt v(inp) v(inn) v(vgp) v(vgn) v(xcore.vxp) v(xcore.vxn) v(vop) v(von) i(vdrvgp) i(vdrvgn) i(vinp) i(vinn) v(dacp) v(dacn)
destroy all

* drive at vo
alter vdrvgp acmag = 0
alter vdrvgn acmag = 0
alter vdrvop acmag = 0.5
alter vdrvon acmag = 0.5
alter vdrvon acphase = 180
ac dec 10 10k 100meg
wrdata network_vo.txt v(inp) v(inn) v(vgp) v(vgn) v(xcore.vxp) v(xcore.vxn) v(vop) v(von) i(vdrvgp) i(vdrvgn) i(vinp) i(vinn) v(dacp) v(dacn)
destroy all

* drive at the input pin
alter vdrvop acmag = 0
alter vdrvon acmag = 0
alter vinp acmag = 0.5
alter vinn acmag = 0.5
alter vinn acphase = 180
ac dec 10 10k 100meg
wrdata network_in.txt v(inp) v(inn) v(vgp) v(vgn) v(xcore.vxp) v(xcore.vxn) v(vop) v(von) i(vdrvgp) i(vdrvgn) i(vinp) i(vinn) v(dacp) v(dacn)
destroy all

* drive at the DAC outputs
alter vinp acmag = 0
alter vinn acmag = 0
alter vdrdp acmag = 0.5
alter vdrdn acmag = 0.5
alter vdrdn acphase = 180
ac dec 10 10k 100meg
wrdata network_dac.txt v(inp) v(inn) v(vgp) v(vgn) v(xcore.vxp) v(xcore.vxn) v(vop) v(von) i(vdrvgp) i(vdrvgn) i(vinp) i(vinn) v(dacp) v(dacn)
.endc
.end
