* lane: the Gilda transmit lane from eight 2 Gb/s streams to the two pads
.subckt lane d0 d1 d2 d3 d4 d5 d6 d7 ck0 ck90 ck180 ck270 por en on_main on_rise on_fall on_dummy
+ td0 td1 td2 td3 td4 rise0 rise1 rise2 rise3 fall0 fall1 fall2 fall3
+ pcal0 pcal1 pcal2 pcal3 pcal4 pcal5 ncal0 ncal1 ncal2 ncal3 ncal4 ncal5
+ padp padn ckw vdd vss cw=0.15f dummy=0.9 cdirect=40p cdamped=10p rdamp=14

* The balancing dummy runs at 0.9 of its full size, the least of the sizes swept on the lane that
* kept the supply ripple at or under 25 mV at every corner (20.9 mV at ff), and the decap is 40 pF
* direct and 10 pF damped, which gave 16.7 mV at ff against 20.0 mV for 30 and 20 pF.

* supply current sense
* Each group of blocks takes its supply through its own 0 V source, so a bench can split the
* lane's energy between the units, the emphasis path with the predriver, and the clocks with
* the serialiser.
Vsense_clk vdd vdd_clk 0
Vsense_pre vdd vdd_pre 0
Vsense_drv vdd vdd_drv 0

* clocks
xckbuf ck0 ck90 ck180 ck270 k0 k90 k180 k270 vdd_clk vss ckbuf cw={cw}
xdiv2 k0 k180 por ck2 ck2b ckw vdd_clk vss div2 cw={cw}

* serialiser
xlm84 d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b en q0 q1 q2 q3 vdd_clk vss lm84 cw={cw}
xmux41 q0 q1 q2 q3 k0 k90 k180 k270 en ser serb tog vdd_clk vss mux41 cw={cw}

* emphasis timing
xdline ser serb td0 td1 td2 td3 td4 serd serdb vdd_pre vss dline cw={cw}
xedge ser serb serd serdb m mb md mdb vdd_pre vss edge cw={cw}

* predriver
xpredrv m mb md mdb rise0 rise1 rise2 rise3 fall0 fall1 fall2 fall3
+ on_main on_rise on_fall
+ pcal0 pcal1 pcal2 pcal3 pcal4 pcal5 ncal0 ncal1 ncal2 ncal3 ncal4 ncal5
+ gpm gpr0 gpr1 gpr2 gpr3 gpf0 gpf1 gpf2 gpf3 gnm gnr0 gnr1 gnr2 gnr3 gnf0 gnf1 gnf2 gnf3
+ pum0 pum1 pum2 pum3 pum4 pum5 pum6 pdm0 pdm1 pdm2 pdm3 pdm4 pdm5 pdm6
+ pur0 pur1 pur2 pur3 pur4 pur5 pur6 pdr0 pdr1 pdr2 pdr3 pdr4 pdr5 pdr6
+ puf0 puf1 puf2 puf3 puf4 puf5 puf6 pdf0 pdf1 pdf2 pdf3 pdf4 pdf5 pdf6
+ keep vdd_pre vss predrv cw={cw}
xdummy tog rise0 rise1 rise2 rise3 fall0 fall1 fall2 fall3 on_dummy vdd_pre vss balance cw={cw} size={dummy}

* driver sides
xdrvp gpm gpr0 gpr1 gpr2 gpr3 gpf0 gpf1 gpf2 gpf3
+ pum0 pum1 pum2 pum3 pum4 pum5 pum6 pdm0 pdm1 pdm2 pdm3 pdm4 pdm5 pdm6
+ pur0 pur1 pur2 pur3 pur4 pur5 pur6 pdr0 pdr1 pdr2 pdr3 pdr4 pdr5 pdr6
+ puf0 puf1 puf2 puf3 puf4 puf5 puf6 pdf0 pdf1 pdf2 pdf3 pdf4 pdf5 pdf6
+ keep padp vdd_drv vss drv cw={cw}
xdrvn gnm gnr0 gnr1 gnr2 gnr3 gnf0 gnf1 gnf2 gnf3
+ pum0 pum1 pum2 pum3 pum4 pum5 pum6 pdm0 pdm1 pdm2 pdm3 pdm4 pdm5 pdm6
+ pur0 pur1 pur2 pur3 pur4 pur5 pur6 pdr0 pdr1 pdr2 pdr3 pdr4 pdr5 pdr6
+ puf0 puf1 puf2 puf3 puf4 puf5 puf6 pdf0 pdf1 pdf2 pdf3 pdf4 pdf5 pdf6
+ keep padn vdd_drv vss drv cw={cw}

* supply decoupling
xdecap vdd vss decap cw={cw} cdirect={cdirect} cdamped={cdamped} rdamp={rdamp}
.ends lane
