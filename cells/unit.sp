* unit: series-terminated driver slice with base and 6-bit cal legs
.subckt unit in out pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6 vdd vss k=1 cw=0.15f

* Every leg is sized for its binary share of slope conductance at tt with vdd/4
* across it, the operating point of the impedance bench. Leg 6 is the base leg.

* pull-up legs
Nupdata6 upmid6 in vdd vdd pmos_rvt l=20n nfin={k*8} $ switch near a quarter of the leg, light data gate
Nupen6 upleg6 pu6 upmid6 vdd pmos_rvt l=20n nfin={k*16} $ twice the data fins, its gate is static
Rup6 upleg6 out {4.58k*rscale/k} $ leg 6.2 kohm at tt, 26 % of it in the switch
Nupdata5 upmid5 in vdd vdd pmos_rvt l=20n nfin={k*10} $ switch near a quarter of the leg, light data gate
Nupen5 upleg5 pu5 upmid5 vdd pmos_rvt l=20n nfin={k*20} $ twice the data fins, its gate is static
Rup5 upleg5 out {3.58k*rscale/k} $ leg 4.88 kohm (32 LSB) at tt, 27 % of it in the switch
Nupdata4 upmid4 in vdd vdd pmos_rvt l=20n nfin={k*5} $ switch near a quarter of the leg, light data gate
Nupen4 upleg4 pu4 upmid4 vdd pmos_rvt l=20n nfin={k*10} $ twice the data fins, its gate is static
Rup4 upleg4 out {7.16k*rscale/k} $ leg 9.77 kohm (16 LSB) at tt, 27 % of it in the switch
Nupdata3 upmid3 in vdd vdd pmos_rvt l=20n nfin={k*3} $ switch near a quarter of the leg, light data gate
Nupen3 upleg3 pu3 upmid3 vdd pmos_rvt l=20n nfin={k*6} $ twice the data fins, its gate is static
Rup3 upleg3 out {15.3k*rscale/k} $ leg 19.5 kohm (8 LSB) at tt, 22 % of it in the switch
Nupdata2 upmid2 in vdd vdd pmos_rvt l=20n nfin={k*2} $ two fins keep the switch near a fifth of the leg
Nupen2 upleg2 pu2 upmid2 vdd pmos_rvt l=20n nfin={k*2} $ same as the data device
Rup2 upleg2 out {30.5k*rscale/k} $ leg 39.1 kohm (4 LSB) at tt, 22 % of it in the switch
Nupdata1 upmid1 in vdd vdd pmos_rvt l=20n nfin={k*1} $ one fin is the floor
Nupen1 upleg1 pu1 upmid1 vdd pmos_rvt l=20n nfin={k*1} $ one fin is the floor
Rup1 upleg1 out {61.1k*rscale/k} $ leg 78.1 kohm (2 LSB) at tt, 22 % of it in the switch
Nupdata0 upmid0 in vdd vdd pmos_rvt l=20n nfin={k*1} $ one fin is the floor
Nupen0 upleg0 pu0 upmid0 vdd pmos_rvt l=20n nfin={k*1} $ one fin is the floor
Rup0 upleg0 out {139.8k*rscale/k} $ leg 156 kohm (1 LSB) at tt, 11 % of it in the switch

