* replica: calibration replicas of the driver unit and the comparator's input select
.subckt replica pa0 pa1 pa2 pa3 pa4 pa5 pb0 pb1 pb2 pb3 pb4 pb5 na0 na1 na2 na3 na4 na5 nb0 nb1 nb2 nb3 nb4 nb5
+ on sel zero vref rcal node vdd vss cw=0.15f

* Replica A is the pull-up of two units into the rcal pad, where the precision resistor returns to
* ground. Replica B is two pull-ups against two pull-downs at rint. The second unit of each takes
* its own code, one up from the first during the half-code decision.

* enable complement
Nonbp onb on vdd vdd pmos_rvt l=20n nfin=2 $ drives the data gates of four units, static
Nonbn onb on vss vss nmos_rvt l=20n nfin=2 $ drives the data gates of four units, static

* pull-up leg enables, active low
Nena0p pena0 pa0 vdd vdd pmos_rvt l=20n nfin=1 $ static, smallest device
Nena0n pena0 pa0 vss vss nmos_rvt l=20n nfin=1 $ static, smallest device
Nena1p pena1 pa1 vdd vdd pmos_rvt l=20n nfin=1 $ static, smallest device
Nena1n pena1 pa1 vss vss nmos_rvt l=20n nfin=1 $ static, smallest device
Nena2p pena2 pa2 vdd vdd pmos_rvt l=20n nfin=1 $ static, smallest device
Nena2n pena2 pa2 vss vss nmos_rvt l=20n nfin=1 $ static, smallest device
Nena3p pena3 pa3 vdd vdd pmos_rvt l=20n nfin=1 $ static, smallest device
Nena3n pena3 pa3 vss vss nmos_rvt l=20n nfin=1 $ static, smallest device
Nena4p pena4 pa4 vdd vdd pmos_rvt l=20n nfin=1 $ static, smallest device
Nena4n pena4 pa4 vss vss nmos_rvt l=20n nfin=1 $ static, smallest device
Nena5p pena5 pa5 vdd vdd pmos_rvt l=20n nfin=1 $ static, smallest device
Nena5n pena5 pa5 vss vss nmos_rvt l=20n nfin=1 $ static, smallest device
Nenb0p penb0 pb0 vdd vdd pmos_rvt l=20n nfin=1 $ static, smallest device
Nenb0n penb0 pb0 vss vss nmos_rvt l=20n nfin=1 $ static, smallest device
Nenb1p penb1 pb1 vdd vdd pmos_rvt l=20n nfin=1 $ static, smallest device
Nenb1n penb1 pb1 vss vss nmos_rvt l=20n nfin=1 $ static, smallest device
Nenb2p penb2 pb2 vdd vdd pmos_rvt l=20n nfin=1 $ static, smallest device
Nenb2n penb2 pb2 vss vss nmos_rvt l=20n nfin=1 $ static, smallest device
Nenb3p penb3 pb3 vdd vdd pmos_rvt l=20n nfin=1 $ static, smallest device
Nenb3n penb3 pb3 vss vss nmos_rvt l=20n nfin=1 $ static, smallest device
Nenb4p penb4 pb4 vdd vdd pmos_rvt l=20n nfin=1 $ static, smallest device
Nenb4n penb4 pb4 vss vss nmos_rvt l=20n nfin=1 $ static, smallest device
Nenb5p penb5 pb5 vdd vdd pmos_rvt l=20n nfin=1 $ static, smallest device
Nenb5n penb5 pb5 vss vss nmos_rvt l=20n nfin=1 $ static, smallest device

* replica A
Xa1 onb rcal pena0 pena1 pena2 pena3 pena4 pena5 vss vss vss vss vss vss vss vss vdd vss unit k=1 cw={cw}
Xa2 onb rcal penb0 penb1 penb2 penb3 penb4 penb5 vss vss vss vss vss vss vss vss vdd vss unit k=1 cw={cw}

* replica B
Xb1 onb rint pena0 pena1 pena2 pena3 pena4 pena5 vss vss vss vss vss vss vss vss vdd vss unit k=1 cw={cw}
Xb2 onb rint penb0 penb1 penb2 penb3 penb4 penb5 vss vss vss vss vss vss vss vss vdd vss unit k=1 cw={cw}
Xb3 on rint vdd vdd vdd vdd vdd vdd vdd na0 na1 na2 na3 na4 na5 vdd vdd vss unit k=1 cw={cw}
Xb4 on rint vdd vdd vdd vdd vdd vdd vdd nb0 nb1 nb2 nb3 nb4 nb5 vdd vdd vss unit k=1 cw={cw}

