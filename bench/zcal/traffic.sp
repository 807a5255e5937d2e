* zcal: both driver sides behind the predriver, held in the lane's steady high or steady low
@setup@
@options@

* supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* main level and its delayed copy, set by the bench to one steady state
Vm m 0 0
Vmb mb 0 {vdd}
Vmd md 0 0
Vmdb mdb 0 {vdd}

* registers: every group on, the trained emphasis codes and the cal codes, set by the bench
Von on 0 {vdd}
Vrise0 rise0 0 0
Vrise1 rise1 0 0
Vrise2 rise2 0 0
Vrise3 rise3 0 0
Vfall0 fall0 0 0
Vfall1 fall1 0 0
Vfall2 fall2 0 0
Vfall3 fall3 0 0
Vpcal0 pcal0 0 0
Vpcal1 pcal1 0 0
Vpcal2 pcal2 0 0
Vpcal3 pcal3 0 0
Vpcal4 pcal4 0 0
Vpcal5 pcal5 0 0
Vncal0 ncal0 0 0
Vncal1 ncal1 0 0
Vncal2 ncal2 0 0
Vncal3 ncal3 0 0
Vncal4 ncal4 0 0
Vncal5 ncal5 0 0

* predriver and sides, wired as in the lane
Xpredrv m mb md mdb rise0 rise1 rise2 rise3 fall0 fall1 fall2 fall3 on on on
+ pcal0 pcal1 pcal2 pcal3 pcal4 pcal5 ncal0 ncal1 ncal2 ncal3 ncal4 ncal5
+ gpm gpr0 gpr1 gpr2 gpr3 gpf0 gpf1 gpf2 gpf3 gnm gnr0 gnr1 gnr2 gnr3 gnf0 gnf1 gnf2 gnf3
+ pum0 pum1 pum2 pum3 pum4 pum5 pum6 pdm0 pdm1 pdm2 pdm3 pdm4 pdm5 pdm6
+ pur0 pur1 pur2 pur3 pur4 pur5 pur6 pdr0 pdr1 pdr2 pdr3 pdr4 pdr5 pdr6
+ puf0 puf1 puf2 puf3 puf4 puf5 puf6 pdf0 pdf1 pdf2 pdf3 pdf4 pdf5 pdf6
+ keep vdd vss @predrv@ cw={cw}
Xsidep gpm gpr0 gpr1 gpr2 gpr3 gpf0 gpf1 gpf2 gpf3
+ pum0 pum1 pum2 pum3 pum4 pum5 pum6 pdm0 pdm1 pdm2 pdm3 pdm4 pdm5 pdm6
+ pur0 pur1 pur2 pur3 pur4 pur5 pur6 pdr0 pdr1 pdr2 pdr3 pdr4 pdr5 pdr6
+ puf0 puf1 puf2 puf3 puf4 puf5 puf6 pdf0 pdf1 pdf2 pdf3 pdf4 pdf5 pdf6
+ keep padp vdd vss @sidep@ cw={cw}
Xsiden gnm gnr0 gnr1 gnr2 gnr3 gnf0 gnf1 gnf2 gnf3
+ pum0 pum1 pum2 pum3 pum4 pum5 pum6 pdm0 pdm1 pdm2 pdm3 pdm4 pdm5 pdm6
+ pur0 pur1 pur2 pur3 pur4 pur5 pur6 pdr0 pdr1 pdr2 pdr3 pdr4 pdr5 pdr6
+ puf0 puf1 puf2 puf3 puf4 puf5 puf6 pdf0 pdf1 pdf2 pdf3 pdf4 pdf5 pdf6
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