* pull-down legs
Ndndata6 dnmid6 in vss vss nmos_rvt l=20n nfin={k*6} $ switch near a quarter of the leg, light data gate
Ndnen6 dnleg6 pd6 dnmid6 vss nmos_rvt l=20n nfin={k*12} $ twice the data fins, its gate is static
Rdn6 dnleg6 out {4.66k*rscale/k} $ leg 6.2 kohm at tt, 25 % of it in the switch
Ndndata5 dnmid5 in vss vss nmos_rvt l=20n nfin={k*7} $ switch near a quarter of the leg, light data gate
Ndnen5 dnleg5 pd5 dnmid5 vss nmos_rvt l=20n nfin={k*14} $ twice the data fins, its gate is static
Rdn5 dnleg5 out {3.55k*rscale/k} $ leg 4.88 kohm (32 LSB) at tt, 27 % of it in the switch
Ndndata4 dnmid4 in vss vss nmos_rvt l=20n nfin={k*4} $ switch near a quarter of the leg, light data gate
Ndnen4 dnleg4 pd4 dnmid4 vss nmos_rvt l=20n nfin={k*8} $ twice the data fins, its gate is static
Rdn4 dnleg4 out {7.46k*rscale/k} $ leg 9.77 kohm (16 LSB) at tt, 24 % of it in the switch
Ndndata3 dnmid3 in vss vss nmos_rvt l=20n nfin={k*2} $ switch near a quarter of the leg, light data gate
Ndnen3 dnleg3 pd3 dnmid3 vss nmos_rvt l=20n nfin={k*4} $ twice the data fins, its gate is static
Rdn3 dnleg3 out {14.9k*rscale/k} $ leg 19.5 kohm (8 LSB) at tt, 24 % of it in the switch
Ndndata2 dnmid2 in vss vss nmos_rvt l=20n nfin={k*1} $ switch near a quarter of the leg, light data gate
Ndnen2 dnleg2 pd2 dnmid2 vss nmos_rvt l=20n nfin={k*2} $ twice the data fins, its gate is static
Rdn2 dnleg2 out {29.8k*rscale/k} $ leg 39.1 kohm (4 LSB) at tt, 24 % of it in the switch
Ndndata1 dnmid1 in vss vss nmos_rvt l=20n nfin={k*1} $ one fin is the floor
Ndnen1 dnleg1 pd1 dnmid1 vss nmos_rvt l=20n nfin={k*1} $ one fin is the floor
Rdn1 dnleg1 out {66.1k*rscale/k} $ leg 78.1 kohm (2 LSB) at tt, 15 % of it in the switch
Ndndata0 dnmid0 in vss vss nmos_rvt l=20n nfin={k*1} $ one fin is the floor
Ndnen0 dnleg0 pd0 dnmid0 vss nmos_rvt l=20n nfin={k*1} $ one fin is the floor
Rdn0 dnleg0 out {144.4k*rscale/k} $ leg 156 kohm (1 LSB) at tt, 8 % of it in the switch

* wire load
Cw_upmid6 upmid6 vss {cw*cscale} $ wire estimate
Cw_upleg6 upleg6 vss {cw*cscale} $ wire estimate
Cw_upmid5 upmid5 vss {cw*cscale} $ wire estimate
Cw_upleg5 upleg5 vss {cw*cscale} $ wire estimate
Cw_upmid4 upmid4 vss {cw*cscale} $ wire estimate
Cw_upleg4 upleg4 vss {cw*cscale} $ wire estimate
Cw_upmid3 upmid3 vss {cw*cscale} $ wire estimate
Cw_upleg3 upleg3 vss {cw*cscale} $ wire estimate
Cw_upmid2 upmid2 vss {cw*cscale} $ wire estimate
Cw_upleg2 upleg2 vss {cw*cscale} $ wire estimate
Cw_upmid1 upmid1 vss {cw*cscale} $ wire estimate
Cw_upleg1 upleg1 vss {cw*cscale} $ wire estimate
Cw_upmid0 upmid0 vss {cw*cscale} $ wire estimate
Cw_upleg0 upleg0 vss {cw*cscale} $ wire estimate
Cw_dnmid6 dnmid6 vss {cw*cscale} $ wire estimate
Cw_dnleg6 dnleg6 vss {cw*cscale} $ wire estimate
Cw_dnmid5 dnmid5 vss {cw*cscale} $ wire estimate
Cw_dnleg5 dnleg5 vss {cw*cscale} $ wire estimate
Cw_dnmid4 dnmid4 vss {cw*cscale} $ wire estimate
Cw_dnleg4 dnleg4 vss {cw*cscale} $ wire estimate
Cw_dnmid3 dnmid3 vss {cw*cscale} $ wire estimate
Cw_dnleg3 dnleg3 vss {cw*cscale} $ wire estimate
Cw_dnmid2 dnmid2 vss {cw*cscale} $ wire estimate
Cw_dnleg2 dnleg2 vss {cw*cscale} $ wire estimate
Cw_dnmid1 dnmid1 vss {cw*cscale} $ wire estimate
Cw_dnleg1 dnleg1 vss {cw*cscale} $ wire estimate
Cw_dnmid0 dnmid0 vss {cw*cscale} $ wire estimate
Cw_dnleg0 dnleg0 vss {cw*cscale} $ wire estimate
Cw_out out vss {cw*cscale} $ wire estimate
.ends unit
