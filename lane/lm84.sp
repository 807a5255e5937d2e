* lm84: 8:4 latch-mux, four lm21
.subckt lm84 d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b en q0 q1 q2 q3 vdd vss cw=0.15f
X0 d0 d4 ck2 ck2b en q0 vdd vss lm21 cw={cw}
X1 d1 d5 ck2 ck2b en q1 vdd vss lm21 cw={cw}
X2 d2 d6 ck2 ck2b en q2 vdd vss lm21 cw={cw}
X3 d3 d7 ck2 ck2b en q3 vdd vss lm21 cw={cw}
.ends lm84
