* fit: supply current in idle, the clocks running and every enable off
@setup@

* The flops have no reliable operating point, so the supplies ramp from zero and the run starts
* with uic, as the lane's does.
Vclk vclk 0 pwl(0 0 100p {vdd})
Vemphasis vemphasis 0 pwl(0 0 100p {vdd})
Vbench vbench 0 pwl(0 0 100p {vdd})
Vss vss 0 0

* phases from ideal 10 ps edges through kit buffers
Vck0 ck0_ideal 0 pulse(0 {vdd} 0 10p 10p 115p 250p)
Vck90 ck90_ideal 0 pulse(0 {vdd} 62.5p 10p 10p 115p 250p)
Vck180 ck180_ideal 0 pulse({vdd} 0 0 10p 10p 115p 250p)
Vck270 ck270_ideal 0 pulse({vdd} 0 62.5p 10p 10p 115p 250p)
Xck0 0 vbench ck0_ideal @ck0@ BUFx4_ASAP7_75t_R
Xck90 0 vbench ck90_ideal @ck90@ BUFx4_ASAP7_75t_R
Xck180 0 vbench ck180_ideal @ck180@ BUFx4_ASAP7_75t_R
Xck270 0 vbench ck270_ideal @ck270@ BUFx4_ASAP7_75t_R

* power-on reset released early, so div2 runs well before the window
Vpor @por@ 0 pwl(0 {vdd} @release@ {vdd} @release_end@ 0)
Cckw @ckw@ 0 2f

* idle: en low, every group off, data and codes held at zero
Ven en 0 0
Von_dummy on_dummy 0 0
Vd0 @d0@ 0 0
Vd1 @d1@ 0 0
Vd2 @d2@ 0 0
Vd3 @d3@ 0 0
Vd4 @d4@ 0 0
Vd5 @d5@ 0 0
Vd6 @d6@ 0 0
Vd7 @d7@ 0 0
Vtd0 td0 0 0
Vtd1 td1 0 0
Vtd2 td2 0 0
Vtd3 td3 0 0
Vtd4 td4 0 0
Vrise0 rise0 0 0
Vrise1 rise1 0 0
Vrise2 rise2 0 0
Vrise3 rise3 0 0
Vfall0 fall0 0 0
Vfall1 fall1 0 0
Vfall2 fall2 0 0
Vfall3 fall3 0 0

* the lane's clock group on vclk, and the delay line, edge gates and dummy on vemphasis
@instances@

.options method=gear
.tran 1p @stop@ 0 @step@ uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata idle.txt v(@ck2@) i(vclk) i(vemphasis)
.endc
.end
