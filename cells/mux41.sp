* mux41: retimers and quarter-rate 4:1 serialiser

* C2MOS master-slave flop, captures on the rising edge of ck (ckb its complement phase)
.subckt mux41_dff d ck ckb q vdd vss cw=0.15f
Nmp1 s1 d vdd vdd pmos_rvt l=20n nfin=2 $ master, stacked pair
Nmp2 m ck s1 vdd pmos_rvt l=20n nfin=2 $ clock device, same fins as the div2 flop clocks
Nmn2 m ckb s2 vss nmos_rvt l=20n nfin=2 $ clock device, same fins as the div2 flop clocks
Nmn1 s2 d vss vss nmos_rvt l=20n nfin=2 $ master, stacked pair
Nsp1 s3 m vdd vdd pmos_rvt l=20n nfin=2 $ slave, stacked pair into the branch gates
Nsp2 q ckb s3 vdd pmos_rvt l=20n nfin=2 $ clock device, same fins as the div2 flop clocks
Nsn2 q ck s4 vss nmos_rvt l=20n nfin=2 $ clock device, same fins as the div2 flop clocks
Nsn1 s4 m vss vss nmos_rvt l=20n nfin=2 $ slave, stacked pair into the branch gates
Cw_m m vss {cw*cscale}
Cw_q q vss {cw*cscale}
Cw_s1 s1 vss {cw*cscale}
Cw_s2 s2 vss {cw*cscale}
Cw_s3 s3 vss {cw*cscale}
Cw_s4 s4 vss {cw*cscale}
.ends mux41_dff

* static inverter for the data complements
.subckt mux41_inv a y vdd vss cw=0.15f
Nn y a vss vss nmos_rvt l=20n nfin=2 $ drives two branch gates
Np y a vdd vdd pmos_rvt l=20n nfin=2 $ drives two branch gates
Cw_y y vss {cw*cscale}
.ends mux41_inv

* 4:1 of clocked inverters onto x, then two inverters (y is !d of the open window)
.subckt mux41_sel d0 d1 d2 d3 w0 w1 w2 w3 wb0 wb1 wb2 wb3 en y vdd vss cw=0.15f
Nfoot foot en vss vss nmos_rvt l=20n nfin=16 $ shared by four branches, small next to the stack
Npark x en vdd vdd pmos_rvt l=20n nfin=1 $ parks x high while en is low

Np0b u0 wb0 vdd vdd pmos_rvt l=20n nfin=6 $ window, 1.3x the nmos per fin
Np0a x d0 u0 vdd pmos_rvt l=20n nfin=6 $ data next to x, so an idle stack never shares charge with x
Nn0a x d0 v0 vss nmos_rvt l=20n nfin=5 $ data next to x
Nn0b v0 w0 foot vss nmos_rvt l=20n nfin=5 $ window

Np1b u1 wb1 vdd vdd pmos_rvt l=20n nfin=6 $ as branch 0
Np1a x d1 u1 vdd pmos_rvt l=20n nfin=6 $ as branch 0
Nn1a x d1 v1 vss nmos_rvt l=20n nfin=5 $ as branch 0
Nn1b v1 w1 foot vss nmos_rvt l=20n nfin=5 $ as branch 0

Np2b u2 wb2 vdd vdd pmos_rvt l=20n nfin=6 $ as branch 0
Np2a x d2 u2 vdd pmos_rvt l=20n nfin=6 $ as branch 0
Nn2a x d2 v2 vss nmos_rvt l=20n nfin=5 $ as branch 0
Nn2b v2 w2 foot vss nmos_rvt l=20n nfin=5 $ as branch 0

Np3b u3 wb3 vdd vdd pmos_rvt l=20n nfin=6 $ as branch 0
Np3a x d3 u3 vdd pmos_rvt l=20n nfin=6 $ as branch 0
Nn3a x d3 v3 vss nmos_rvt l=20n nfin=5 $ as branch 0
Nn3b v3 w3 foot vss nmos_rvt l=20n nfin=5 $ as branch 0

Nbn xb x vss vss nmos_rvt l=20n nfin=4 $ drives the output stage, keeps x lightly loaded
Nbp xb x vdd vdd pmos_rvt l=20n nfin=5 $ 1.3x the nmos for equal edges
Non y xb vss vss nmos_rvt l=20n nfin=12 $ 3 fF output load at 10 ps edges
Nop y xb vdd vdd pmos_rvt l=20n nfin=15 $ 1.3x the nmos for equal edges

