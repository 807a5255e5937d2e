* zcal: both driver sides with every unit driving the same way, at the codes the bench sets
@setup@
.options rshunt=1e10 noopiter klu

* supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* leg enables of the sides, one set for all three groups, set by the bench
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
Vgate gate 0 0

* sides
Xsidep gate gate gate gate gate gate gate gate gate
+ pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6
+ pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6
+ pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6
+ keep padp vdd vss @sidep@ cw={cw}
Xsiden gate gate gate gate gate gate gate gate gate
+ pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6
+ pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6
+ pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6
+ keep padn vdd vss @siden@ cw={cw}

* loads, a current source each, swept by the bench about the operating point
Iloadp padp 0 0
Iloadn padn 0 0
.end
