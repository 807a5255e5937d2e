* div2: 4 GHz to 2 GHz divider with power-on reset

* true single-phase flop, q = !d at the rising clock
.subckt div2_tspc d ck q vdd vss cw=0.15f
Np1 s1 d vdd vdd pmos_rvt l=20n nfin=2 $ stage 1 pull-up, two in series
Np2 x ck s1 vdd pmos_rvt l=20n nfin=2 $ clock device, same fins as the mux41 flop clocks
Nn1 x d vss vss nmos_rvt l=20n nfin=1 $ stage 1 pull-down, single device
Np3 y ck vdd vdd pmos_rvt l=20n nfin=2 $ precharge while the clock is low
Nn2 y x s2 vss nmos_rvt l=20n nfin=2 $ evaluate, two in series
Nn3 s2 ck vss vss nmos_rvt l=20n nfin=2 $ clock device, same fins as the mux41 flop clocks
Np4 q y vdd vdd pmos_rvt l=20n nfin=2 $ output pull-up
Nn4 q ck s3 vss nmos_rvt l=20n nfin=2 $ clock device, same fins as the mux41 flop clocks
Nn5 s3 y vss vss nmos_rvt l=20n nfin=2 $ output pull-down, two in series
Cw_s1 s1 vss {cw*cscale}
Cw_x x vss {cw*cscale}
Cw_y y vss {cw*cscale}
Cw_s2 s2 vss {cw*cscale}
Cw_s3 s3 vss {cw*cscale}
Cw_q q vss {cw*cscale}
.ends div2_tspc

.subckt div2 k0 k180 por ck2 ck2b ckw vdd vss cw=0.15f

* reset synchroniser
Xsync1 por k0 porb1 vdd vss div2_tspc cw={cw}
Xsync2 porb1 k0 rst vdd vss div2_tspc cw={cw}
Nrn rstb rst vss vss nmos_rvt l=20n nfin=1 $ static reset, minimum size
Nrp rstb rst vdd vdd pmos_rvt l=20n nfin=1 $ static reset, minimum size

* toggle flop
* Reset enters through d (d = o | rst), never as a clear, so ck2 first rises cleanly on the
* third k0 edge after por falls. Held in reset, o stays low and the flop never glitches.
Xdiv d k0 o vdd vss div2_tspc cw={cw}
Nln1 d ob s4 vss nmos_rvt l=20n nfin=1 $ loop NAND, 250 ps of slack
Nln2 s4 rstb vss vss nmos_rvt l=20n nfin=1 $ loop NAND, 250 ps of slack
Nlp1 d ob vdd vdd pmos_rvt l=20n nfin=1 $ loop NAND, 250 ps of slack
Nlp2 d rstb vdd vdd pmos_rvt l=20n nfin=1 $ loop NAND, 250 ps of slack

* true path o -> ob -> ck2
Na1n ob o vss vss nmos_rvt l=20n nfin=2 $ drives the ck2 stage, the loop NAND and the trim pair
Na1p ob o vdd vdd pmos_rvt l=20n nfin=3 $ 1.3x the nmos for equal edges
Na2n ck2 ob vss vss nmos_rvt l=20n nfin=4 $ four lm21 clock gates and the lane wire
Na2p ck2 ob vdd vdd pmos_rvt l=20n nfin=5 $ 1.3x the nmos for equal edges

* complement path o -> pass gate -> ot -> ck2b
Ntgn ot vdd o vss nmos_rvt l=20n nfin=2 $ always-on pass gate, matches the ob inverter delay
Ntgp ot vss o vdd pmos_rvt l=20n nfin=2 $ always-on pass gate, matches the ob inverter delay
Nb2n ck2b ot vss vss nmos_rvt l=20n nfin=4 $ equal to the ck2 stage
Nb2p ck2b ot vdd vdd pmos_rvt l=20n nfin=5 $ equal to the ck2 stage

* weak cross-coupled pair aligns ob and ot
Nxn1 ot ob vss vss nmos_rvt l=20n nfin=1 $ weak, only trims the ob/ot skew
Nxp1 ot ob vdd vdd pmos_rvt l=20n nfin=1 $ weak, only trims the ob/ot skew
Nxn2 ob ot vss vss nmos_rvt l=20n nfin=1 $ weak, only trims the ob/ot skew
Nxp2 ob ot vdd vdd pmos_rvt l=20n nfin=1 $ weak, only trims the ob/ot skew

* word clock copy
Ncn1 cwb o vss vss nmos_rvt l=20n nfin=2 $ predriver for the ckw stage
Ncp1 cwb o vdd vdd pmos_rvt l=20n nfin=2 $ predriver for the ckw stage
Ncn2 ckw cwb vss vss nmos_rvt l=20n nfin=4 $ 2 fF of word-clock load
Ncp2 ckw cwb vdd vdd pmos_rvt l=20n nfin=5 $ 1.3x the nmos for equal edges

* k180 load, equal to the three flops on k0
* A dummy inverter, because a gate over a shorted channel leaves the model's inner nodes singular.
Nk180n k180load k180 vss vss nmos_rvt l=20n nfin=12 $ gate area of the nmos clock devices on k0
Nk180p k180load k180 vdd vdd pmos_rvt l=20n nfin=12 $ gate area of the pmos clock devices on k0

Cw_porb1 porb1 vss {cw*cscale}
Cw_rst rst vss {cw*cscale}
Cw_rstb rstb vss {cw*cscale}
Cw_d d vss {cw*cscale}
Cw_s4 s4 vss {cw*cscale}
Cw_o o vss {cw*cscale}
Cw_ob ob vss {cw*cscale}
Cw_ot ot vss {cw*cscale}
Cw_cwb cwb vss {cw*cscale}
Cw_ck2 ck2 vss {cw*cscale}
Cw_ck2b ck2b vss {cw*cscale}
Cw_ckw ckw vss {cw*cscale}
Cw_k180load k180load vss {cw*cscale}
.ends div2
