* zcal: replicas and vref of one sample, held at DC while the logic steps their codes
@setup@
.options rshunt=1e10 noopiter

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

* calibration circuits
Xvref vref vdd vss @vref@ cw={cw}
Xreplica pa0 pa1 pa2 pa3 pa4 pa5 pb0 pb1 pb2 pb3 pb4 pb5 na0 na1 na2 na3 na4 na5 nb0 nb1 nb2 nb3 nb4 nb5
+ on sel zero vref rcal node vdd vss @replica@ cw={cw}

* board
Rprec rcal 0 @rprec@
.end
