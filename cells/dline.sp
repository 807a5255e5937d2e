* dline: switched-load delay line for the emphasis pulse width, 5-bit code

.subckt dline ser serb td0 td1 td2 td3 td4 serd serdb vdd vss cw=0.15f
* matched chains, each inverting
Xser ser serdb td0 td1 td2 td3 td4 tdb0 tdb1 tdb2 tdb3 tdb4 vdd vss dline_chain cw={cw}
Xserb serb serd td0 td1 td2 td3 td4 tdb0 tdb1 tdb2 tdb3 tdb4 vdd vss dline_chain cw={cw}

* code complements for the pmos switches
Ntdn0 tdb0 td0 vss vss nmos_rvt l=20n nfin=1 $ static level, smallest device
Ntdp0 tdb0 td0 vdd vdd pmos_rvt l=20n nfin=1 $ static level, smallest device
Ntdn1 tdb1 td1 vss vss nmos_rvt l=20n nfin=1 $ static level, smallest device
Ntdp1 tdb1 td1 vdd vdd pmos_rvt l=20n nfin=1 $ static level, smallest device
Ntdn2 tdb2 td2 vss vss nmos_rvt l=20n nfin=1 $ static level, smallest device
Ntdp2 tdb2 td2 vdd vdd pmos_rvt l=20n nfin=1 $ static level, smallest device
Ntdn3 tdb3 td3 vss vss nmos_rvt l=20n nfin=1 $ static level, smallest device
Ntdp3 tdb3 td3 vdd vdd pmos_rvt l=20n nfin=1 $ static level, smallest device
Ntdn4 tdb4 td4 vss vss nmos_rvt l=20n nfin=1 $ static level, smallest device
Ntdp4 tdb4 td4 vdd vdd pmos_rvt l=20n nfin=1 $ static level, smallest device

Cw_tdb0 tdb0 vss {cw*cscale}
Cw_tdb1 tdb1 vss {cw*cscale}
Cw_tdb2 tdb2 vss {cw*cscale}
Cw_tdb3 tdb3 vss {cw*cscale}
Cw_tdb4 tdb4 vss {cw*cscale}
.ends

.subckt dline_chain in out td0 td1 td2 td3 td4 tdb0 tdb1 tdb2 tdb3 tdb4 vdd vss cw=0.15f
* three inverters, loads on the two inner nodes
Nan n1 in vss vss nmos_rvt l=20n nfin=6 $ kept small, it loads ser
Nap n1 in vdd vdd pmos_rvt l=20n nfin=9 $ 1.5x the pull-down, equal rise and fall with the loads
Nbn n2 n1 vss vss nmos_rvt l=20n nfin=11 $ sets the step with the n2 loads
Nbp n2 n1 vdd vdd pmos_rvt l=20n nfin=17 $ same 1.5 ratio as the first stage, so rising and falling outputs grow alike with the code
Ncn out n2 vss vss nmos_rvt l=20n nfin=3 $ drives one level gate in edge
Ncp out n2 vdd vdd pmos_rvt l=20n nfin=4 $ 1.3x the pull-down, equal edges

