* dumptail-ctdsm top level

* The loop-filter core, ctdsm_core, is a listed cell of its own (ctdsm_core.spice).

* MODULATOR
* up = (von - vop > vthp - vthn) and dn = (von - vop < vthn - vthp), taken from
* the second comparator's qb. The test-mode logic is a block of its own, so rst_n
* is unused and sdo and frame are undriven here (make testmode joins them).
.subckt ctdsm vdd vss inp inn tstp tstn test clk rst_n vcm vrefp vrefn vthp vthn ibias
+ c2[3] c2[2] c2[1] c2[0] c3[3] c3[2] c3[1] c3[0] band2 up dn sdo frame
xmux inp inn tstp tstn test ap an vdd vss inmux
xcore ap an dacp dacn vop von vcm ibias c2[3] c2[2] c2[1] c2[0] c3[3] c3[2] c3[1] c3[0] band2 vdd vss ctdsm_core
xup von vop vthp vthn clk up upb vdd vss comparator
xdn von vop vthn vthp clk dnb dn vdd vss comparator
xdac up dn clk vrefp vrefn vcm dacp dacn vdd vss dac
.ends
