* drv: one driver side, nine scaled units and the idle keeper
.subckt drv gm gr0 gr1 gr2 gr3 gf0 gf1 gf2 gf3 pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6 keep pad vdd vss cw=0.15f

* main and emphasis groups
Xmain gm pad pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6 vdd vss unit k=32 cw={cw}
Xrise0 gr0 pad pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6 vdd vss unit k=1 cw={cw}
Xrise1 gr1 pad pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6 vdd vss unit k=2 cw={cw}
Xrise2 gr2 pad pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6 vdd vss unit k=4 cw={cw}
Xrise3 gr3 pad pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6 vdd vss unit k=8 cw={cw}
Xfall0 gf0 pad pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6 vdd vss unit k=1 cw={cw}
Xfall1 gf1 pad pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6 vdd vss unit k=2 cw={cw}
Xfall2 gf2 pad pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6 vdd vss unit k=4 cw={cw}
Xfall3 gf3 pad pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6 vdd vss unit k=8 cw={cw}

* keeper enable
Nkeepbp keepb keep vdd vdd pmos_rvt l=20n nfin=1 $ static gate, smallest device
Nkeepbn keepb keep vss vss nmos_rvt l=20n nfin=1 $ static gate, smallest device

* idle keeper
Nkeepup keepup keepb vdd vdd pmos_rvt l=20n nfin=4 $ a fifth of the branch, balances the nmos
Rkeepup keepup pad {10k*rscale} $ with the pull-down 6 kohm at vdd/2, 1.2 us on 200 pF
Nkeepdn keepdn keep vss vss nmos_rvt l=20n nfin=3 $ a fifth of the branch, balances the pmos
Rkeepdn keepdn pad {10k*rscale} $ equal to the pull-up so the pad idles at vdd/2

* wire load
Cw_keepb keepb vss {cw*cscale} $ wire estimate
Cw_keepup keepup vss {cw*cscale} $ wire estimate
Cw_keepdn keepdn vss {cw*cscale} $ wire estimate
Cw_pad pad vss {cw*cscale} $ wire estimate
.ends drv
