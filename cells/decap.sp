* decap: 50 pF on-die supply decoupling, direct and damped parts
.subckt decap vdd vss cw=0.15f cdirect=30p cdamped=20p rdamp=14

Cdirect vdd vss {cdirect*cscale} $ 30 pF takes each UI's edge charge, below 25 pF that dip dominates the ripple
Cdamped vdd damp {cdamped*cscale} $ the remaining 20 pF of the 50 pF budget
Rdamp damp vss {rdamp*rscale} $ 14 ohm, near the flattest 500 MHz resonance for this split

Cw_damp damp vss {cw*cscale} $ wire estimate
.ends decap
