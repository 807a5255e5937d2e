* vref: half the supply for the calibration comparator
.subckt vref vref vdd vss cw=0.15f

Rtop vdd vref {20k*rscale} $ 12 uW from the pair at 0.7 V, and the ratio holds at every corner
Rbottom vref vss {20k*rscale} $ equal to the top resistor
Cref vref vss {1p*cscale} $ the comparator's kickback settles within two pclk periods

Cw_vref vref vss {cw*cscale} $ wire estimate
.ends vref
