* dline: switched-load delay line for the emphasis pulse width, 5-bit code

.subckt dline ser serb td0 td1 td2 td3 td4 serd serdb vdd vss cw=0.15f
* matched chains, each inverting
Xser ser serdb td0 td1 td2 td3 td4 tdb0 tdb1 tdb2 tdb3 tdb4 vdd vss dline_chain cw={cw}
Xserb serb serd td0 td1 td2 td3 td4 tdb0 tdb1 tdb2 tdb3 tdb4 vdd vss dline_chain cw={cw}

* code complements for the pmos switches
* Each drives its bit's pmos switches in both chains, 4 x 2^k fins, at a fan-out of 8 or less. With
* one-fin inverters the switches had not settled 150 ps after a code change at ss, and the 15 to 16
* step came out up to 0.6 ps above its neighbours.
Ntdn0 tdb0 td0 vss vss nmos_rvt l=20n nfin=1 $ smallest device, fan-out 4
Ntdp0 tdb0 td0 vdd vdd pmos_rvt l=20n nfin=1 $ smallest device, fan-out 4
Ntdn1 tdb1 td1 vss vss nmos_rvt l=20n nfin=1 $ smallest device, fan-out 8
Ntdp1 tdb1 td1 vdd vdd pmos_rvt l=20n nfin=1 $ smallest device, fan-out 8
Ntdn2 tdb2 td2 vss vss nmos_rvt l=20n nfin=2 $ fan-out 8
Ntdp2 tdb2 td2 vdd vdd pmos_rvt l=20n nfin=2 $ fan-out 8
Ntdn3 tdb3 td3 vss vss nmos_rvt l=20n nfin=4 $ fan-out 8
Ntdp3 tdb3 td3 vdd vdd pmos_rvt l=20n nfin=4 $ fan-out 8
Ntdn4 tdb4 td4 vss vss nmos_rvt l=20n nfin=8 $ fan-out 8
Ntdp4 tdb4 td4 vdd vdd pmos_rvt l=20n nfin=8 $ fan-out 8

Cw_tdb0 tdb0 vss {cw*cscale}
Cw_tdb1 tdb1 vss {cw*cscale}
Cw_tdb2 tdb2 vss {cw*cscale}
Cw_tdb3 tdb3 vss {cw*cscale}
Cw_tdb4 tdb4 vss {cw*cscale}
.ends

.subckt dline_chain in out td0 td1 td2 td3 td4 tdb0 tdb1 tdb2 tdb3 tdb4 vdd vss cw=0.15f
* three inverters, loads on the two inner nodes
Nan n1 in vss vss nmos_rvt l=20n nfin=9 $ 9 fins against the earlier 6 take about 2 ps off code 0 at ss, for 7 more fins on ser
Nap n1 in vdd vdd pmos_rvt l=20n nfin=13 $ about 1.5x the pull-down, equal rise and fall with the loads
Nbn n2 n1 vss vss nmos_rvt l=20n nfin=11 $ sets the step with the n2 loads, a larger stage loads n1 and lengthens code 0
Nbp n2 n1 vdd vdd pmos_rvt l=20n nfin=17 $ same 1.5 ratio as the first stage, so rising and falling outputs grow alike with the code
Ncn out n2 vss vss nmos_rvt l=20n nfin=3 $ drives one level gate in edge
Ncp out n2 vdd vdd pmos_rvt l=20n nfin=4 $ 1.3x the pull-down, equal edges

* switched loads
* Bit k is one load cell scaled by 2^k, which is 2^k unit loads in parallel, so its switch, gate
* capacitor, bleed and wire all follow the weight and the steps stay even at any wire load.
Xload10 n1 td0 tdb0 vdd vss dline_load k=1 fins=4 cw={cw} $ 4 fins of gate a unit, near the earlier ratio of n1 to n2 loads
Xload11 n1 td1 tdb1 vdd vss dline_load k=2 fins=4 cw={cw}
Xload12 n1 td2 tdb2 vdd vss dline_load k=4 fins=4 cw={cw}
Xload13 n1 td3 tdb3 vdd vss dline_load k=8 fins=4 cw={cw}
Xload14 n1 td4 tdb4 vdd vss dline_load k=16 fins=4 cw={cw}
Xload20 n2 td0 tdb0 vdd vss dline_load k=1 fins=6 cw={cw} $ 6 fins of gate a unit, puts code 31 near 44 ps at ff
Xload21 n2 td1 tdb1 vdd vss dline_load k=2 fins=6 cw={cw}
Xload22 n2 td2 tdb2 vdd vss dline_load k=4 fins=6 cw={cw}
Xload23 n2 td3 tdb3 vdd vss dline_load k=8 fins=6 cw={cw}
Xload24 n2 td4 tdb4 vdd vss dline_load k=16 fins=6 cw={cw}

Cw_n1 n1 vss {cw*cscale}
Cw_n2 n2 vss {cw*cscale}
Cw_out out vss {cw*cscale}
.ends

* One unit load scaled by k: k times the fins, the capacitance and the wire, the bleed divided by k.
* The switch is a transmission gate, so that the load delays rising and falling edges alike, since
* rp and rpb end on opposite edges of the two chains. It sits on the signal side, and the bleed
* keeps an unused load at ground, which gives the floating net a DC path.
* The capacitor is the gates of an nmos and a pmos on their own rails, as the units' data gates
* are. Ideal capacitors follow cscale, so the range spread 2.7 to 1 between ss and ff and left
* under 1 ps at both ends. Gate capacitance tracks the chain's own devices, 1.8 to 1.
.subckt dline_load node on onb vdd vss k=1 fins=1 cw=0.15f
Nsn node on c vss nmos_rvt l=20n nfin={k} $ one fin a unit, as two lengthened code 0 by 3.7 ps at ss and lvt or slvt lost the fits' operating point
Nsp node onb c vdd pmos_rvt l=20n nfin={k} $ same as the nmos side
Ncn vss c vss vss nmos_rvt l=20n nfin={k*fins} $ gate capacitor, set per node
Ncp vdd c vdd vdd pmos_rvt l=20n nfin={k*fins} $ same as the nmos side, evens rising and falling edges
Rbleed c vss {10meg*rscale/k} $ far above the load impedance at 8 GHz
Cw_c c vss {k*cw*cscale}
.ends
