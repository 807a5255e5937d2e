* lane with a default that has lost its value
.subckt lane a b out vdd vss cw=0.15f dummy=
+ cdirect=30p
xfirst a b mid vdd vss pair cw={cw}
.ends lane
