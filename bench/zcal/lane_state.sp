* zcal: both driver sides held in the lane's steady high or steady low, unit gates at the predriver's levels
@setup@
.options rshunt=1e10 noopiter klu

* supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* unit gates, set by the bench to one steady state
* In both states every rise unit holds side P low and side N high, and every fall unit the opposite,
* whatever its code bit, because the predriver forms the pulses from m and md and both are steady.
Vgpm gpm 0 0
Vgnm gnm 0 {vdd}
Vgpr gpr 0 {vdd}
Vgpf gpf 0 0
Vgnr gnr 0 0
Vgnf gnf 0 {vdd}

* leg enables of every group, as the predriver sets them with every group on, set by the bench
Vpu0 pu0 0 0
Vpu1 pu1 0 0
Vpu2 pu2 0 0
Vpu3 pu3 0 0
Vpu4 pu4 0 0
Vpu5 pu5 0 0
Vpu6 pu6 0 0
Vpd0 pd0 0 0
Vpd1 pd1 0 0
Vpd2 pd2 0 0
Vpd3 pd3 0 0
Vpd4 pd4 0 0
Vpd5 pd5 0 0
Vpd6 pd6 0 {vdd}
Vkeep keep 0 0

* sides
Xsidep gpm gpr gpr gpr gpr gpf gpf gpf gpf
+ pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6
+ pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6
+ pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6
+ keep padp vdd vss @sidep@ cw={cw}
Xsiden gnm gnr gnr gnr gnr gnf gnf gnf gnf
+ pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6
+ pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6
+ pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6
+ keep padn vdd vss @siden@ cw={cw}

* far end at DC
* Over a few bits the bias inductors hold their current and the module capacitors their charge, so
* the pads see the junction's 50 ohm in series with the capacitors' mean charge. The bench finds the
* loop current with that charge at zero and opens the loop (1e12 ohm) for the sweeps.
Rjunction padp padn 50

* loads, a current source each, swept by the bench about the lane's own pad current
Iloadp padp 0 0
Iloadn padn 0 0
.end
