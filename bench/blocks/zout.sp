* zout: output impedance of one driver side at its cal codes, every group enabled
.include ../../lane/drv.sp
.param vdd=0.7 rscale=1 cscale=1
.param pcal=25 ncal=25

* code bits
.param pb0={pcal-2*floor(pcal/2)} pb1={floor(pcal/2)-2*floor(pcal/4)} pb2={floor(pcal/4)-2*floor(pcal/8)}
.param pb3={floor(pcal/8)-2*floor(pcal/16)} pb4={floor(pcal/16)-2*floor(pcal/32)} pb5={floor(pcal/32)-2*floor(pcal/64)}
.param nb0={ncal-2*floor(ncal/2)} nb1={floor(ncal/2)-2*floor(ncal/4)} nb2={floor(ncal/4)-2*floor(ncal/8)}
.param nb3={floor(ncal/8)-2*floor(ncal/16)} nb4={floor(ncal/16)-2*floor(ncal/32)} nb5={floor(ncal/32)-2*floor(ncal/64)}

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* leg enables in traffic, one set for all three groups
Vpu0 pu0 0 {vdd*(1-pb0)}
Vpu1 pu1 0 {vdd*(1-pb1)}
Vpu2 pu2 0 {vdd*(1-pb2)}
Vpu3 pu3 0 {vdd*(1-pb3)}
Vpu4 pu4 0 {vdd*(1-pb4)}
Vpu5 pu5 0 {vdd*(1-pb5)}
Vpu6 pu6 0 0
Vpd0 pd0 0 {vdd*nb0}
Vpd1 pd1 0 {vdd*nb1}
Vpd2 pd2 0 {vdd*nb2}
Vpd3 pd3 0 {vdd*nb3}
Vpd4 pd4 0 {vdd*nb4}
Vpd5 pd5 0 {vdd*nb5}
Vpd6 pd6 0 {vdd}
Vkeep keep 0 0

* static gates, main and emphasis groups apart
Vmain gmain 0 0
Vemph gemph 0 0

Xdrv gmain gemph gemph gemph gemph gemph gemph gemph gemph
+ pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6
+ pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6
+ pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6
+ keep pad vdd vss drv cw={cw}

* A disabled leg leaves its mid node between two off devices, and the
* operating point fails at ff without a shunt. 1e10 ohm draws under 0.1 nA,
* against 1 uA in the smallest leg.
.options rshunt=1e10

* load about the operating point, where the source steps 4 mA each way to
* move the pad current 2 mA each way against the 50 ohm
Vsense pad load 0
Rload load mid 50
Vmid mid 0 {vdd/2}
Iload load 0 0

.control
op
let supply = v(vdd)
set vsupply = "$&supply"

* Each slope comes from one DC sweep. Separate operating points converge only
* to reltol, which moves the slope by up to half a code.

* all groups high
alter vmain 0
alter vemph 0
dc iload -4m 4m 1m
let last = length(v(pad)) - 1
let zout_high_ohm = -(v(pad)[last] - v(pad)[0])/(i(vsense)[last] - i(vsense)[0])
echo "zout_high_ohm = $&zout_high_ohm"

* all groups low
alter vmain $vsupply
alter vemph $vsupply
dc iload -4m 4m 1m
let last = length(v(pad)) - 1
let zout_low_ohm = -(v(pad)[last] - v(pad)[0])/(i(vsense)[last] - i(vsense)[0])
echo "zout_low_ohm = $&zout_low_ohm"
let pad_step_ma = 1e3*(i(vsense)[last] - i(vsense)[0])
echo "pad_step_ma = $&pad_step_ma"

* main high, emphasis low, 32 against 30 units
alter vmain 0
alter vemph $vsupply
alter iload 0
op
let shoot_through_ma = 1e3*i(vss)
echo "shoot_through_ma = $&shoot_through_ma"
.endc
.end
