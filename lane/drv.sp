* drv: one driver side, nine scaled units in three enable groups, and the idle keeper
.subckt drv gm gr0 gr1 gr2 gr3 gf0 gf1 gf2 gf3
+ pum0 pum1 pum2 pum3 pum4 pum5 pum6 pdm0 pdm1 pdm2 pdm3 pdm4 pdm5 pdm6
+ pur0 pur1 pur2 pur3 pur4 pur5 pur6 pdr0 pdr1 pdr2 pdr3 pdr4 pdr5 pdr6
+ puf0 puf1 puf2 puf3 puf4 puf5 puf6 pdf0 pdf1 pdf2 pdf3 pdf4 pdf5 pdf6
+ keep pad vdd vss cw=0.15f

* main group
Xmain gm pad pum0 pum1 pum2 pum3 pum4 pum5 pum6 pdm0 pdm1 pdm2 pdm3 pdm4 pdm5 pdm6 vdd vss unit k=32 cw={cw}

* rise group
Xrise0 gr0 pad pur0 pur1 pur2 pur3 pur4 pur5 pur6 pdr0 pdr1 pdr2 pdr3 pdr4 pdr5 pdr6 vdd vss unit k=1 cw={cw}
Xrise1 gr1 pad pur0 pur1 pur2 pur3 pur4 pur5 pur6 pdr0 pdr1 pdr2 pdr3 pdr4 pdr5 pdr6 vdd vss unit k=2 cw={cw}
Xrise2 gr2 pad pur0 pur1 pur2 pur3 pur4 pur5 pur6 pdr0 pdr1 pdr2 pdr3 pdr4 pdr5 pdr6 vdd vss unit k=4 cw={cw}
Xrise3 gr3 pad pur0 pur1 pur2 pur3 pur4 pur5 pur6 pdr0 pdr1 pdr2 pdr3 pdr4 pdr5 pdr6 vdd vss unit k=8 cw={cw}

* fall group
Xfall0 gf0 pad puf0 puf1 puf2 puf3 puf4 puf5 puf6 pdf0 pdf1 pdf2 pdf3 pdf4 pdf5 pdf6 vdd vss unit k=1 cw={cw}
Xfall1 gf1 pad puf0 puf1 puf2 puf3 puf4 puf5 puf6 pdf0 pdf1 pdf2 pdf3 pdf4 pdf5 pdf6 vdd vss unit k=2 cw={cw}
Xfall2 gf2 pad puf0 puf1 puf2 puf3 puf4 puf5 puf6 pdf0 pdf1 pdf2 pdf3 pdf4 pdf5 pdf6 vdd vss unit k=4 cw={cw}
Xfall3 gf3 pad puf0 puf1 puf2 puf3 puf4 puf5 puf6 pdf0 pdf1 pdf2 pdf3 pdf4 pdf5 pdf6 vdd vss unit k=8 cw={cw}

* idle keeper
Xkeeper keep pad vdd vss keeper cw={cw}

Cw_pad pad vss {cw*cscale} $ wire estimate
.ends drv