* select controls
Nselbp selb sel vdd vdd pmos_rvt l=20n nfin=1 $ static, smallest device
Nselbn selb sel vss vss nmos_rvt l=20n nfin=1 $ static, smallest device
Nzerobp zerob zero vdd vdd pmos_rvt l=20n nfin=1 $ static, smallest device
Nzerobn zerob zero vss vss nmos_rvt l=20n nfin=1 $ static, smallest device
Npick_ap1 pick_a_s sel vdd vdd pmos_rvt l=20n nfin=1 $ static nor, smallest device
Npick_ap2 pick_a zero pick_a_s vdd pmos_rvt l=20n nfin=1 $ static nor, smallest device
Npick_an1 pick_a sel vss vss nmos_rvt l=20n nfin=1 $ static nor, smallest device
Npick_an2 pick_a zero vss vss nmos_rvt l=20n nfin=1 $ static nor, smallest device
Npick_abp pick_ab pick_a vdd vdd pmos_rvt l=20n nfin=1 $ static, smallest device
Npick_abn pick_ab pick_a vss vss nmos_rvt l=20n nfin=1 $ static, smallest device
Npick_bp1 pick_b_s selb vdd vdd pmos_rvt l=20n nfin=1 $ static nor, smallest device
Npick_bp2 pick_b zero pick_b_s vdd pmos_rvt l=20n nfin=1 $ static nor, smallest device
Npick_bn1 pick_b selb vss vss nmos_rvt l=20n nfin=1 $ static nor, smallest device
Npick_bn2 pick_b zero vss vss nmos_rvt l=20n nfin=1 $ static nor, smallest device
Npick_bbp pick_bb pick_b vdd vdd pmos_rvt l=20n nfin=1 $ static, smallest device
Npick_bbn pick_bb pick_b vss vss nmos_rvt l=20n nfin=1 $ static, smallest device

* input select
* The comparator's gate draws no current, so the gates' resistance and mismatch do not move the node.
Ntgan rcal pick_a node vss nmos_rvt l=20n nfin=2 $ settles the comparator input within 10 ps
Ntgap rcal pick_ab node vdd pmos_rvt l=20n nfin=2 $ pairs the nmos across the supply
Ntgbn rint pick_b node vss nmos_rvt l=20n nfin=2 $ settles the comparator input within 10 ps
Ntgbp rint pick_bb node vdd pmos_rvt l=20n nfin=2 $ pairs the nmos across the supply
Ntgzn vref zero node vss nmos_rvt l=20n nfin=2 $ settles the comparator input within 10 ps
Ntgzp vref zerob node vdd pmos_rvt l=20n nfin=2 $ pairs the nmos across the supply

* wire load
Cw_onb onb vss {cw*cscale} $ wire estimate
Cw_pena0 pena0 vss {cw*cscale} $ wire estimate
Cw_pena1 pena1 vss {cw*cscale} $ wire estimate
Cw_pena2 pena2 vss {cw*cscale} $ wire estimate
Cw_pena3 pena3 vss {cw*cscale} $ wire estimate
Cw_pena4 pena4 vss {cw*cscale} $ wire estimate
Cw_pena5 pena5 vss {cw*cscale} $ wire estimate
Cw_penb0 penb0 vss {cw*cscale} $ wire estimate
Cw_penb1 penb1 vss {cw*cscale} $ wire estimate
Cw_penb2 penb2 vss {cw*cscale} $ wire estimate
Cw_penb3 penb3 vss {cw*cscale} $ wire estimate
Cw_penb4 penb4 vss {cw*cscale} $ wire estimate
Cw_penb5 penb5 vss {cw*cscale} $ wire estimate
Cw_rcal rcal vss {cw*cscale} $ wire estimate
Cw_rint rint vss {cw*cscale} $ wire estimate
Cw_selb selb vss {cw*cscale} $ wire estimate
Cw_zerob zerob vss {cw*cscale} $ wire estimate
Cw_pick_a_s pick_a_s vss {cw*cscale} $ wire estimate
Cw_pick_a pick_a vss {cw*cscale} $ wire estimate
Cw_pick_ab pick_ab vss {cw*cscale} $ wire estimate
Cw_pick_b_s pick_b_s vss {cw*cscale} $ wire estimate
Cw_pick_b pick_b vss {cw*cscale} $ wire estimate
Cw_pick_bb pick_bb vss {cw*cscale} $ wire estimate
Cw_node node vss {cw*cscale} $ wire estimate
.ends replica
