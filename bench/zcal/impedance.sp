* zcal: both driver sides at the found codes
@setup@
.options rshunt=1e10 noopiter
.param pcal=@pcal@ ncal=@ncal@
.func bit(code, index) {floor(code/pow(2, index)) - 2*floor(code/pow(2, index + 1))}

* supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* leg enables of the sides, one set for all three groups
Vpu0 pu0 0 {vdd*(1 - bit(pcal, 0))}
Vpu1 pu1 0 {vdd*(1 - bit(pcal, 1))}
Vpu2 pu2 0 {vdd*(1 - bit(pcal, 2))}
Vpu3 pu3 0 {vdd*(1 - bit(pcal, 3))}
Vpu4 pu4 0 {vdd*(1 - bit(pcal, 4))}
Vpu5 pu5 0 {vdd*(1 - bit(pcal, 5))}
Vpu6 pu6 0 0
Vpd0 pd0 0 {vdd*bit(ncal, 0)}
Vpd1 pd1 0 {vdd*bit(ncal, 1)}
Vpd2 pd2 0 {vdd*bit(ncal, 2)}
Vpd3 pd3 0 {vdd*bit(ncal, 3)}
Vpd4 pd4 0 {vdd*bit(ncal, 4)}
Vpd5 pd5 0 {vdd*bit(ncal, 5)}
Vpd6 pd6 0 {vdd}
Vkeep keep 0 0
Vgate gate 0 0

* sides
Xsidep gate gate gate gate gate gate gate gate gate
+ pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6
+ pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6
+ pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6
+ keep padp vdd vss @sidep@
Xsiden gate gate gate gate gate gate gate gate gate
+ pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6
+ pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6
+ pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6
+ keep padn vdd vss @siden@

* loads, a current source each, swept about the operating point
Iloadp padp 0 0
Iloadn padn 0 0

.control
set wr_singlescale
set wr_vecnames

* Each slope comes from one sweep, because separate operating points converge only to reltol.
* steady high, load drawn out of the pads
alter vgate 0
dc iloadp @high_from@ @high_to@ 2m
wrdata @folder@/zout_p_high.txt v(padp)
dc iloadn @high_from@ @high_to@ 2m
wrdata @folder@/zout_n_high.txt v(padn)

* steady low, load pushed into the pads
alter vgate @vdd@
dc iloadp @low_from@ @low_to@ 2m
wrdata @folder@/zout_p_low.txt v(padp)
dc iloadn @low_from@ @low_to@ 2m
wrdata @folder@/zout_n_low.txt v(padn)

.endc
.end