* switched loads
* Each load hangs on a transmission gate so that it delays rising and falling edges alike, since
* rp and rpb end on opposite edges of the two chains. Each bit net carries its own wire load, so
* the drawn capacitor is the binary weight less 0.15 fF, and a bleed resistor keeps an unused
* load at ground, which gives the floating net a DC path.
Nsn10 n1 td0 c10 vss nmos_rvt l=20n nfin=1 $ 1 x one fin, equal switch time constant in every bit
Nsp10 n1 tdb0 c10 vdd pmos_rvt l=20n nfin=1 $ same as the nmos side
C10 c10 vss {0.21f*cscale} $ 1 x 0.36 fF a unit on n1, less the wire load
R10 c10 vss {10meg*rscale} $ bleed, far above the load impedance at 8 GHz
Nsn11 n1 td1 c11 vss nmos_rvt l=20n nfin=2 $ 2 x one fin, equal switch time constant in every bit
Nsp11 n1 tdb1 c11 vdd pmos_rvt l=20n nfin=2 $ same as the nmos side
C11 c11 vss {0.58f*cscale} $ 2 x 0.36 fF a unit on n1, less the wire load
R11 c11 vss {10meg*rscale} $ bleed, far above the load impedance at 8 GHz
Nsn12 n1 td2 c12 vss nmos_rvt l=20n nfin=4 $ 4 x one fin, equal switch time constant in every bit
Nsp12 n1 tdb2 c12 vdd pmos_rvt l=20n nfin=4 $ same as the nmos side
C12 c12 vss {1.31f*cscale} $ 4 x 0.36 fF a unit on n1, less the wire load
R12 c12 vss {10meg*rscale} $ bleed, far above the load impedance at 8 GHz
Nsn13 n1 td3 c13 vss nmos_rvt l=20n nfin=8 $ 8 x one fin, equal switch time constant in every bit
Nsp13 n1 tdb3 c13 vdd pmos_rvt l=20n nfin=8 $ same as the nmos side
C13 c13 vss {2.77f*cscale} $ 8 x 0.36 fF a unit on n1, less the wire load
R13 c13 vss {10meg*rscale} $ bleed, far above the load impedance at 8 GHz
Nsn14 n1 td4 c14 vss nmos_rvt l=20n nfin=16 $ 16 x one fin, equal switch time constant in every bit
Nsp14 n1 tdb4 c14 vdd pmos_rvt l=20n nfin=16 $ same as the nmos side
C14 c14 vss {5.60f*cscale} $ 16 x 0.36 fF a unit on n1, less the wire load and 0.1 fF, so the 15 to 16 step matches the others at ss
R14 c14 vss {10meg*rscale} $ bleed, far above the load impedance at 8 GHz

Nsn20 n2 td0 c20 vss nmos_rvt l=20n nfin=1 $ 1 x one fin, equal switch time constant in every bit
Nsp20 n2 tdb0 c20 vdd pmos_rvt l=20n nfin=1 $ same as the nmos side
C20 c20 vss {0.47f*cscale} $ 1 x 0.625 fF a unit on n2, less the wire load
R20 c20 vss {10meg*rscale} $ bleed, far above the load impedance at 8 GHz
Nsn21 n2 td1 c21 vss nmos_rvt l=20n nfin=2 $ 2 x one fin, equal switch time constant in every bit
Nsp21 n2 tdb1 c21 vdd pmos_rvt l=20n nfin=2 $ same as the nmos side
C21 c21 vss {1.10f*cscale} $ 2 x 0.625 fF a unit on n2, less the wire load
R21 c21 vss {10meg*rscale} $ bleed, far above the load impedance at 8 GHz
Nsn22 n2 td2 c22 vss nmos_rvt l=20n nfin=4 $ 4 x one fin, equal switch time constant in every bit
Nsp22 n2 tdb2 c22 vdd pmos_rvt l=20n nfin=4 $ same as the nmos side
C22 c22 vss {2.35f*cscale} $ 4 x 0.625 fF a unit on n2, less the wire load
R22 c22 vss {10meg*rscale} $ bleed, far above the load impedance at 8 GHz
Nsn23 n2 td3 c23 vss nmos_rvt l=20n nfin=8 $ 8 x one fin, equal switch time constant in every bit
Nsp23 n2 tdb3 c23 vdd pmos_rvt l=20n nfin=8 $ same as the nmos side
C23 c23 vss {4.85f*cscale} $ 8 x 0.625 fF a unit on n2, less the wire load
R23 c23 vss {10meg*rscale} $ bleed, far above the load impedance at 8 GHz
Nsn24 n2 td4 c24 vss nmos_rvt l=20n nfin=16 $ 16 x one fin, equal switch time constant in every bit
Nsp24 n2 tdb4 c24 vdd pmos_rvt l=20n nfin=16 $ same as the nmos side
C24 c24 vss {9.70f*cscale} $ 16 x 0.625 fF a unit on n2, less the wire load and 0.15 fF, as on n1
R24 c24 vss {10meg*rscale} $ bleed, far above the load impedance at 8 GHz

Cw_n1 n1 vss {cw*cscale}
Cw_n2 n2 vss {cw*cscale}
Cw_out out vss {cw*cscale}
Cw_c10 c10 vss {cw*cscale}
Cw_c11 c11 vss {cw*cscale}
Cw_c12 c12 vss {cw*cscale}
Cw_c13 c13 vss {cw*cscale}
Cw_c14 c14 vss {cw*cscale}
Cw_c20 c20 vss {cw*cscale}
Cw_c21 c21 vss {cw*cscale}
Cw_c22 c22 vss {cw*cscale}
Cw_c23 c23 vss {cw*cscale}
Cw_c24 c24 vss {cw*cscale}
.ends
