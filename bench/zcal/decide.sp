* zcal: one comparator decision of one sample, on the replicas and vref themselves
@setup@
.options rshunt=1e10 method=gear noopiter

* supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* controls, stepped by the bench
Vpa0 pa0 0 0
Vpa1 pa1 0 0
Vpa2 pa2 0 0
Vpa3 pa3 0 0
Vpa4 pa4 0 0
Vpa5 pa5 0 0
Vpb0 pb0 0 0
Vpb1 pb1 0 0
Vpb2 pb2 0 0
Vpb3 pb3 0 0
Vpb4 pb4 0 0
Vpb5 pb5 0 0
Vna0 na0 0 0
Vna1 na1 0 0
Vna2 na2 0 0
Vna3 na3 0 0
Vna4 na4 0 0
Vna5 na5 0 0
Vnb0 nb0 0 0
Vnb1 nb1 0 0
Vnb2 nb2 0 0
Vnb3 nb3 0 0
Vnb4 nb4 0 0
Vnb5 nb5 0 0
Von on 0 {vdd}
Vsel sel 0 0
Vzero zero 0 0
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 0
Vth th 0 0
Vswap swap 0 0
Vclk clk 0 pulse(0 {vdd} @clock_delay@ 20p 20p 2n 4n)

* calibration circuits
* The comparator's kickback reaches rcal, rint and vref through the replica's own input select and
* their own loads. It settles between decisions in the logic's settle time, so every decision
* starts from the DC levels.
Xvref vref vdd vss @vref@ cw={cw}
Xreplica pa0 pa1 pa2 pa3 pa4 pa5 pb0 pb1 pb2 pb3 pb4 pb5 na0 na1 na2 na3 na4 na5 nb0 nb1 nb2 nb3 nb4 nb5
+ on sel zero vref rcal node vdd vss @replica@ cw={cw}

* board
Rprec rcal 0 @rprec@

* The bench's search for the offset left after the trim moves inn from vref. It stays at 0 V in
* every decision of the calibration.
Vshift inn vref 0

Xcmp node inn clk swap t0 t1 t2 t3 t4 t5 th out vdd vss @cmp@ cw={cw}
.end
