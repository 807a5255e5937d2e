* fit: slope conductance of one k=1 unit against the cal code
@setup@

* code bits
.param code=0
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vmid mid 0 {vdd/2}

* leg enables, pull-up active low, leg 6 the base leg
Vpu0 pu0 0 {vdd*(1-b0)}
Vpu1 pu1 0 {vdd*(1-b1)}
Vpu2 pu2 0 {vdd*(1-b2)}
Vpu3 pu3 0 {vdd*(1-b3)}
Vpu4 pu4 0 {vdd*(1-b4)}
Vpu5 pu5 0 {vdd*(1-b5)}
Vpu6 pu6 0 0
Vpd0 pd0 0 {vdd*b0}
Vpd1 pd1 0 {vdd*b1}
Vpd2 pd2 0 {vdd*b2}
Vpd3 pd3 0 {vdd*b3}
Vpd4 pd4 0 {vdd*b4}
Vpd5 pd5 0 {vdd*b5}
Vpd6 pd6 0 {vdd}

* one unit driving high, one driving low
Xpullup vss outup pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6 vdd vss unit k=1 cw={cw}
Xpulldown vdd outdn pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6 vdd vss unit k=1 cw={cw}

* A unit is a 62nd of a side, so the side's 50 ohm to mid-supply becomes 3100 ohm and the
* impedance bench's 4 mA current step becomes 64.5 uA.
Vsenseup outup loadup 0
Rloadup loadup mid 3100
Iup loadup 0 0
Vsensedn outdn loaddn 0
Rloaddn loaddn mid 3100
Idn loaddn 0 0

* Disabled legs leave their mid nodes between two off devices, and the operating point
* can fail at ff without a shunt. 1e10 ohm draws under 0.1 nA.
.options rshunt=1e10

* Source stepping alone finds each operating point in a fraction of the iterations that the
* direct start and gmin stepping take.
.options klu noopiter gminsteps=0

.control
foreach code @codes@
  alterparam code = $code
  reset

* Each slope comes from the two ends of one sweep, because separate operating points
* converge only to reltol.
  dc iup -64.5u 64.5u 129u
  let g = (i(vsenseup)[1] - i(vsenseup)[0])/(v(outup)[0] - v(outup)[1])
  echo "g_pu_$code = $&g"
  dc idn -64.5u 64.5u 129u
  let g = (i(vsensedn)[1] - i(vsensedn)[0])/(v(outdn)[0] - v(outdn)[1])
  echo "g_pd_$code = $&g"
end
.endc
.end
