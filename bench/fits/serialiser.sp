* fit: bench phase to ser delay and duty error of the quarter-rate mux
@setup@

.param qa0=1 qa1=0 qa2=1 qa3=0
.param switch=625p

* The mux's dynamic flops have no reliable operating point, so the supplies ramp from zero
* and the run starts with uic, as the lane's does.
Vdd vdd 0 pwl(0 0 100p {vdd})
Vclk vclk 0 pwl(0 0 100p {vdd})
Vss vss 0 0
Vbench vbench 0 pwl(0 0 100p {vdd})
Ven en 0 pwl(0 0 100p {vdd})

* phases from ideal 10 ps edges through kit buffers, each at its running level from the start
Vck0 ck0_ideal 0 pulse(0 {vdd} 0 10p 10p 115p 250p)
Vck90 ck90_ideal 0 pulse(0 {vdd} 62.5p 10p 10p 115p 250p)
Vck180 ck180_ideal 0 pulse({vdd} 0 0 10p 10p 115p 250p)
Vck270 ck270_ideal 0 pulse({vdd} 0 62.5p 10p 10p 115p 250p)
Xck0 0 vbench ck0_ideal @ck0@ BUFx4_ASAP7_75t_R
Xck90 0 vbench ck90_ideal @ck90@ BUFx4_ASAP7_75t_R
Xck180 0 vbench ck180_ideal @ck180@ BUFx4_ASAP7_75t_R
Xck270 0 vbench ck270_ideal @ck270@ BUFx4_ASAP7_75t_R

* The parallel data sends 1010 and then 0101, so every slot gives ser a rising and a falling edge.
Vq0 @q0@ 0 pwl(0 {vdd*qa0} {switch} {vdd*qa0} {switch+10p} {vdd*(1-qa0)})
Vq1 @q1@ 0 pwl(0 {vdd*qa1} {switch} {vdd*qa1} {switch+10p} {vdd*(1-qa1)})
Vq2 @q2@ 0 pwl(0 {vdd*qa2} {switch} {vdd*qa2} {switch+10p} {vdd*(1-qa2)})
Vq3 @q3@ 0 pwl(0 {vdd*qa3} {switch} {vdd*qa3} {switch+10p} {vdd*(1-qa3)})

* delay line code, held at zero
Vtd0 td0 0 0
Vtd1 td1 0 0
Vtd2 td2 0 0
Vtd3 td3 0 0
Vtd4 td4 0 0

* clock buffer and mux on vclk, with the delay line and edge gates as the load on ser
@instances@

.options method=gear
.tran 1p 1.32n 0 @step@ uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata serialiser.txt v(@ck0@) v(@ck90@) v(@ck180@) v(@ck270@) v(@ser@) v(@serb@) i(vclk)
.endc
.end
