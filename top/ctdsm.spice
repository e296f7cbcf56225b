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
* ESTIMATED WIRE LOADS
* Metal2 and metal3 at about 0.1 fF/um over route lengths estimated until the top
* level is drawn. Wiring inside each block is in the block's own netlist.
cwire_ap ap vss 10f         ; 100 um, mux to the core's input resistors
cwire_an an vss 10f
cwire_vop vop vss 8f        ; 80 um, opamp outputs to both comparators
cwire_von von vss 8f
cwire_up up vss 5f          ; 50 um, comparator to the DAC and the output pin
cwire_dn dn vss 5f
cwire_dacp dacp vss 10f     ; 100 um, DAC across the core to its resistor arrays
cwire_dacn dacn vss 10f
cwire_clk clk vss 15f       ; 150 um, clock pin to both comparators and the DAC
.ends
