* ckbuf: four-phase 4 GHz clock buffer

* one phase, two inverters
.subckt ckbuf_chain in out vdd vss cw=0.15f
Nn1 mid in vss vss nmos_rvt l=20n nfin=3 $ light load on the kit x4 source
Np1 mid in vdd vdd pmos_rvt l=20n nfin=5 $ strong pull-up trims the 2.4 ps duty error of the source
Nn2 out mid vss vss nmos_rvt l=20n nfin=13 $ about 5 fF of branch and flop gates, 10 ps edges
Np2 out mid vdd vdd pmos_rvt l=20n nfin=14 $ with the first stage, 50 % duty at the output
Cw_mid mid vss {cw*cscale}
Cw_out out vss {cw*cscale}
.ends ckbuf_chain

.subckt ckbuf ck0 ck90 ck180 ck270 k0 k90 k180 k270 vdd vss cw=0.15f
X0 ck0 k0 vdd vss ckbuf_chain cw={cw}
X90 ck90 k90 vdd vss ckbuf_chain cw={cw}
X180 ck180 k180 vdd vss ckbuf_chain cw={cw}
X270 ck270 k270 vdd vss ckbuf_chain cw={cw}
.ends ckbuf
