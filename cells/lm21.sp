* lm21: 2:1 latch-mux, 2 to 4 Gb/s

.subckt lm21 d0 d1 ck2 ck2b en q vdd vss cw=0.15f

* clock gate
* With en low, cg parks high and cgb low, so every latch holds and q stays on the d0 latch.
Nen_n enb en vss vss nmos_rvt l=20n nfin=1 $ static enable, minimum size
Nen_p enb en vdd vdd pmos_rvt l=20n nfin=1 $ static enable, minimum size
Ncg_p1 cg ck2b vdd vdd pmos_rvt l=20n nfin=2 $ NAND rise, matches the NOR fall
Ncg_p2 cg en vdd vdd pmos_rvt l=20n nfin=1 $ static enable
Ncg_n1 cg ck2b s1 vss nmos_rvt l=20n nfin=3 $ two in series, matches the NOR rise
Ncg_n2 s1 en vss vss nmos_rvt l=20n nfin=3 $ two in series, matches the NOR rise
Ncgb_p1 s2 enb vdd vdd pmos_rvt l=20n nfin=4 $ two in series, matches the NAND fall
Ncgb_p2 cgb ck2 s2 vdd pmos_rvt l=20n nfin=4 $ two in series, matches the NAND fall
Ncgb_n1 cgb ck2 vss vss nmos_rvt l=20n nfin=2 $ NOR fall, matches the NAND rise
Ncgb_n2 cgb enb vss vss nmos_rvt l=20n nfin=1 $ static enable

* d0 latch, open while ck2 is low
Nl0p1 s3 d0 vdd vdd pmos_rvt l=20n nfin=1 $ 250 ps set-up window, minimum size
Nl0p2 a0 cg s3 vdd pmos_rvt l=20n nfin=1 $ 250 ps set-up window, minimum size
Nl0n2 a0 cgb s4 vss nmos_rvt l=20n nfin=1 $ 250 ps set-up window, minimum size
Nl0n1 s4 d0 vss vss nmos_rvt l=20n nfin=1 $ 250 ps set-up window, minimum size

* d1 first latch, open while ck2 is low
Nl1p1 s5 d1 vdd vdd pmos_rvt l=20n nfin=1 $ 250 ps set-up window, minimum size
Nl1p2 a1 cg s5 vdd pmos_rvt l=20n nfin=1 $ 250 ps set-up window, minimum size
Nl1n2 a1 cgb s6 vss nmos_rvt l=20n nfin=1 $ 250 ps set-up window, minimum size
Nl1n1 s6 d1 vss vss nmos_rvt l=20n nfin=1 $ 250 ps set-up window, minimum size

* d1 second latch, open while ck2 is high
Nl2p1 s7 a1 vdd vdd pmos_rvt l=20n nfin=1 $ 250 ps window, minimum size
Nl2p2 b1 cgb s7 vdd pmos_rvt l=20n nfin=1 $ 250 ps window, minimum size
Nl2n2 b1 cg s8 vss nmos_rvt l=20n nfin=1 $ 250 ps window, minimum size
Nl2n1 s8 a1 vss vss nmos_rvt l=20n nfin=1 $ 250 ps window, minimum size
Ninv_n c1 b1 vss vss nmos_rvt l=20n nfin=1 $ polarity fix, minimum size
Ninv_p c1 b1 vdd vdd pmos_rvt l=20n nfin=1 $ polarity fix, minimum size

* output mux, d0 while ck2 is high, d1 while low
Nm0p1 s9 a0 vdd vdd pmos_rvt l=20n nfin=2 $ two in series into the mux41 flop and wire
Nm0p2 q cgb s9 vdd pmos_rvt l=20n nfin=2 $ two in series into the mux41 flop and wire
Nm0n2 q cg s10 vss nmos_rvt l=20n nfin=2 $ two in series into the mux41 flop and wire
Nm0n1 s10 a0 vss vss nmos_rvt l=20n nfin=2 $ two in series into the mux41 flop and wire
Nm1p1 s11 c1 vdd vdd pmos_rvt l=20n nfin=2 $ equal to the d0 side
Nm1p2 q cg s11 vdd pmos_rvt l=20n nfin=2 $ equal to the d0 side
Nm1n2 q cgb s12 vss nmos_rvt l=20n nfin=2 $ equal to the d0 side
Nm1n1 s12 c1 vss vss nmos_rvt l=20n nfin=2 $ equal to the d0 side

Cw_enb enb vss {cw*cscale}
Cw_cg cg vss {cw*cscale}
Cw_cgb cgb vss {cw*cscale}
Cw_a0 a0 vss {cw*cscale}
Cw_a1 a1 vss {cw*cscale}
Cw_b1 b1 vss {cw*cscale}
Cw_c1 c1 vss {cw*cscale}
Cw_q q vss {cw*cscale}
Cw_s1 s1 vss {cw*cscale}
Cw_s2 s2 vss {cw*cscale}
Cw_s3 s3 vss {cw*cscale}
Cw_s4 s4 vss {cw*cscale}
Cw_s5 s5 vss {cw*cscale}
Cw_s6 s6 vss {cw*cscale}
Cw_s7 s7 vss {cw*cscale}
Cw_s8 s8 vss {cw*cscale}
Cw_s9 s9 vss {cw*cscale}
Cw_s10 s10 vss {cw*cscale}
Cw_s11 s11 vss {cw*cscale}
Cw_s12 s12 vss {cw*cscale}
.ends lm21
