* two-block lane for the fit parser tests
.subckt lane a b out vdd vss cw=0.15f dummy=1
+ cdirect=30p cdamped=20p rdamp=14
xfirst a b mid vdd vss pair cw={cw}
* a comment between instances
xsecond mid
+ out vdd vss single cw={cw} $ continued on the next line
xthird mid out2 vdd vss single
.ends lane

.subckt other x y
xhidden x y vdd vss pair
.ends other
