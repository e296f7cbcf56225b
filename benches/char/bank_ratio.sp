bank characterisation: C2/C3 of the extracted banks at every code, 1 MHz
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8 code=0
.include build/extracted/bank_c3.spice
.include build/extracted/bank_c2.spice

.param b3 = {floor(code / 8)}
.param b2 = {floor(code / 4) - 2 * floor(code / 8)}
.param b1 = {floor(code / 2) - 2 * floor(code / 4)}
.param b0 = {code - 2 * floor(code / 2)}

* SUPPLY, VCM AND CODES
vdd vdd 0 {vdd}
vcm vcm 0 0.9
vcode3 k3 0 {b3 * vdd}
vcode2 k2 0 {b2 * vdd}
vcode1 k1 0 {b1 * vdd}
vcode0 k0 0 {b0 * vdd}
vband band2 0 0

* C3: vop driven, vgp held at VCM through a 0 V source that reads the current
vdrive3 vo3p 0 dc 0.9 ac 1
vhold3n vo3n 0 dc 0.9
vsense3 vcm g3p 0
vhold3 vcm g3n 0
xc3 g3p g3n vo3p vo3n k3 k2 k1 k0 band2 vcm vdd 0 bank_c3

* C2: von driven (the p half's crossed output), vxp held the same way
vdrive2 vo2n 0 dc 0.9 ac 1
vhold2p vo2p 0 dc 0.9
vsense2 vcm x2p 0
vhold2 vcm x2n 0
xc2 x2p x2n vo2p vo2n k3 k2 k1 k0 band2 vcm vdd 0 bank_c2

.control
foreach code_now 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code_now
  reset
  ac lin 1 1meg 1meg
  let c3_ff = 1e15 * mag(i(vsense3)) / (2 * pi * 1e6)
  let c2_ff = 1e15 * mag(i(vsense2)) / (2 * pi * 1e6)
  let ratio = c2_ff / c3_ff
  echo "code $code_now c3_ff $&c3_ff c2_ff $&c2_ff ratio $&ratio"
  destroy all
end
.endc
.end
