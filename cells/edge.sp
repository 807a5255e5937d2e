* edge: main and emphasis pulse gates, rising and falling edges split

.subckt edge ser serb serd serdb m mb rp rpb fp fpb vdd vss cw=0.15f
* ser and serb through one inverter each
* The pulses start one stage after ser and end straight from serd, so this stage takes one
* stage of the line's fixed delay out of the shortest pulse.
Xa serb a vdd vss edge_inv cw={cw}
Xb ser b vdd vss edge_inv cw={cw}

* side P
Xm a vdd m vdd vss edge_and cw={cw}
Xrp a serdb rp vdd vss edge_and cw={cw}
Xfp b serd fp vdd vss edge_and cw={cw}

* side N
Xmb b vss mb vdd vss edge_or cw={cw}
Xrpb b serd rpb vdd vss edge_or cw={cw}
Xfpb a serdb fpb vdd vss edge_or cw={cw}

Cw_a a vss {cw*cscale}
Cw_b b vss {cw*cscale}
.ends

.subckt edge_inv in out vdd vss cw=0.15f
Nn out in vss vss nmos_rvt l=20n nfin=6 $ drives three gate inputs
Np out in vdd vdd pmos_rvt l=20n nfin=6 $ equal to the pull-down, keeps main and pulse edges aligned
.ends

* Input a starts the edge, input b ends the pulse. The main outputs tie b to the rail, so they
* see exactly the gate that starts each pulse.
.subckt edge_and a b y vdd vss cw=0.15f
Nna x a s vss nmos_rvt l=20n nfin=6 $ series pair, matches the single pull-up
Nnb s b vss vss nmos_rvt l=20n nfin=6 $ same as the upper device
Npa x a vdd vdd pmos_rvt l=20n nfin=4 $ sets main falling edge against the pulse rising edge
Npb x b vdd vdd pmos_rvt l=20n nfin=7 $ ends rp like the nor ends rpb
Nn y x vss vss nmos_rvt l=20n nfin=5 $ 1 fF load of the predriver
Np y x vdd vdd pmos_rvt l=20n nfin=5 $ equal to the pull-down
Cw_x x vss {cw*cscale}
Cw_s s vss {cw*cscale}
Cw_y y vss {cw*cscale}
.ends

.subckt edge_or a b y vdd vss cw=0.15f
Npa x a s vdd pmos_rvt l=20n nfin=6 $ series pair, matches the single pull-down
Npb s b vdd vdd pmos_rvt l=20n nfin=6 $ same as the upper device
Nna x a vss vss nmos_rvt l=20n nfin=3 $ sets main rising edge against the pulse falling edge
Nnb x b vss vss nmos_rvt l=20n nfin=2 $ ends rpb like the nand ends rp
Nn y x vss vss nmos_rvt l=20n nfin=5 $ 1 fF load of the predriver
Np y x vdd vdd pmos_rvt l=20n nfin=5 $ equal to the pull-down
Cw_x x vss {cw*cscale}
Cw_s s vss {cw*cscale}
Cw_y y vss {cw*cscale}
.ends
