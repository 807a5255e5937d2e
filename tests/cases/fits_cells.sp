* cells for the fit parser tests
.subckt pair in1 in2 out vdd vss cw=0.15f
R1 in1 out 1k
R2 in2 out 1k
.ends pair

.subckt single in
+ out vdd vss cw=0.15f
R1 in out 1k
.ends single