Cw_foot foot vss {cw*cscale}
Cw_x x vss {cw*cscale}
Cw_xb xb vss {cw*cscale}
Cw_y y vss {cw*cscale}
Cw_u0 u0 vss {cw*cscale}
Cw_v0 v0 vss {cw*cscale}
Cw_u1 u1 vss {cw*cscale}
Cw_v1 v1 vss {cw*cscale}
Cw_u2 u2 vss {cw*cscale}
Cw_v2 v2 vss {cw*cscale}
Cw_u3 u3 vss {cw*cscale}
Cw_v3 v3 vss {cw*cscale}
.ends mux41_sel

* window decoder, w high from the rising edge of ka to the falling edge of kb
.subckt mux41_win ka kb kc kd w wb vdd vss cw=0.15f
Nan1 wb ka s1 vss nmos_rvt l=20n nfin=6 $ window start next to the output
Nan2 s1 kb vss vss nmos_rvt l=20n nfin=6 $ two in series
Nap1 wb ka vdd vdd pmos_rvt l=20n nfin=4 $ single pull-up
Nap2 wb kb vdd vdd pmos_rvt l=20n nfin=4 $ window end
Nop1 w kc s2 vdd pmos_rvt l=20n nfin=8 $ window start next to the output
Nop2 s2 kd vdd vdd pmos_rvt l=20n nfin=8 $ two in series
Non1 w kc vss vss nmos_rvt l=20n nfin=3 $ single pull-down
Non2 w kd vss vss nmos_rvt l=20n nfin=3 $ window end
Cw_w w vss {cw*cscale}
Cw_wb wb vss {cw*cscale}
Cw_s1 s1 vss {cw*cscale}
Cw_s2 s2 vss {cw*cscale}
.ends mux41_win

.subckt mux41 q0 q1 q2 q3 k0 k90 k180 k270 en ser serb tog vdd vss cw=0.15f

* retimers: q0 q1 on k270, q2 q3 on k270 then k90
Xf0 q0 k270 k90 r0 vdd vss mux41_dff cw={cw}
Xf1 q1 k270 k90 r1 vdd vss mux41_dff cw={cw}
Xf2 q2 k270 k90 p2 vdd vss mux41_dff cw={cw}
Xf3 q3 k270 k90 p3 vdd vss mux41_dff cw={cw}
Xg2 p2 k90 k270 r2 vdd vss mux41_dff cw={cw}
Xg3 p3 k90 k270 r3 vdd vss mux41_dff cw={cw}
Xi0 r0 r0b vdd vss mux41_inv cw={cw}
Xi1 r1 r1b vdd vss mux41_inv cw={cw}
Xi2 r2 r2b vdd vss mux41_inv cw={cw}
Xi3 r3 r3b vdd vss mux41_inv cw={cw}

* windows, kc and kd are the complements of ka and kb
Xw0 k0 k270 k180 k90 w0 wb0 vdd vss mux41_win cw={cw}
Xw1 k90 k0 k270 k180 w1 wb1 vdd vss mux41_win cw={cw}
Xw2 k180 k90 k0 k270 w2 wb2 vdd vss mux41_win cw={cw}
Xw3 k270 k180 k90 k0 w3 wb3 vdd vss mux41_win cw={cw}

* data, complement, and the dummy that sends q0 !q1 q2 !q3
Xser r0b r1b r2b r3b w0 w1 w2 w3 wb0 wb1 wb2 wb3 en ser vdd vss mux41_sel cw={cw}
Xserb r0 r1 r2 r3 w0 w1 w2 w3 wb0 wb1 wb2 wb3 en serb vdd vss mux41_sel cw={cw}
Xtog r0b r1 r2b r3 w0 w1 w2 w3 wb0 wb1 wb2 wb3 en tog vdd vss mux41_sel cw={cw}

* cross-coupled pair pulls the ser and serb crossings together
* Its pull-downs share a foot on en, because with en low both outputs park high and the pair
* would otherwise fight them.
Nxn1 ser serb xfoot vss nmos_rvt l=20n nfin=3 $ a quarter of the output stage
Nxp1 ser serb vdd vdd pmos_rvt l=20n nfin=4 $ a quarter of the output stage
Nxn2 serb ser xfoot vss nmos_rvt l=20n nfin=3 $ a quarter of the output stage
Nxp2 serb ser vdd vdd pmos_rvt l=20n nfin=4 $ a quarter of the output stage
Nxf xfoot en vss vss nmos_rvt l=20n nfin=8 $ one pull-down on at a time, small next to the pair
Cw_xfoot xfoot vss {cw*cscale}
.ends mux41
