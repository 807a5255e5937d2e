* edge: main level and its delayed copy, both sides, matched gates

.subckt edge ser serb serd serdb m mb md mdb vdd vss cw=0.15f
* ser and serb through one inverter each
* The delayed copy comes straight from the line without this inverter, so the stage takes its own
* delay out of t_d and the shortest pulse stays near the old edge cell's.
Xa serb a vdd vss edge_inv cw={cw}
Xb ser b vdd vss edge_inv cw={cw}

* side P levels
Xm a vdd m vdd vss edge_and cw={cw} wo=9
Xmd serd vdd md vdd vss edge_and cw={cw} wo=12

* side N levels
Xmb b vss mb vdd vss edge_or cw={cw} wo=9
Xmdb serdb vss mdb vdd vss edge_or cw={cw} wo=12

Cw_a a vss {cw*cscale}
Cw_b b vss {cw*cscale}
.ends

.subckt edge_inv in out vdd vss cw=0.15f
Nn out in vss vss nmos_rvt l=20n nfin=4 $ kept weak, its delay comes off the shortest pulse
Np out in vdd vdd pmos_rvt l=20n nfin=5 $ a little stronger than the pull-down, evens rising and falling pulses
.ends

* Every level goes through the same stacked gate with b tied on, so m and md, and mb and mdb,
* see exactly the same stage.
.subckt edge_and a b y vdd vss cw=0.15f wo=9
Nna x a s vss nmos_rvt l=20n nfin=6 $ series pair, matches the single pull-up
Nnb s b vss vss nmos_rvt l=20n nfin=6 $ same as the upper device
Npa x a vdd vdd pmos_rvt l=20n nfin=4 $ sets the falling level edge against the rising one
Npb x b vdd vdd pmos_rvt l=20n nfin=7 $ off in every use, left for the load on x
Nn y x vss vss nmos_rvt l=20n nfin={wo} $ set per instance by its predriver load
Np y x vdd vdd pmos_rvt l=20n nfin={wo} $ equal to the pull-down
Cw_x x vss {cw*cscale}
Cw_s s vss {cw*cscale}
Cw_y y vss {cw*cscale}
.ends

.subckt edge_or a b y vdd vss cw=0.15f wo=9
Npa x a s vdd pmos_rvt l=20n nfin=6 $ series pair, matches the single pull-down
Npb s b vdd vdd pmos_rvt l=20n nfin=6 $ same as the upper device
Nna x a vss vss nmos_rvt l=20n nfin=3 $ sets the rising level edge against the falling one
Nnb x b vss vss nmos_rvt l=20n nfin=2 $ off in every use, left for the load on x
Nn y x vss vss nmos_rvt l=20n nfin={wo} $ set per instance by its predriver load
Np y x vdd vdd pmos_rvt l=20n nfin={wo} $ equal to the pull-down
Cw_x x vss {cw*cscale}
Cw_s s vss {cw*cscale}
Cw_y y vss {cw*cscale}
.ends
