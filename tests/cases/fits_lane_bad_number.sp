* lane with a default that is not a number
.subckt lane a b out vdd vss cw=0.15f rdamp=fourteen
xfirst a b mid vdd vss pair cw={cw}
.ends lane
