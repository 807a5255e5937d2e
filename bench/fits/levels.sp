* fit: static levels and output resistance of both driver sides
@setup@

* State 0 is a steady high, 1 a steady low, 2 just after a rising edge (m high, md still low)
* and 3 just after a falling edge. Wake stage 0 has every group off, 1 adds the dummy, 2 the
* main group, 3 the rise group and 4 the fall group. The dummy is not in this deck (tog is still,
* so it draws no more than leakage), so stage 1 gives the levels of stage 0.
.param state=0 stage=4 rise=15 fall=15 pcal=@pcal@ ncal=@ncal@
.param mlevel={1-(state-2*floor(state/2))} mdlevel={abs(floor(state/2)-mlevel)}

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* main level and its delayed copy
Vm @m@ 0 {vdd*mlevel}
Vmb @mb@ 0 {vdd*(1-mlevel)}
Vmd @md@ 0 {vdd*mdlevel}
Vmdb @mdb@ 0 {vdd*(1-mdlevel)}

* enables
Von_main on_main 0 {vdd*min(max(stage-1,0),1)}
Von_rise on_rise 0 {vdd*min(max(stage-2,0),1)}
Von_fall on_fall 0 {vdd*max(stage-3,0)}

* codes
Vrise0 rise0 0 {vdd*(rise-2*floor(rise/2))}
Vrise1 rise1 0 {vdd*(floor(rise/2)-2*floor(rise/4))}
Vrise2 rise2 0 {vdd*(floor(rise/4)-2*floor(rise/8))}
Vrise3 rise3 0 {vdd*(floor(rise/8)-2*floor(rise/16))}
Vfall0 fall0 0 {vdd*(fall-2*floor(fall/2))}
Vfall1 fall1 0 {vdd*(floor(fall/2)-2*floor(fall/4))}
Vfall2 fall2 0 {vdd*(floor(fall/4)-2*floor(fall/8))}
Vfall3 fall3 0 {vdd*(floor(fall/8)-2*floor(fall/16))}
Vpcal0 pcal0 0 {vdd*(pcal-2*floor(pcal/2))}
Vpcal1 pcal1 0 {vdd*(floor(pcal/2)-2*floor(pcal/4))}
Vpcal2 pcal2 0 {vdd*(floor(pcal/4)-2*floor(pcal/8))}
Vpcal3 pcal3 0 {vdd*(floor(pcal/8)-2*floor(pcal/16))}
Vpcal4 pcal4 0 {vdd*(floor(pcal/16)-2*floor(pcal/32))}
Vpcal5 pcal5 0 {vdd*(floor(pcal/32)-2*floor(pcal/64))}
Vncal0 ncal0 0 {vdd*(ncal-2*floor(ncal/2))}
Vncal1 ncal1 0 {vdd*(floor(ncal/2)-2*floor(ncal/4))}
Vncal2 ncal2 0 {vdd*(floor(ncal/4)-2*floor(ncal/8))}
Vncal3 ncal3 0 {vdd*(floor(ncal/8)-2*floor(ncal/16))}
Vncal4 ncal4 0 {vdd*(floor(ncal/16)-2*floor(ncal/32))}
Vncal5 ncal5 0 {vdd*(floor(ncal/32)-2*floor(ncal/64))}

* predriver and both sides
@instances@

* Test currents for the output resistance. Side N's is in quadrature, so the real part of
* v(padp) and the imaginary part of v(padn) each hold their own side's resistance alone.
Ipadp 0 @padp@ dc 0 ac 1
Ipadn 0 @padn@ dc 0 ac 1 90

* Open legs leave their mid nodes between two off devices. 1e10 ohm draws under 0.1 nA.
.options rshunt=1e10

* The tapers defeat a direct Newton start. On the driven states gmin stepping takes about 1400
* iterations an operating point against about 80 for source stepping alone, and at ff dynamic
* source steps failed at a few codes, so that deck takes 20 fixed source steps (the unit fit keeps
* dynamic steps, which fixed steps broke at ff). The rout and wake deck steps gmin first
* (bench/fits.py, LEVEL_OPTIONS has the reason). A dc sweep fails its first point here even where
* op converges, so each point is its own op.
.options @options@

.control
@points@
.endc
.end
