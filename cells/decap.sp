* decap: 50 pF on-die supply decoupling, direct and damped parts
.subckt decap vdd vss cw=0.15f cdirect=40p cdamped=10p rdamp=14

Cdirect vdd vss {cdirect*cscale} $ 40 pF takes each UI's edge charge, the least ripple in traffic short of all 50 pF
Cdamped vdd damp {cdamped*cscale} $ the remaining 10 pF of the 50 pF budget damps the 540 MHz loop
Rdamp damp vss {rdamp*rscale} $ 14 ohm, the ripple moved by under 0.6 mV between 7 and 28 ohm

Cw_damp damp vss {cw*cscale} $ wire estimate
.ends decap
